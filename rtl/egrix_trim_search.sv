// Successive-approximation search for the threshold trim code of one channel.
`timescale 1ns / 1ps

module egrix_trim_search #(
    parameter int INJECTIONS  = 330,  // injections per decision, for at most 12 e- of added noise at ss_hot
    parameter int SPACING     = 800,  // clock cycles from one injection to the next
    parameter int PULSE_WIDTH = 40,   // clock cycles that inject stays high
    parameter int SETTLE      = 1600, // clock cycles after a code change or check; 40 us settles at ss_cold
    parameter int WINDOW      = 32    // clock cycles after inject rises in which a hit counts
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    output logic       inject,
    output logic       check,
    output logic       trim_sign,
    output logic [3:0] trim_mag,
    output logic       done,
    output logic       out_of_range
);

    // PARAMETER CHECKS
    if (SPACING < WINDOW + 3 || SPACING <= PULSE_WIDTH || PULSE_WIDTH < 1 || WINDOW < 1 ||
        SETTLE < 1 || INJECTIONS < 1) begin : bad_timing
        $error("egrix_trim_search: inconsistent timing parameters");
    end

    localparam int TIMER_BITS = $clog2((SPACING > SETTLE ? SPACING : SETTLE) + 1);
    localparam int COUNT_BITS = $clog2(INJECTIONS + 1);

    localparam logic [TIMER_BITS-1:0] SETTLE_LAST  = TIMER_BITS'(SETTLE - 1);
    localparam logic [TIMER_BITS-1:0] PULSE_LAST   = TIMER_BITS'(PULSE_WIDTH - 1);
    localparam logic [TIMER_BITS-1:0] SPACING_LAST = TIMER_BITS'(SPACING - 1);
    localparam logic [COUNT_BITS-1:0] BLOCK_LAST   = COUNT_BITS'(INJECTIONS - 1);

    // The synchroniser delays the capture flag by two cycles, so the flag is read two cycles
    // after the window closes.
    localparam logic [TIMER_BITS-1:0] SAMPLE = TIMER_BITS'(WINDOW + 1);

    // The level read at this count is HIT at the edge that raised inject.
    localparam logic [TIMER_BITS-1:0] OPEN_SAMPLE = TIMER_BITS'(1);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] WAIT   = 2'd1;
    localparam logic [1:0] PULSE  = 2'd2;
    localparam logic [1:0] FINISH = 2'd3;

    localparam logic [4:0] CODE_ZERO = 5'd16;
    localparam logic [4:0] CODE_LOW  = 5'd1;
    localparam logic [4:0] CODE_HIGH = 5'd31;

    // HIT CAPTURE
    // HIT clocks its own flop because a pulse at threshold can be far shorter than a clock
    // period. The flop is held clear outside each capture window.
    logic       capture_clear;
    logic       captured;
    logic [1:0] hit_sync;
    logic       capture_reset_n;

    assign capture_reset_n = rst_n & ~capture_clear;

    always_ff @(posedge hit or negedge capture_reset_n) begin
        if (!capture_reset_n) captured <= 1'b0;
        else                  captured <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hit_sync <= 2'b00;
        else        hit_sync <= {hit_sync[0], captured};
    end

    // HIT LEVEL
    // A threshold trimmed below the baseline holds HIT high and gives no edge, so a decision
    // also fires when the level was already high as the window opened.
    logic [1:0] level_sync;
    logic       high_at_open;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) level_sync <= 2'b00;
        else        level_sync <= {level_sync[0], hit};
    end

    // START EDGE
    logic [2:0] start_sync;
    logic       start_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_sync <= 3'b000;
        else        start_sync <= {start_sync[1:0], start};
    end

    assign start_rise = start_sync[1] & ~start_sync[2];

    // DECISION
    logic [1:0]            state;
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] injection;
    logic [COUNT_BITS-1:0] hits;
    logic [2:0]            bit_index;
    logic [4:0]            code;   // offset binary, k = signed code + 16
    logic                  keep;
    logic [4:0]            kept;
    logic                  firing;   // the slot injects

    assign keep = 2 * hits >= INJECTIONS;
    assign kept = keep ? code : code & ~(5'd1 << bit_index);

    // The sixth slot runs for every pixel with check high, because VCAL_LO is lowered in it for
    // the whole chip. Only a pixel at k = 31 is injected in it.
    assign firing = !check || code == CODE_HIGH;

    function automatic logic [4:0] dac_word(input logic [4:0] k);
        dac_word = k[4] ? {1'b1, k[3:0]} : {1'b0, 4'd0 - k[3:0]};
    endfunction

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            injection     <= '0;
            hits          <= '0;
            bit_index     <= 3'd4;
            code          <= CODE_ZERO;
            {trim_sign, trim_mag} <= dac_word(CODE_ZERO);
            capture_clear <= 1'b1;
            high_at_open  <= 1'b0;
            inject        <= 1'b0;
            check         <= 1'b0;
            done          <= 1'b0;
            out_of_range  <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISH: begin
                    if (start_rise) begin
                        state        <= WAIT;
                        timer        <= '0;
                        bit_index    <= 3'd4;
                        code         <= CODE_ZERO;
                        {trim_sign, trim_mag} <= dac_word(CODE_ZERO);
                        done         <= 1'b0;
                        out_of_range <= 1'b0;
                    end
                end

                WAIT: begin
                    if (timer == SETTLE_LAST) begin
                        state         <= PULSE;
                        timer         <= '0;
                        injection     <= '0;
                        hits          <= '0;
                        inject        <= firing;
                        capture_clear <= !firing;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                PULSE: begin
                    timer <= timer + 1'b1;
                    if (timer == PULSE_LAST) inject <= 1'b0;

                    if (timer == OPEN_SAMPLE) high_at_open <= level_sync[1];

                    if (timer == SAMPLE) begin
                        hits          <= hits + (hit_sync[1] | high_at_open);
                        capture_clear <= 1'b1;
                    end

                    if (timer == SPACING_LAST) begin
                        timer <= '0;
                        if (injection != BLOCK_LAST) begin
                            injection     <= injection + 1'b1;
                            inject        <= firing;
                            capture_clear <= !firing;
                        end else if (check) begin
                            state        <= FINISH;
                            check        <= 1'b0;
                            out_of_range <= code == 5'd0 || (code == CODE_HIGH && keep);
                            done         <= 1'b1;
                        end else if (bit_index != 3'd0) begin
                            state     <= WAIT;
                            bit_index <= bit_index - 1'b1;
                            code      <= kept | (5'd1 << (bit_index - 1'b1));
                            {trim_sign, trim_mag} <= dac_word(kept | (5'd1 << (bit_index - 1'b1)));
                        end else begin
                            // The tester lowers the charge by one LSB while check is high. Code
                            // keeps k = 0 for the flag, and the DAC is given k = 1 in its place.
                            state <= WAIT;
                            check <= 1'b1;
                            code  <= kept;
                            {trim_sign, trim_mag} <= dac_word(kept == 5'd0 ? CODE_LOW : kept);
                        end
                    end
                end
            endcase
        end
    end

endmodule
