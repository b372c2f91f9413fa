// Digital top of the pulser: clock gate, reset synchroniser, resample request and search.
// REFCLK is gated at the pin, so no flop toggles while the pulser is idle or held in reset. A
// RESAMPLE edge or the release of RESET_N opens the gate asynchronously, but only while REFCLK is
// low, so the first gated pulse is always a whole one. The gate closes on a falling edge of the
// gated clock once the search is idle with no request in flight, and at once when RESET_N is
// asserted.
`timescale 1ns/1ps

module pulser_logic (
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
    output logic        range_err
);

    logic clk_en;
    logic gclk;
    logic rst_meta;
    logic rst_sync_n;
    logic request_toggle;
    logic ack_toggle;
    logic request_meta;
    logic request_sync;
    logic pending;
    logic wake;
    logic force_enable;
    logic taken;
    logic busy;
    logic search_ready;
    logic ready_clear_n;
    logic keep_running;

    // clock gate at the pin
    assign gclk = refclk & clk_en;

    // reset synchroniser
    always_ff @(posedge gclk or negedge reset_n) begin
        if (!reset_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // Resample request: the toggle is set apart from the acknowledge on every RESAMPLE edge,
    // so a request that arrives while busy stays pending until it is served.
    always_ff @(posedge resample or negedge reset_n) begin
        if (!reset_n)
            request_toggle <= 1'b0;
        else
            request_toggle <= ~ack_toggle;
    end

    assign pending = request_toggle ^ ack_toggle;

    always_ff @(posedge gclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
        end else begin
            request_meta <= request_toggle;
            request_sync <= request_meta;
        end
    end

    // Acknowledge a cycle after the search took the request, when READY is already low.
    always_ff @(posedge gclk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            ack_toggle <= 1'b0;
        else if (taken)
            ack_toggle <= request_sync;
    end

    // Gate enable. A request or a released reset sets it only while REFCLK is low, so the gate
    // never opens inside a high phase and clips the first pulse. RESET_N clears it, so the clock
    // does not run in reset, and this also gives the enable a known state at power-up.
    assign wake = reset_n & ~refclk & (pending | ~rst_sync_n);
    assign keep_running = busy | taken | ~rst_sync_n | (request_sync ^ ack_toggle) | (request_meta ^ request_sync);

    // one asynchronous load, since the front end takes no flop with both a set and a reset
    assign force_enable = wake | ~reset_n;

    always_ff @(negedge gclk or posedge force_enable) begin
        if (force_enable)
            clk_en <= reset_n;
        else
            clk_en <= keep_running;
    end

    search u_search (
        .clk      (gclk),
        .rst_n    (rst_sync_n),
        .request  (request_sync ^ ack_toggle),
        .taken    (taken),
        .window   (window),
        .target   (target),
        .q        (q),
        .code     (code),
        .bias_en  (bias_en),
        .sample   (sample),
        .run      (run),
        .div_en   (div_en),
        .div_rst  (div_rst),
        .cnt_en   (cnt_en),
        .ready    (search_ready),
        .range_err(range_err),
        .busy     (busy)
    );

    // READY leaves a flop of its own on the falling edge, and a request clears it at once, even
    // with the clock stopped.
    assign ready_clear_n = rst_sync_n & ~pending;

    always_ff @(negedge gclk or negedge ready_clear_n) begin
        if (!ready_clear_n)
            ready <= 1'b0;
        else
            ready <= search_ready;
    end

endmodule
