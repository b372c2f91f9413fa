// Search logic against a linear stand-in for the ring and divider.
`timescale 1ns/1ps

module search_tb;
    logic        refclk = 1'b0;
    logic        reset_n = 1'b1;
    logic        resample = 1'b0;
    logic [7:0]  window;
    logic [13:0] target;
    logic [6:0]  q = '0;
    logic [5:0]  code;
    logic        bias_en, sample, run, div_en, div_rst, cnt_en, ready, range_err;
    integer      failures = 0;
    integer      cases = 0;
    real         f_mhz;
    real         f0_mhz = 2900.0;
    real         slope_mhz = 21.0;
    integer      sample_cycles = 0;
    integer      samples_seen = 0;
    integer      first_sample = 0;
    integer      later_min = 0;
    integer      later_max = 0;
    integer      warm_cycles = 0;
    integer      warm_min = 1000;
    realtime     div_en_rise = 0;
    realtime     lead_min = 1.0e9;
    integer      ready_rises = 0;
    integer      edges_since_release = 0;
    integer      warmup_edge = 0;
    realtime     div_rst_fall = 0;
    realtime     release_lead_min = 1.0e9;

    pulser_logic dut (.*);

    always #8 refclk = ~refclk;

    // /2 edges reach the counter only while the gate is open
    always @(posedge div_rst) q <= '0;
    initial forever begin
        f_mhz = f0_mhz + slope_mhz * code;
        #(2000.0 / f_mhz);
        if (run && div_en && cnt_en && !div_rst) q <= q + 7'd1;
    end

    // sample lengths and DAC warm-up in REFCLK cycles
    always @(posedge refclk) if (sample && reset_n) sample_cycles++;
    always @(posedge refclk) if (bias_en && !sample && reset_n) warm_cycles++;
    always @(negedge bias_en) warm_cycles = 0;
    always @(posedge sample) begin
        if (warm_cycles < warm_min) warm_min = warm_cycles;
        warm_cycles = 0;
    end
    always @(negedge sample) begin
        if (samples_seen == 0) begin
            first_sample = sample_cycles;
        end else if (samples_seen == 1) begin
            later_min = sample_cycles;
            later_max = sample_cycles;
        end else begin
            if (sample_cycles < later_min) later_min = sample_cycles;
            if (sample_cycles > later_max) later_max = sample_cycles;
        end
        samples_seen++;
        sample_cycles = 0;
    end

    always @(posedge ready) ready_rises++;

    // the warm-up starts on the third REFCLK edge after release: two in the synchroniser, one to start
    always @(posedge refclk) edges_since_release++;
    always @(posedge bias_en) if (warmup_edge == 0) warmup_edge = edges_since_release;

    // the divider reset is released half a cycle ahead of the count
    always @(negedge div_rst) div_rst_fall = $realtime;
    always @(posedge cnt_en) if ($realtime - div_rst_fall < release_lead_min) release_lead_min = $realtime - div_rst_fall;

    // the divider's bias needs its 12 ns before the count opens
    always @(posedge div_en) div_en_rise = $realtime;
    always @(posedge cnt_en) if ($realtime - div_en_rise < lead_min) lead_min = $realtime - div_en_rise;

    function automatic integer best_code(input integer tgt, input integer win);
        integer c, best;
        real err, best_err;
        best = 0;
        best_err = 1.0e9;
        for (c = 0; c < 64; c++) begin
            err = (f0_mhz + slope_mhz * c) * win * 0.008 - tgt;
            if (err < 0) err = -err;
            if (err < best_err) begin
                best_err = err;
                best = c;
            end
        end
        return best;
    endfunction

    task automatic run_search(input integer tgt, input integer win, input integer expect_err);
        integer want;
        window = win[7:0];
        target = tgt[13:0];
        #1 reset_n = 1'b0;
        #100;
        samples_seen = 0;
        sample_cycles = 0;
        warm_min = 1000;
        lead_min = 1.0e9;
        release_lead_min = 1.0e9;
        warmup_edge = 0;
        edges_since_release = 0;
        reset_n = 1'b1;
        wait (ready === 1'b1);
        want = best_code(tgt, win);
        cases++;
        // the first sample recharges the hold fully, the later ones are short
        if (first_sample < 48 || later_min != 16 || later_max != 16) begin
            failures++;
            $display("FAIL target %0d: samples of %0d cycles first, %0d to %0d after", tgt, first_sample, later_min, later_max);
        end
        if (lead_min < 12.0) begin
            failures++;
            $display("FAIL target %0d: DIV_EN led CNT_EN by only %0.1f ns", tgt, lead_min);
        end
        if (warmup_edge != 3) begin
            failures++;
            $display("FAIL target %0d: BIAS_EN rose on REFCLK edge %0d after release", tgt, warmup_edge);
        end
        if (release_lead_min < 7.0 || release_lead_min > 9.0) begin
            failures++;
            $display("FAIL target %0d: DIV_RST fell %0.1f ns before CNT_EN rose", tgt, release_lead_min);
        end
        if (warm_min < 8) begin
            failures++;
            $display("FAIL target %0d: the DAC was on for only %0d cycles before a sample", tgt, warm_min);
        end
        // a count resolves one /2 edge, so allow one code either side
        if (code > want + 1 || code + 1 < want || range_err !== expect_err[0]) begin
            failures++;
            $display("FAIL target %0d window %0d: code %0d (want %0d) range_err %b", tgt, win, code, want, range_err);
        end else begin
            $display("ok   target %0d window %0d: code %0d (want %0d) range_err %b at %0t", tgt, win, code, want, range_err, $time);
        end
    endtask

    initial begin
        run_search(3494, 125, 0);
        run_search(56, 2, 0);
        run_search(2000, 125, 1);
        run_search(6000, 125, 1);
        run_search(3000, 125, 0);

        // a resample lowers READY at once, with the clock stopped
        #500;
        resample = 1'b1;
        #1;
        cases++;
        if (ready !== 1'b0) begin
            failures++;
            $display("FAIL READY still high 1 ns after RESAMPLE");
        end
        samples_seen = 0;
        sample_cycles = 0;
        warm_min = 1000;
        #20 resample = 1'b0;
        wait (ready === 1'b1);
        cases++;
        if (samples_seen != 1 || first_sample != 48 || warm_min != 8) begin
            failures++;
            $display("FAIL resample: %0d samples, %0d cycles after %0d cycles of warm-up", samples_seen, first_sample, warm_min);
        end
        $display("ok   resample served at %0t", $time);

        // a RESAMPLE during the search is served before READY rises at all
        window = 8'd2;
        target = 14'd56;
        #1 reset_n = 1'b0;
        #100 reset_n = 1'b1;
        #1500 resample = 1'b1;
        #20 resample = 1'b0;
        ready_rises = 0;
        wait (ready === 1'b1);
        #2000;
        cases++;
        if (ready_rises != 1 || ready !== 1'b1) begin
            failures++;
            $display("FAIL READY rose %0d times after a RESAMPLE during the search", ready_rises);
        end else begin
            $display("ok   resample during the search, READY at %0t", $time);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule
