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

    pulser_logic dut (.*);

    always #8 refclk = ~refclk;

    // /2 edges reach the counter only while the gate is open
    always @(posedge div_rst) q <= '0;
    initial forever begin
        f_mhz = f0_mhz + slope_mhz * code;
        #(2000.0 / f_mhz);
        if (run && div_en && cnt_en && !div_rst) q <= q + 7'd1;
    end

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
        reset_n = 1'b1;
        wait (ready === 1'b1);
        want = best_code(tgt, win);
        cases++;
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
        #20 resample = 1'b0;
        wait (ready === 1'b1);
        $display("ok   resample served at %0t", $time);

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
