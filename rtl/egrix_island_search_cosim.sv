// Island search packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module egrix_island_search_cosim #(
    parameter int INJECTIONS  = 1,
    parameter int SPACING     = 80,   // 2 us: one injection a decision, so the code changes 1 us after
                                      // inject falls and the next injection comes 21 us after it (19 us
                                      // between production's injections)
    parameter int PULSE_WIDTH = 40,
    parameter int SETTLE      = 800,  // 20 us, enough at tt; the DAC's switched units kick the first stage
    parameter int WINDOW      = 32
) (
    input  logic [6:0]  in,   // {clk, rst_n, start, hit[3:0]}
    output logic [30:0] out   // {out_of_range[3:0], done, trim_mag[3:0][3:0], trim_sign[3:0], inj_en[3:0], check, inject}
);

    egrix_island_search #(
        .INJECTIONS (INJECTIONS),
        .SPACING    (SPACING),
        .PULSE_WIDTH(PULSE_WIDTH),
        .SETTLE     (SETTLE),
        .WINDOW     (WINDOW)
    ) search (
        .clk         (in[6]),
        .rst_n       (in[5]),
        .start       (in[4]),
        .hit         (in[3:0]),
        .inject      (out[0]),
        .check       (out[1]),
        .inj_en      (out[5:2]),
        .trim_sign   (out[9:6]),
        .trim_mag    (out[25:10]),
        .done        (out[26]),
        .out_of_range(out[30:27])
    );

endmodule
