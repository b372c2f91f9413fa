// Runs the mapped logic through a power-up search against a linear stand-in for the ring, and
// writes each flip-flop's state once the logic is idle, and again near the end of a resample, for
// the initial conditions of the standby and burst benches.
`timescale 1ns/1ps

module standby_state;
    logic        refclk = 1'b0;
    logic        reset_n = 1'b1;
    logic        resample = 1'b0;
    logic [7:0]  window = 8'd2;
    logic [13:0] target = 14'd56;
    logic [6:0]  q = '0;
    wire  [5:0]  code;
    wire         bias_en, sample, run, div_en, div_rst, cnt_en, ready, range_err;
    real         f_mhz;
    integer      state_file;

    pulser_logic dut (.*);

    always #8 refclk = ~refclk;

    always @(posedge div_rst) q <= '0;
    initial forever begin
        f_mhz = 2900.0 + 21.0 * code;
        #(2000.0 / f_mhz);
        if (cnt_en === 1'b1 && div_rst === 1'b0) q <= q + 7'd1;
    end

    initial begin
        #1 reset_n = 1'b0;
        #40 reset_n = 1'b1;
        wait (ready === 1'b1);
        #200;
        state_file = $fopen("standby_state.txt", "w");
        `include "pulser_logic_dump.vh"
        $fclose(state_file);
        $display("idle at %0t with code %0d", $time, code);

        // resample, dumped with REFCLK high two rising edges before SAMPLE falls
        resample = 1'b1;
        #50 resample = 1'b0;
        @(posedge sample);
        repeat (46) @(posedge refclk);
        #4;
        state_file = $fopen("resample_state.txt", "w");
        `include "pulser_logic_dump.vh"
        $fclose(state_file);
        $display("resample state at %0t", $time);

        // the burst bench expects SAMPLE to fall on the second rising edge after the dump
        @(posedge refclk);
        #4;
        if (sample !== 1'b1) begin
            $display("standby_state: SAMPLE fell before the second edge after the dump");
            $fatal(1);
        end
        @(posedge refclk);
        #4;
        if (sample !== 1'b0 || bias_en !== 1'b1) begin
            $display("standby_state: SAMPLE did not fall alone on the second edge after the dump");
            $fatal(1);
        end
        $finish;
    end

    initial begin
        #100_000;
        $display("standby_state: the search did not finish");
        $fatal(1);
    end
endmodule
