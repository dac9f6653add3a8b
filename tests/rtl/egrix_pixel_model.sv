// Behavioural pixel whose threshold follows the trim code, for the trim search testbenches.
`timescale 1ns / 1ps

module egrix_pixel_model #(
    parameter int  BLOCK    = 1,       // injections per decision, over which the dither repeats
    parameter real TARGET_E = 1000.0,
    parameter real LSB_E    = 82.0
) (
    input  logic       inject,
    input  logic       check,
    input  logic       trim_sign,
    input  logic [3:0] trim_mag,
    output logic       hit
);

    real offset_e       = 0.0;    // untrimmed threshold error
    real dither_e       = 0.0;    // half-spread of the charge within a block
    real noise_e        = 0.0;    // rms of the Gaussian noise on each injection
    int  seed           = 1;
    real hit_delay_ns   = 40.0;   // from inject rising to hit rising
    real hit_width_ns   = 2.0;
    real stray_delay_ns = 0.0;    // stray pulse after inject falls, none at zero
    real baseline_e     = -1.0e9; // hit holds high for a threshold below this
    int  injections     = 0;

    logic pulse = 1'b0;
    logic held  = 1'b0;

    assign hit = pulse | held;

    // CHARGE AND THRESHOLD
    function automatic real dither(input int n);
        dither = dither_e * (((37 * n) % BLOCK) - (BLOCK - 1) / 2.0) / (BLOCK / 2.0);
    endfunction

    // $dist_normal returns an integer, so it is drawn in millionths of the rms.
    function automatic real noise();
        noise = noise_e > 0.0 ? noise_e * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    endfunction

    function automatic real threshold_e();
        int code;
        code = trim_sign ? int'(trim_mag) : -int'(trim_mag);
        threshold_e = TARGET_E + offset_e + code * LSB_E;
    endfunction

    // BASELINE
    always @(trim_sign or trim_mag or offset_e or baseline_e) held = threshold_e() < baseline_e;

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
