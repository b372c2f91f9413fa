// Search logic with the system bench's ON stimulus: one 3 ns pulse, 20 ns after READY first rises.
`timescale 1ns/1ps

module system_logic (
    input  logic        refclk,
    input  logic        reset_n,
    input  logic        resample,
    input  logic [7:0]  window,
    input  logic [13:0] target,
    input  logic [6:0]  q,
    output logic [5:0]  code,
    output logic        bias_en,
    output logic        sample,
    output logic        run,
    output logic        div_en,
    output logic        div_rst,
    output logic        cnt_en,
    output logic        ready,
    output logic        range_err,
    output logic        on
);

    pulser_logic u_logic (.*);

    initial begin
        on = 1'b0;
        wait (reset_n === 1'b0);
        wait (reset_n === 1'b1);
        wait (ready === 1'b1);
        #20 on = 1'b1;
        #3 on = 1'b0;
    end

endmodule
