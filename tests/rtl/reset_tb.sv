// Reset test: every output of pulser_logic must be known from the moment RESET_N is asserted, and
// the DAC, the sample switches, the ring and the divider must be off while it is held.
`timescale 1ns/1ps

module reset_tb;
    logic        refclk = 1'b0;
    logic        clock_on = 1'b0;
    logic        reset_n = 1'b1;
    logic        resample = 1'b0;
    logic [7:0]  window = 8'd2;
    logic [13:0] target = 14'd56;
    logic [6:0]  q = '0;
    wire  [5:0]  code;
    wire         bias_en, sample, run, div_en, div_rst, cnt_en, ready, range_err;
    logic [13:0] unknown_seen = '0;
    integer      checks = 0;
    integer      unknowns;
    logic [4:0]  on_seen = '0;
    integer      outputs_on;
    realtime     reset_fell = 0;

    pulser_logic dut (.*);

    wire [13:0] outputs = {code, bias_en, sample, run, div_en, div_rst, cnt_en, ready, range_err};

    always #8 if (clock_on) refclk = ~refclk;

    // Analog side off in reset, checked every nanosecond between the stimulus steps. The routed
    // cells run with unit delays, so an output is given 10 ns to settle after RESET_N falls.
    wire [4:0] analog_on = {bias_en, sample, run, div_en, cnt_en};
    always @(negedge reset_n) reset_fell = $realtime;
    initial begin
        #0.5;
        forever begin
            if (reset_n === 1'b0 && $realtime - reset_fell >= 10.0)
                for (int i = 0; i < 5; i++)
                    if (analog_on[i] !== 1'b0) begin
                        if (!on_seen[i]) $display("analog output bit %0d not low in reset at %0t", i, $time);
                        on_seen[i] = 1'b1;
                    end
            #1;
        end
    end

    task automatic check;
        for (int i = 0; i < 14; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown_seen[i]) $display("output bit %0d unknown at %0t", i, $time);
                unknown_seen[i] = 1'b1;
            end
        checks++;
    endtask

    // a bit that was ever unknown counts once
    function automatic integer count_unknown(input logic [13:0] seen);
        count_unknown = 0;
        for (int i = 0; i < 14; i++)
            if (seen[i]) count_unknown++;
    endfunction

    function automatic integer count_on(input logic [4:0] seen);
        count_on = 0;
        for (int i = 0; i < 5; i++)
            if (seen[i]) count_on++;
    endfunction

    initial begin
        // power-up state unknown, reset before the first clock edge
        #1 reset_n = 1'b0;
        #8 check();
        clock_on = 1'b1;
        repeat (4) @(negedge refclk) check();

        // release, and a search with counts the stand-in does not model
        @(negedge refclk) #3 reset_n = 1'b1;

        // reset during the first sample with the clock running, held for 20 cycles
        repeat (30) @(negedge refclk) check();
        #5 reset_n = 1'b0;
        repeat (20) @(negedge refclk) check();
        #3 reset_n = 1'b1;

        repeat (400) @(negedge refclk) begin
            q = $urandom;
            check();
        end

        // reset again with the clock stopped low, then stopped high
        @(negedge refclk) clock_on = 1'b0;
        #20 reset_n = 1'b0;
        #8 check();
        #20 reset_n = 1'b1;
        #8 check();
        clock_on = 1'b1;
        @(posedge refclk) #1 clock_on = 1'b0;
        #20 reset_n = 1'b0;
        #8 check();
        #20 reset_n = 1'b1;
        #8 check();
        clock_on = 1'b1;

        // a request after reset, served with the clock running
        #100 resample = 1'b1;
        #40 resample = 1'b0;
        repeat (200) @(negedge refclk) check();

        unknowns = count_unknown(unknown_seen);
        if (unknowns != 0) $display("unknown outputs (code[5:0] bias_en sample run div_en div_rst cnt_en ready range_err): %b", unknown_seen);
        outputs_on = count_on(on_seen);
        if (outputs_on != 0) $display("outputs on in reset (bias_en sample run div_en cnt_en): %b", on_seen);
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_outputs_on = %0d", outputs_on);
        $finish;
    end

    initial begin
        #100_000;
        $display("reset test did not finish");
        $fatal(1);
    end
endmodule
