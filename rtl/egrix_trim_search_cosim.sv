// Trim search packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module egrix_trim_search_cosim #(
    parameter int INJECTIONS  = 1,
    parameter int SPACING     = 80,   // 2 us: one injection a decision, so the code changes 1 us after
                                      // inject falls and the next injection comes 21 us after it (19 us
                                      // between production's injections)
    parameter int PULSE_WIDTH = 40,
    parameter int SETTLE      = 800,  // 20 us, enough at tt; the DAC's switched units kick the first stage
    parameter int WINDOW      = 32
) (
    input  logic [3:0] in,   // {clk, rst_n, start, hit}
    output logic [8:0] out   // {out_of_range, done, trim_mag[3:0], trim_sign, check, inject}
);

    egrix_trim_search #(
        .INJECTIONS (INJECTIONS),
        .SPACING    (SPACING),
        .PULSE_WIDTH(PULSE_WIDTH),
        .SETTLE     (SETTLE),
        .WINDOW     (WINDOW)
    ) search (
        .clk         (in[3]),
        .rst_n       (in[2]),
        .start       (in[1]),
        .hit         (in[0]),
        .inject      (out[0]),
        .check       (out[1]),
        .trim_sign   (out[2]),
        .trim_mag    (out[6:3]),
        .done        (out[7]),
        .out_of_range(out[8])
    );

endmodule
