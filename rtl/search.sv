// Frequency search and bias sequencer of the pulser, one clock domain.
// Each step samples the bias at a trial code, runs the ring on the held bias for WINDOW
// cycles while the static divider counts, and reads the count a few cycles after the gate
// closes. The DAC is switched on 8 cycles before the sample switches close, so that its
// outputs have settled and do not pull the held bias down. The first sample of a search and
// every resample last 48 cycles, so that fully leaked hold capacitors recharge; the later
// samples of a search start from a held bias a few codes away and last 16. Six binary steps from bit 5 down bracket TARGET; the nearer of the two bracketing
// codes is kept, the bias is sampled again at it, and READY rises. RESAMPLE requests that
// arrive later (or while busy) sample the bias again at the held code.
`timescale 1ns/1ps

module search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        request,
    output logic        taken,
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
    output logic        busy
);

    localparam int WARMUP_CYCLES = 8;
    localparam int LONG_SAMPLE_CYCLES = 48;
    localparam int SHORT_SAMPLE_CYCLES = 16;
    localparam int READ_DELAY = 4;

    typedef enum logic [3:0] {
        IDLE,
        WARMUP,
        SAMPLING,
        RELEASE,
        BIAS_OFF,
        COUNTING,
        SETTLE,
        DECIDE,
        CHOOSE
    } state_t;

    state_t      state;
    logic        measuring;
    logic        long_sample;
    logic        zero_pass;
    logic [2:0]  bit_index;
    logic [5:0]  trial;
    logic [5:0]  kept;
    logic        any_kept;
    logic [7:0]  cycles;
    logic [13:0] low_count;
    logic [13:0] high_count;
    logic        high_known;

    // count readout
    logic [6:0]  q_meta;
    logic [6:0]  q_sync;
    logic        q6_last;
    logic [6:0]  wraps;
    logic [13:0] count;

    logic [7:0]  window_cycles;
    assign window_cycles = (window == 8'd0) ? 8'd1 : window;
    assign count = {wraps, 7'd0} + {7'd0, q_sync};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_meta  <= '0;
            q_sync  <= '0;
            q6_last <= 1'b0;
        end else if (state != IDLE) begin
            q_meta  <= q;
            q_sync  <= q_meta;
            q6_last <= q_sync[6];
        end
    end

    // falling edges of the synchronised top bit
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wraps <= '0;
        else if (state == BIAS_OFF)
            wraps <= '0;
        else if (state != IDLE && q6_last && !q_sync[6])
            wraps <= wraps + 7'd1;
    end

    // keep the trial bit while the count is not above TARGET
    logic        at_or_below;
    assign at_or_below = (count <= target);

    // nearer of the two bracketing codes
    logic [14:0] below_by;
    logic [14:0] above_by;
    logic [5:0]  chosen_code;
    logic        chosen_range_err;

    assign below_by = {1'b0, target} - {1'b0, low_count};
    assign above_by = {1'b0, high_count} - {1'b0, target};

    always_comb begin
        chosen_code = kept;
        chosen_range_err = 1'b0;
        if (!any_kept && low_count > target)
            chosen_range_err = 1'b1;
        else if (kept == 6'd63)
            chosen_range_err = (low_count < target);
        else if (high_known && above_by < below_by)
            chosen_code = kept + 6'd1;
    end

    logic [5:0] kept_after;
    assign kept_after = at_or_below ? trial : kept;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WARMUP;
            measuring  <= 1'b1;
            long_sample <= 1'b1;
            zero_pass  <= 1'b0;
            bit_index  <= 3'd5;
            trial      <= 6'b100000;
            kept       <= '0;
            any_kept   <= 1'b0;
            cycles     <= '0;
            low_count  <= '0;
            high_count <= '0;
            high_known <= 1'b0;
            ready      <= 1'b0;
            range_err  <= 1'b0;
            taken      <= 1'b0;
        end else begin
            taken <= 1'b0;
            case (state)
                IDLE: begin
                    if (request) begin
                        taken     <= 1'b1;
                        ready     <= 1'b0;
                        measuring <= 1'b0;
                        long_sample <= 1'b1;
                        cycles    <= '0;
                        state     <= WARMUP;
                    end
                end

                WARMUP: begin
                    cycles <= cycles + 8'd1;
                    if (cycles == WARMUP_CYCLES - 1) begin
                        cycles <= '0;
                        state  <= SAMPLING;
                    end
                end

                SAMPLING: begin
                    cycles <= cycles + 8'd1;
                    if (cycles == (long_sample ? LONG_SAMPLE_CYCLES : SHORT_SAMPLE_CYCLES) - 1) begin
                        cycles <= '0;
                        state  <= RELEASE;
                    end
                end

                RELEASE: begin
                    long_sample <= 1'b0;
                    state       <= BIAS_OFF;
                end

                BIAS_OFF: begin
                    if (measuring) begin
                        state <= COUNTING;
                    end else begin
                        ready <= 1'b1;
                        state <= IDLE;
                    end
                end

                COUNTING: begin
                    cycles <= cycles + 8'd1;
                    if (cycles == window_cycles - 1) begin
                        cycles <= '0;
                        state  <= SETTLE;
                    end
                end

                SETTLE: begin
                    cycles <= cycles + 8'd1;
                    if (cycles == READ_DELAY - 1) begin
                        cycles <= '0;
                        state  <= DECIDE;
                    end
                end

                DECIDE: begin
                    state <= WARMUP;
                    if (zero_pass) begin
                        low_count <= count;
                        state     <= CHOOSE;
                    end else begin
                        kept <= kept_after;
                        if (at_or_below) begin
                            any_kept  <= 1'b1;
                            low_count <= count;
                        end else begin
                            high_count <= count;
                            high_known <= 1'b1;
                        end
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            trial     <= kept_after | (6'd1 << (bit_index - 3'd1));
                        end else if (!at_or_below && !any_kept) begin
                            // code 0 was never counted
                            zero_pass <= 1'b1;
                            trial     <= '0;
                        end else begin
                            state <= CHOOSE;
                        end
                    end
                end

                CHOOSE: begin
                    trial     <= chosen_code;
                    range_err <= chosen_range_err;
                    measuring <= 1'b0;
                    zero_pass <= 1'b0;
                    state     <= WARMUP;
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy = (state != IDLE);

    always_comb begin
        bias_en = (state == WARMUP) || (state == SAMPLING) || (state == RELEASE);
        sample  = (state == SAMPLING);
        div_rst = !(state == COUNTING || state == SETTLE || state == DECIDE);
    end

    assign code = trial;

    // Ring and window on the falling edge, so the gate opens half a cycle after the divider
    // reset is released and RUN, DIV_EN and CNT_EN drop together when the window closes.
    // The divider is enabled one cycle early, because its own bias needs about 6 ns to settle.
    // It free-runs until the ring starts, so it is not enabled any earlier.
    logic window_open;
    logic divider_on;
    assign window_open = (state == COUNTING);
    assign divider_on = measuring && (state == BIAS_OFF || state == COUNTING);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run    <= 1'b0;
            div_en <= 1'b0;
            cnt_en <= 1'b0;
        end else begin
            run    <= window_open;
            div_en <= divider_on;
            cnt_en <= window_open;
        end
    end

endmodule
