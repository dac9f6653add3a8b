// Behavioural pixel whose threshold follows the trim code, for the trim search testbenches.
`timescale 1ns / 1ps

module egrix_pixel_model #(
    parameter int  BLOCK    = 1,       // injections per decision, over which the dither repeats
    parameter real TARGET_E = 1000.0,
    parameter real LSB_E    = 82.0
) (
    input  logic       inject,
    input  logic       check,
    input  logic       pol,       // the chip's polarity bit, high to collect holes
    input  logic       trim_sign,
    input  logic [3:0] trim_mag,
    output logic       hit
);

    real offset_e       = 0.0;    // the pair's input offset, as threshold error in either mode
    real out_offset_e   = 0.0;    // OUT's baseline above nominal, over the gain per electron
    real dither_e       = 0.0;    // half-spread of the charge within a block
    real noise_e        = 0.0;    // rms of the Gaussian noise on each injection
    int  seed           = 1;
    real hit_delay_ns   = 40.0;   // from inject rising to hit rising
    real hit_width_ns   = 2.0;
    real stray_delay_ns = 0.0;    // stray pulse after inject falls, none at zero
    real baseline_e     = -1.0e9; // hit holds high for a threshold at or below this
    real weights_e [0:1][0:3];    // [sign][bit], sign 1 for codes at or above zero
    int  injections     = 0;

    logic pulse = 1'b0;
    logic held  = 1'b0;

    assign hit = pulse | held;

    event mismatched;

    // DAC WEIGHTS
    initial nominal();

    task automatic nominal();
        for (int b = 0; b < 4; b++) begin
            weights_e[0][b] = -LSB_E * (1 << b);
            weights_e[1][b] = LSB_E * (1 << b);
        end
        -> mismatched;
    endtask

    // The weights of the bits set in bits, in the row of sign, are scaled from nominal.
    task automatic mismatch(input bit sign, input logic [3:0] bits, input real scale);
        nominal();
        for (int b = 0; b < 4; b++)
            if (bits[b]) weights_e[sign][b] *= scale;
        -> mismatched;
    endtask

    // CHARGE AND THRESHOLD
    function automatic real dither(input int n);
        dither = dither_e * (((37 * n) % BLOCK) - (BLOCK - 1) / 2.0) / (BLOCK / 2.0);
    endfunction

    // $dist_normal returns an integer, so it is drawn in millionths of the rms.
    function automatic real noise();
        noise = noise_e > 0.0 ? noise_e * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    endfunction

    // The threshold at a code adds the weights of the set bits of its magnitude, taken from
    // the row of its sign. The DAC acts after the exchange, so the weights hold in both modes.
    function automatic real threshold_at(input int code, input real offset);
        real shift;
        int  magnitude;
        int  sign;
        shift     = 0.0;
        magnitude = code < 0 ? -code : code;
        sign      = code >= 0 ? 1 : 0;
        for (int b = 0; b < 4; b++)
            if (magnitude[b]) shift += weights_e[sign][b];
        threshold_at = TARGET_E + offset + shift;
    endfunction

    // POL exchanges the pair's inputs, so the pair's offset keeps its sign while OUT's baseline
    // offset, which brings OUT nearer VTH for electrons, takes it away for holes.
    function automatic real untrimmed(input logic holes, input real pair_e, input real out_e);
        untrimmed = holes ? pair_e + out_e : pair_e - out_e;
    endfunction

    function automatic real threshold_e();
        threshold_e = threshold_at(trim_sign ? int'(trim_mag) : -int'(trim_mag),
                                   untrimmed(pol, offset_e, out_offset_e));
    endfunction

    // BASELINE
    always @(trim_sign or trim_mag or pol or offset_e or out_offset_e or baseline_e or mismatched)
        held = threshold_e() <= baseline_e;

    // Search charge is the target plus half an LSB, one LSB lower while check is high.
    always @(posedge inject) begin
        real charge;
        charge = TARGET_E + (check ? -0.5 : 0.5) * LSB_E + dither(injections) + noise();
        injections = injections + 1;
        if (charge > threshold_e()) begin
            pulse <= #(hit_delay_ns) 1'b1;
            pulse <= #(hit_delay_ns + hit_width_ns) 1'b0;
        end
    end

    always @(negedge inject) begin
        if (stray_delay_ns > 0.0) begin
            pulse <= #(stray_delay_ns) 1'b1;
            pulse <= #(stray_delay_ns + hit_width_ns) 1'b0;
        end
    end

endmodule
