// Counts unknown outputs of the island search after reset, with inputs held at known values.
`timescale 1ns / 1ps

module egrix_island_search_reset_tb;

    localparam real PERIOD_NS = 25.0;
    localparam int  CYCLES    = 2000;
    localparam int  WIDTH     = 31;   // output bits of one island

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [3:0] hit   = 4'b0000;
    logic [3:0] held  = 4'b1111;      // hits of pixels that idle high

    // {out_of_range, done, trim_mag, trim_sign, inj_en, check, inject}
    logic [WIDTH-1:0] model_out;      // default parameters
    logic [WIDTH-1:0] single_out;     // one injection per decision
    logic [WIDTH-1:0] held_out;       // one injection per decision, every hit high throughout
    logic [WIDTH-1:0] short_out;      // short slots, so that the whole island runs

    always #(PERIOD_NS / 2) clk = ~clk;

    egrix_island_search model_search (
        .clk, .rst_n, .start, .hit,
        .inject(model_out[0]), .check(model_out[1]), .inj_en(model_out[5:2]),
        .trim_sign(model_out[9:6]), .trim_mag(model_out[25:10]), .done(model_out[26]),
        .out_of_range(model_out[30:27])
    );

    egrix_island_search #(.INJECTIONS(1)) single_search (
        .clk, .rst_n, .start, .hit,
        .inject(single_out[0]), .check(single_out[1]), .inj_en(single_out[5:2]),
        .trim_sign(single_out[9:6]), .trim_mag(single_out[25:10]), .done(single_out[26]),
        .out_of_range(single_out[30:27])
    );

    egrix_island_search #(.INJECTIONS(1)) held_search (
        .clk, .rst_n, .start, .hit(held),
        .inject(held_out[0]), .check(held_out[1]), .inj_en(held_out[5:2]),
        .trim_sign(held_out[9:6]), .trim_mag(held_out[25:10]), .done(held_out[26]),
        .out_of_range(held_out[30:27])
    );

    egrix_island_search #(
        .INJECTIONS(1), .SPACING(40), .PULSE_WIDTH(4), .SETTLE(8), .WINDOW(8)
    ) short_search (
        .clk, .rst_n, .start, .hit(held),
        .inject(short_out[0]), .check(short_out[1]), .inj_en(short_out[5:2]),
        .trim_sign(short_out[9:6]), .trim_mag(short_out[25:10]), .done(short_out[26]),
        .out_of_range(short_out[30:27])
    );

    // COUNT
    int unknowns = 0;
    int samples  = 0;
    bit counting = 1'b0;

    always @(negedge clk) begin
        if (counting) begin
            for (int i = 0; i < WIDTH; i++) begin
                if ($isunknown(model_out[i]))  unknowns++;
                if ($isunknown(single_out[i])) unknowns++;
                if ($isunknown(held_out[i]))   unknowns++;
                if ($isunknown(short_out[i]))  unknowns++;
            end
            samples++;
        end
    end

    // SEQUENCE
    // A start pulse after reset takes every island through its first pixel's first injection,
    // and the short one through all four pixels to done.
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
        if (short_out[26] !== 1'b1) $fatal(1, "reset testbench: the short island did not finish");
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
