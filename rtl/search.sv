// Frequency search and bias sequencer of the pulser, one clock domain.
// Each step samples the bias at a trial code, runs the ring on the held bias for WINDOW
// cycles while the static divider counts, and reads the count a few cycles after the gate
// closes. The DAC is switched on 8 cycles before the sample switches close, so that its
// outputs have settled and do not pull the held bias down. The first sample of a search and
// every resample last 48 cycles, so that fully leaked hold capacitors recharge; the later
// samples of a search start from a held bias a few codes away and last 16. Six binary steps
// from bit 5 down bracket TARGET; the nearer of the two bracketing codes is kept, the bias is
// sampled again at it, and READY rises. RESAMPLE requests that arrive later (or while busy)
// sample the bias again at the held code. Reset leaves the DAC, the sample switches, the ring
// and the divider off, and the search starts on the first clock after it is released.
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
        START,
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

    // next state and registers
    state_t      state_next;
    logic        measuring_next;
    logic        long_sample_next;
    logic        zero_pass_next;
    logic [2:0]  bit_index_next;
    logic [5:0]  trial_next;
    logic [5:0]  kept_next;
    logic        any_kept_next;
    logic [7:0]  cycles_next;
    logic [13:0] low_count_next;
    logic [13:0] high_count_next;
    logic        high_known_next;
    logic        ready_next;
    logic        range_err_next;
    logic        taken_next;

    always_comb begin
        state_next       = state;
        measuring_next   = measuring;
        long_sample_next = long_sample;
        zero_pass_next   = zero_pass;
        bit_index_next   = bit_index;
        trial_next       = trial;
        kept_next        = kept;
        any_kept_next    = any_kept;
        cycles_next      = cycles;
        low_count_next   = low_count;
        high_count_next  = high_count;
        high_known_next  = high_known;
        ready_next       = ready;
        range_err_next   = range_err;
        taken_next       = 1'b0;

        case (state)
            START: state_next = WARMUP;

            IDLE: begin
                if (request) begin
                    taken_next       = 1'b1;
                    ready_next       = 1'b0;
                    measuring_next   = 1'b0;
                    long_sample_next = 1'b1;
                    cycles_next      = '0;
                    state_next       = WARMUP;
                end
            end

            WARMUP: begin
                cycles_next = cycles + 8'd1;
                if (cycles == WARMUP_CYCLES - 1) begin
                    cycles_next = '0;
                    state_next  = SAMPLING;
                end
            end

            SAMPLING: begin
                cycles_next = cycles + 8'd1;
                if (cycles == (long_sample ? LONG_SAMPLE_CYCLES : SHORT_SAMPLE_CYCLES) - 1) begin
                    cycles_next = '0;
                    state_next  = RELEASE;
                end
            end

            RELEASE: begin
                long_sample_next = 1'b0;
                state_next       = BIAS_OFF;
            end

            BIAS_OFF: begin
                if (measuring) begin
                    state_next = COUNTING;
                end else begin
                    ready_next = 1'b1;
                    state_next = IDLE;
                end
            end

            COUNTING: begin
                cycles_next = cycles + 8'd1;
                if (cycles == window_cycles - 1) begin
                    cycles_next = '0;
                    state_next  = SETTLE;
                end
            end

            SETTLE: begin
                cycles_next = cycles + 8'd1;
                if (cycles == READ_DELAY - 1) begin
                    cycles_next = '0;
                    state_next  = DECIDE;
                end
            end

            DECIDE: begin
                state_next = WARMUP;
                if (zero_pass) begin
                    low_count_next = count;
                    state_next     = CHOOSE;
                end else begin
                    kept_next = kept_after;
                    if (at_or_below) begin
                        any_kept_next  = 1'b1;
                        low_count_next = count;
                    end else begin
                        high_count_next = count;
                        high_known_next = 1'b1;
                    end
                    if (bit_index != 3'd0) begin
                        bit_index_next = bit_index - 3'd1;
                        trial_next     = kept_after | (6'd1 << (bit_index - 3'd1));
                    end else if (!at_or_below && !any_kept) begin
                        // code 0 was never counted
                        zero_pass_next = 1'b1;
                        trial_next     = '0;
                    end else begin
                        state_next = CHOOSE;
                    end
                end
            end

            CHOOSE: begin
                trial_next     = chosen_code;
                range_err_next = chosen_range_err;
                measuring_next = 1'b0;
                zero_pass_next = 1'b0;
                state_next     = WARMUP;
            end

            default: state_next = IDLE;
        endcase
    end

    // Every output to the analog side comes from a flop, decoded from the next state, so that
    // two state bits changing on one edge can never glitch DIV_RST and clear the counter.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= START;
            measuring   <= 1'b1;
            long_sample <= 1'b1;
            zero_pass   <= 1'b0;
            bit_index   <= 3'd5;
            trial       <= 6'b100000;
            kept        <= '0;
            any_kept    <= 1'b0;
            cycles      <= '0;
            low_count   <= '0;
            high_count  <= '0;
            high_known  <= 1'b0;
            ready       <= 1'b0;
            range_err   <= 1'b0;
            taken       <= 1'b0;
            bias_en     <= 1'b0;
            sample      <= 1'b0;
            div_rst     <= 1'b1;
        end else begin
            state       <= state_next;
            measuring   <= measuring_next;
            long_sample <= long_sample_next;
            zero_pass   <= zero_pass_next;
            bit_index   <= bit_index_next;
            trial       <= trial_next;
            kept        <= kept_next;
            any_kept    <= any_kept_next;
            cycles      <= cycles_next;
            low_count   <= low_count_next;
            high_count  <= high_count_next;
            high_known  <= high_known_next;
            ready       <= ready_next;
            range_err   <= range_err_next;
            taken       <= taken_next;
            bias_en     <= (state_next == WARMUP) || (state_next == SAMPLING) || (state_next == RELEASE);
            sample      <= (state_next == SAMPLING);
            div_rst     <= !(state_next == COUNTING || state_next == SETTLE || state_next == DECIDE);
        end
    end

    assign busy = (state != IDLE);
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
