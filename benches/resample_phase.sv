// Product search and RESAMPLE phase sweep on the routed logic with the kit's cell timing (SDF
// from OpenSTA). After a search with the product's WINDOW and TARGET against a stand-in for the
// ring and its counter, the logic idles with its clock gated; RESAMPLE then rises once per phase
// step across a REFCLK period, each time from the idle state. A monitor on every flop's clock pin
// and one on the ideal AND of the clock gate's two inputs report, by number, each pulse narrower
// than NARROW_NS, and each resample reports when READY and SAMPLE moved, for
// pulsemeas.resample_phase to judge.
`timescale 1ns/1ps

module clock_monitor #(parameter int ID = 0, parameter real NARROW_NS = 2.0) (input wire clock);
    realtime last;
    logic    seen = 1'b0;
    integer  edges = 0;

    always @(clock) begin
        if (resample_phase.armed) begin
            if (clock !== 1'b0 && clock !== 1'b1) begin
                $display("unknown %0d %.4f", ID, $realtime);
            end else begin
                if (seen && $realtime - last < NARROW_NS && clock)
                    $display("narrow %0d low %.4f %.4f", ID, $realtime - last, $realtime);
                if (seen && $realtime - last < NARROW_NS && !clock)
                    $display("narrow %0d high %.4f %.4f", ID, $realtime - last, $realtime);
                last = $realtime;
                seen = 1'b1;
                edges = edges + 1;
            end
        end
    end

    final $display("edges %0d %0d", ID, edges);
endmodule

module resample_phase;
    localparam real PERIOD_NS = 16.0;
    localparam real STEP_NS = `STEP_PS / 1000.0;
    localparam int  PHASES = 16000 / `STEP_PS;
    localparam real SERVICE_NS = 75 * PERIOD_NS;

    logic        refclk = 1'b0;
    logic        reset_n = 1'b1;
    logic        resample = 1'b0;
    logic [7:0]  window = `WINDOW;
    logic [13:0] target = `TARGET;
    logic [6:0]  q = '0;
    wire  [5:0]  code;
    wire         bias_en, sample, run, div_en, div_rst, cnt_en, ready, range_err;
    logic        armed = 1'b0;
    logic        half = 1'b0;
    real         ring_mhz;

    pulser_logic dut (.*);

    initial $sdf_annotate(`SDF_FILE, dut);

    always #(PERIOD_NS / 2) refclk = ~refclk;

    // Ring of 2900 + 21 x CODE MHz while RUN is high, the /2 while DIV_EN is high, and the
    // ripple counter on the /2's rising edges while CNT_EN is high and DIV_RST low
    initial forever begin
        wait (run === 1'b1 && div_en === 1'b1);
        ring_mhz = 2900.0 + 21.0 * code;
        #(1000.0 / ring_mhz);
        if (run === 1'b1 && div_en === 1'b1) half = ~half;
    end

    always @(posedge half) if (cnt_en === 1'b1 && div_rst === 1'b0) q[0] <= #0.1 ~q[0];
    for (genvar bit_index = 1; bit_index < 7; bit_index++) begin : ripple
        always @(negedge q[bit_index - 1]) if (div_rst === 1'b0) q[bit_index] <= #0.1 ~q[bit_index];
    end
    always @(div_rst) if (div_rst !== 1'b0) q <= '0;

    `include "resample_monitors.vh"

    // outputs stay known once the reset has settled
    always @(code, bias_en, sample, run, div_en, div_rst, cnt_en, ready, range_err)
        if (armed && ^{code, bias_en, sample, run, div_en, div_rst, cnt_en, ready, range_err} === 1'bx)
            $display("unknown outputs %.4f", $realtime);

    // READY and SAMPLE edges of one resample
    integer  ready_falls, ready_rises, sample_rises, sample_falls;
    realtime ready_fell, ready_rose, sample_rose, sample_fell;
    always @(negedge ready) begin ready_falls = ready_falls + 1; ready_fell = $realtime; end
    always @(posedge ready) begin ready_rises = ready_rises + 1; ready_rose = $realtime; end
    always @(posedge sample) begin sample_rises = sample_rises + 1; sample_rose = $realtime; end
    always @(negedge sample) begin sample_falls = sample_falls + 1; sample_fell = $realtime; end

    realtime request;
    logic    gate_closed;

    initial begin
        #1 reset_n = 1'b0;
        #40 reset_n = 1'b1;
        #100 armed = 1'b1;
        wait (ready === 1'b1);
        #(PERIOD_NS);
        $display("search code %0d range_err %b ready %b at %.4f", code, range_err, ready, $realtime);

        for (int phase = 0; phase < PHASES; phase++) begin
            repeat (4) @(posedge refclk);
            gate_closed = (dut.clk_en === 1'b0);
            {ready_falls, ready_rises, sample_rises, sample_falls} = '0;
            #(phase * STEP_NS);
            resample = 1'b1;
            request = $realtime;
            #50 resample = 1'b0;
            #(SERVICE_NS - 50);
            $display("phase %0d %.4f request %.4f gate_closed %b ready_falls %0d %.4f ready_rises %0d %.4f sample_rises %0d %.4f sample_falls %0d %.4f code %0d range_err %b",
                     phase, phase * STEP_NS, request, gate_closed, ready_falls, ready_fell - request,
                     ready_rises, ready_rose - request, sample_rises, sample_rose - request,
                     sample_falls, sample_fell - request, code, range_err);
        end
        $display("done %0d", PHASES);
        $finish;
    end

    initial begin
        #400_000;
        $display("resample_phase: the sweep did not finish");
        $fatal(1);
    end
endmodule
