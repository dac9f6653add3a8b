// Counts unknown outputs of the trim search after reset, with inputs held at known values.
`timescale 1ns / 1ps

module egrix_trim_search_reset_tb;

    localparam real PERIOD_NS = 25.0;
    localparam int  CYCLES    = 400;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic hit   = 1'b0;
    logic held  = 1'b1;       // hit of a pixel that idles high

    logic [8:0] model_out;    // default parameters
    logic [8:0] single_out;   // one injection per decision
    logic [8:0] held_out;     // one injection per decision, hit high throughout

    always #(PERIOD_NS / 2) clk = ~clk;

    egrix_trim_search model_search (
        .clk, .rst_n, .start, .hit,
        .inject(model_out[0]), .check(model_out[1]), .trim_sign(model_out[2]),
        .trim_mag(model_out[6:3]), .done(model_out[7]), .out_of_range(model_out[8])
    );

    egrix_trim_search #(.INJECTIONS(1)) single_search (
        .clk, .rst_n, .start, .hit,
        .inject(single_out[0]), .check(single_out[1]), .trim_sign(single_out[2]),
        .trim_mag(single_out[6:3]), .done(single_out[7]), .out_of_range(single_out[8])
    );

    egrix_trim_search #(.INJECTIONS(1)) held_search (
        .clk, .rst_n, .start, .hit(held),
        .inject(held_out[0]), .check(held_out[1]), .trim_sign(held_out[2]),
        .trim_mag(held_out[6:3]), .done(held_out[7]), .out_of_range(held_out[8])
    );

    // COUNT
    int unknowns = 0;
    int samples  = 0;
    bit counting = 1'b0;

    always @(negedge clk) begin
        if (counting) begin
            for (int i = 0; i < 9; i++) begin
                if ($isunknown(model_out[i]))  unknowns++;
                if ($isunknown(single_out[i])) unknowns++;
                if ($isunknown(held_out[i]))   unknowns++;
            end
            samples++;
        end
    end

    // SEQUENCE
    // A start pulse after reset takes every search through its first injection.
    initial begin
        #(PERIOD_NS / 5) rst_n = 1'b0;
        @(negedge clk);
        counting = 1'b1;
        repeat (10) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        repeat (CYCLES) @(negedge clk);
        counting = 1'b0;

        if (samples < CYCLES) $fatal(1, "reset testbench took too few samples");
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
