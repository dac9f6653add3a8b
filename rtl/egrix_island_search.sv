// One trim search shared by the four pixels of an island, which it trims in turn.
`timescale 1ns / 1ps

module egrix_island_search #(
    parameter int INJECTIONS  = 330,  // injections per decision
    parameter int SPACING     = 800,  // clock cycles from one injection to the next
    parameter int PULSE_WIDTH = 40,   // clock cycles that inject stays high
    parameter int SETTLE      = 1600, // clock cycles after a code change or check
    parameter int WINDOW      = 32    // clock cycles after inject rises in which a hit counts
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic [3:0]      hit,
    output logic            inject,
    output logic            check,
    output logic [3:0]      inj_en,
    output logic [3:0]      trim_sign,
    output logic [3:0][3:0] trim_mag,      // [pixel][bit]
    output logic            done,
    output logic [3:0]      out_of_range
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] LAUNCH = 2'd1;
    localparam logic [1:0] RUN    = 2'd2;

    // START EDGE
    logic [2:0] start_sync;
    logic       start_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_sync <= 3'b000;
        else        start_sync <= {start_sync[1:0], start};
    end

    assign start_rise = start_sync[1] & ~start_sync[2];

    // SHARED SEARCH
    logic       search_start;
    logic       search_hit;
    logic       search_sign;
    logic [3:0] search_mag;
    logic       search_done;
    logic       search_range;

    // HIT of a pixel whose INJ_EN is low never reaches the search. The select is a register,
    // so HIT passes one AND-OR level on its way to the capture flop.
    assign search_hit = |(hit & inj_en);

    egrix_trim_search #(
        .INJECTIONS (INJECTIONS),
        .SPACING    (SPACING),
        .PULSE_WIDTH(PULSE_WIDTH),
        .SETTLE     (SETTLE),
        .WINDOW     (WINDOW)
    ) search (
        .clk,
        .rst_n,
        .start       (search_start),
        .hit         (search_hit),
        .inject,
        .check,
        .trim_sign   (search_sign),
        .trim_mag    (search_mag),
        .done        (search_done),
        .out_of_range(search_range)
    );

    // PIXEL SEQUENCE
    // The search takes six slots for every pixel, so a turn ends at the same cycle in every
    // island sharing VCAL_LO and no timer of its own is kept here.
    logic [1:0] state;
    logic [1:0] pixel;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            pixel        <= 2'd0;
            search_start <= 1'b0;
            inj_en       <= 4'b0000;
            done         <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state        <= LAUNCH;
                        pixel        <= 2'd0;
                        search_start <= 1'b1;
                        inj_en       <= 4'b0001;
                        done         <= 1'b0;
                    end
                end

                // The search clears done as it takes the start, and done is still low from
                // reset before the first pixel, so a low done is the acknowledge in both cases.
                LAUNCH: begin
                    if (!search_done) begin
                        state        <= RUN;
                        search_start <= 1'b0;
                    end
                end

                default: begin
                    if (search_done) begin
                        if (pixel == 2'd3) begin
                            state  <= IDLE;
                            inj_en <= 4'b0000;
                            done   <= 1'b1;
                        end else begin
                            state        <= LAUNCH;
                            pixel        <= pixel + 1'b1;
                            search_start <= 1'b1;
                            inj_en       <= inj_en << 1;
                        end
                    end
                end
            endcase
        end
    end

    // CODE REGISTERS
    // The searched pixel's register follows the search, because that pixel's DAC must carry
    // each trial code. It lags the search by one cycle, which comes off the settling time
    // before each decision (SETTLE - 1 cycles at the pixel). Until the search has taken its
    // start it still shows the previous pixel's result, which is never copied.
    logic following;

    assign following = state == RUN || (state == LAUNCH && !search_done);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_sign    <= 4'b1111;
            trim_mag     <= '0;
            out_of_range <= 4'b0000;
        end else if (following) begin
            trim_sign[pixel]    <= search_sign;
            trim_mag[pixel]     <= search_mag;
            out_of_range[pixel] <= search_range;
        end
    end

endmodule
