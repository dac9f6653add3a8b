// Self-checking testbench of the trim search against the behavioural pixel.
`timescale 1ns / 1ps

module egrix_trim_search_harness #(
    parameter int  INJECTIONS  = 1,
    parameter int  SPACING     = 800,
    parameter int  PULSE_WIDTH = 40,
    parameter int  SETTLE      = 80,
    parameter int  WINDOW      = 32,
    parameter real LSB_E       = 82.0
);

    localparam real PERIOD_NS    = 25.0;
    localparam real TARGET_E     = 1000.0;
    localparam int  SLOT         = SETTLE + INJECTIONS * SPACING;
    localparam int  SEARCH_EDGES = 6 * SLOT + 3;   // clock edges from start to done
    localparam int  CHECK_EDGES  = 5 * SLOT + 3;   // clock edges from start to check
    localparam int  TIMEOUT      = 7 * SLOT + 100;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pol   = 1'b0;   // the chip's polarity bit, high to collect holes
    logic       hit;
    logic       inject;
    logic       check;
    logic       trim_sign;
    logic [3:0] trim_mag;
    logic       done;
    logic       out_of_range;

    int  failures   = 0;
    int  cases      = 0;
    real baseline_e = -1.0e9;   // pixel threshold at or below which hit holds high
    real out_lsb    = 0.0;      // OUT's baseline offset; a case's own offset is the pair's
    real noise_e    = 0.0;      // rms noise on each injection
    int  tolerance  = 0;        // codes by which a noisy search may miss the noise-free answer
    int  search_edges;          // clock edges from start to done of the last search

    // The clock is stopped once the harness has run its cases, to spare the simulator.
    bit running = 1'b1;

    initial while (running) #(PERIOD_NS / 2) clk = ~clk;

    egrix_trim_search #(
        .INJECTIONS (INJECTIONS),
        .SPACING    (SPACING),
        .PULSE_WIDTH(PULSE_WIDTH),
        .SETTLE     (SETTLE),
        .WINDOW     (WINDOW)
    ) dut (.*);

    egrix_pixel_model #(
        .BLOCK   (INJECTIONS),
        .TARGET_E(TARGET_E),
        .LSB_E   (LSB_E)
    ) pixel (.*);

    // MONITORS
    int  rises;
    int  check_rises;
    int  spacing_errors;
    int  width_errors;
    int  zero_code_errors;
    int  checks;
    int  check_code_errors;   // a code change while check is high
    logic [4:0] check_code;   // code as check rose
    real last_rise   = -1.0e9;
    real check_rise  = -1.0e9;
    real check_fall  = -1.0e9;
    real done_rise   = -1.0e9;
    real range_rise  = -1.0e9;

    always @(posedge inject) begin
        rises = rises + 1;
        if (check) check_rises = check_rises + 1;
        if ($realtime - last_rise < SPACING * PERIOD_NS - 0.01) spacing_errors = spacing_errors + 1;
        last_rise = $realtime;
    end

    always @(negedge inject) begin
        real width;
        width = $realtime - last_rise;
        if (width < PULSE_WIDTH * PERIOD_NS - 0.01 || width > PULSE_WIDTH * PERIOD_NS + 0.01)
            width_errors = width_errors + 1;
    end

    always @(trim_sign or trim_mag) begin
        if (rst_n && !trim_sign && trim_mag == 4'd0) zero_code_errors = zero_code_errors + 1;
        if (check === 1'b1 && $realtime > check_rise + 0.01) check_code_errors++;
    end

    always @(posedge check) begin
        checks++;
        check_rise = $realtime;
        @(negedge clk) check_code = {trim_sign, trim_mag};
    end

    always @(negedge check) check_fall = $realtime;
    always @(posedge done) done_rise = $realtime;
    always @(posedge out_of_range) range_rise = $realtime;

    // Edges are counted from the negative edge that raised start.
    function automatic int edges_to(input real time_ns, input real from_ns);
        return $rtoi((time_ns - from_ns) / PERIOD_NS + 1.0);
    endfunction

    // REFERENCE
    function automatic int fires(input int k, input bit lowered, input real offset_e,
                                 input real dither_e);
        int  count;
        real threshold;
        count     = 0;
        threshold = pixel.threshold_at(k - 16, offset_e);
        for (int n = 0; n < INJECTIONS; n++) begin
            real charge;
            charge = TARGET_E + (lowered ? -0.5 : 0.5) * LSB_E
                     + dither_e * (n - (INJECTIONS - 1) / 2.0) / (INJECTIONS / 2.0);
            if (charge > threshold || threshold <= baseline_e) count++;
        end
        return count;
    endfunction

    // ONE SEARCH
    // Offsets and dither are in LSB, delays in clock cycles. A pixel whose hits come too late
    // to count is given counted = 0.
    task automatic run_case(input string name, input real offset_lsb, input real dither_lsb,
                            input real delay_cycles, input real stray_cycles, input bit counted);
        int  best;
        int  expected_k;
        bit  expected_range;
        int  expected_code;
        int  expected_rises;
        int  expected_check;
        int  errors;
        int  code;
        real threshold;
        real start_rise;
        real untrimmed_e;

        // expected answer
        untrimmed_e = pixel.untrimmed(pol, offset_lsb * LSB_E, out_lsb * LSB_E);
        best = 0;
        for (int k = 1; k <= 31; k++)
            if (counted && 2 * fires(k, 1'b0, untrimmed_e, dither_lsb * LSB_E) >= INJECTIONS)
                best = k;
        expected_k     = best == 0 ? 1 : best;
        expected_range = best == 0 ||
                         (best == 31 && counted &&
                          2 * fires(31, 1'b1, untrimmed_e, dither_lsb * LSB_E) >= INJECTIONS);
        expected_code  = expected_k - 16;
        expected_check = best == 31 ? INJECTIONS : 0;
        expected_rises = 5 * INJECTIONS + expected_check;

        // pixel and monitors
        pixel.offset_e       = offset_lsb * LSB_E;
        pixel.out_offset_e   = out_lsb * LSB_E;
        pixel.dither_e       = dither_lsb * LSB_E;
        pixel.hit_delay_ns   = delay_cycles * PERIOD_NS;
        pixel.stray_delay_ns = stray_cycles * PERIOD_NS;
        pixel.baseline_e     = baseline_e;
        pixel.noise_e        = noise_e;
        rises            = 0;
        check_rises      = 0;
        spacing_errors   = 0;
        width_errors     = 0;
        zero_code_errors  = 0;
        checks            = 0;
        check_code_errors = 0;
        check_code        = 'x;
        last_rise         = -1.0e9;
        check_rise        = -1.0e9;
        check_fall        = -1.0e9;
        done_rise         = -1.0e9;
        range_rise        = -1.0e9;
        errors            = 0;

        // search
        @(negedge clk) start = 1'b1;
        start_rise = $realtime;
        repeat (4) @(negedge clk);
        start = 1'b0;
        if (done !== 1'b0 || out_of_range !== 1'b0) errors++;

        // The wait is timed rather than counted in cycles, to spare the simulator a process
        // woken at every cycle.
        fork
            wait (done === 1'b1);
            #(TIMEOUT * PERIOD_NS);
        join_any
        disable fork;
        @(negedge clk);

        // result
        code = trim_sign ? int'(trim_mag) : -int'(trim_mag);
        threshold = pixel.threshold_at(code, untrimmed_e);
        // Icarus 13 reports a concatenation as unknown, so each output is tested alone.
        if (done !== 1'b1 || $isunknown(trim_sign) || $isunknown(trim_mag) ||
            $isunknown(out_of_range))
            errors++;
        if (code > expected_code + tolerance || code < expected_code - tolerance ||
            trim_sign !== (code >= 0))
            errors++;
        if (out_of_range !== expected_range) errors++;
        if (check !== 1'b0 || inject !== 1'b0) errors++;

        // a noisy search that ends at +15 makes its end check whatever the noise-free answer
        if (tolerance != 0) begin
            expected_check = code == 15 ? INJECTIONS : 0;
            expected_rises = 5 * INJECTIONS + expected_check;
        end
        if (rises != expected_rises || check_rises != expected_check) errors++;
        if (spacing_errors != 0 || width_errors != 0 || zero_code_errors != 0) errors++;

        // six slots, check through the sixth, flag with done
        search_edges = edges_to(done_rise, start_rise);
        if (search_edges != SEARCH_EDGES || checks != 1 || check_code_errors != 0 ||
            edges_to(check_rise, start_rise) != CHECK_EDGES || check_fall != done_rise)
            errors++;
        if (out_of_range && range_rise != done_rise) errors++;
        if ({trim_sign, trim_mag} !== check_code) errors++;
        if (counted && dither_lsb == 0.0 && noise_e == 0.0 && !expected_range &&
            (threshold < TARGET_E - LSB_E / 2 || threshold >= TARGET_E + LSB_E / 2))
            errors++;

        // done holds until the next start
        repeat (200) @(negedge clk);
        if (done !== 1'b1 || code != (trim_sign ? int'(trim_mag) : -int'(trim_mag))) errors++;

        cases++;
        if (errors != 0) begin
            failures++;
            $display("FAIL N=%0d %s: POL %b, offset %.2f LSB, code %0d (expected %0d within %0d), out_of_range %b (expected %b), %0d injections (expected %0d), %0d check injections (expected %0d), %0d edges to done (expected %0d), %0d checks, %0d errors",
                     INJECTIONS, name, pol, untrimmed_e / LSB_E, code, expected_code, tolerance, out_of_range,
                     expected_range, rises, expected_rises, check_rises, expected_check,
                     search_edges, SEARCH_EDGES, checks, errors);
        end
    endtask

    // SIX SLOTS
    // A pixel that ends in range and one at +15 are done at the same edge. The first idles in
    // the sixth slot with check high, and the second makes its end check there.
    task automatic run_slot_pair(input string name, input real in_range_lsb, input real top_lsb);
        int idle_edges;
        int idle_checks;

        run_case({name, ", in range"}, in_range_lsb, 0.0, 1.6, 0.0, 1'b1);
        idle_edges  = search_edges;
        idle_checks = check_rises;
        run_case({name, ", at +15"}, top_lsb, 0.0, 1.6, 0.0, 1'b1);

        $display("N=%0d %s: done after %0d and %0d edges, %0d and %0d injections in the sixth slot",
                 INJECTIONS, name, idle_edges, search_edges, idle_checks, check_rises);
        if (idle_edges != search_edges || idle_checks != 0 || check_rises != INJECTIONS) begin
            failures++;
            $display("FAIL N=%0d %s: the two searches differ in length or in their sixth slot",
                     INJECTIONS, name);
        end
    endtask

    // FIRST DECISION
    // The search is stopped by a reset as soon as its first decision moves the code, to +8 if
    // bit 4 was kept and to -8 if not. Any other move, or a decision after other than
    // INJECTIONS injections, is a failure.
    task automatic run_first_decision(input string name, input real offset_lsb, output bit kept);
        bit moved;

        pixel.offset_e       = offset_lsb * LSB_E;
        pixel.out_offset_e   = out_lsb * LSB_E;
        pixel.dither_e       = 0.0;
        pixel.hit_delay_ns   = 1.6 * PERIOD_NS;
        pixel.stray_delay_ns = 0.0;
        pixel.baseline_e     = -1.0e9;
        pixel.noise_e        = noise_e;
        rises = 0;

        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;

        moved = 1'b0;
        fork
            begin
                @(trim_sign or trim_mag);
                moved = 1'b1;
            end
            repeat (2 * SLOT) @(negedge clk);
        join_any
        disable fork;
        @(negedge clk);

        kept = trim_sign === 1'b1 && trim_mag === 4'd8;
        cases++;
        if (!moved || rises != INJECTIONS || !(kept || (trim_sign === 1'b0 && trim_mag === 4'd8))) begin
            failures++;
            $display("FAIL N=%0d %s: the first decision took %0d injections and moved the code to %b %0d",
                     INJECTIONS, name, rises, trim_sign, trim_mag);
        end
        power_up();
    endtask

    // HELD HIT
    // The baseline is placed half an LSB above the threshold at held_code, so hit holds high
    // at that code and every code below it.
    task automatic run_held_case(input string name, input real offset_lsb, input int held_code,
                                 input real dither_lsb);
        baseline_e = TARGET_E + pixel.untrimmed(pol, offset_lsb * LSB_E, out_lsb * LSB_E)
                     + (held_code + 0.5) * LSB_E;
        run_case(name, offset_lsb, dither_lsb, 1.6, 0.0, 1'b1);
        baseline_e = -1.0e9;
    endtask

    // NOISE-FREE REFERENCE
    // The search rule on the pixel's own equations, against an answer given by hand.
    task automatic check_reference(input string name, input real offset_e, input int known_code,
                                   input bit beyond);
        int best;
        int model_code;
        bit model_range;

        best = 0;
        for (int k = 1; k <= 31; k++)
            if (2 * fires(k, 1'b0, offset_e, 0.0) >= INJECTIONS) best = k;
        model_code  = (best == 0 ? 1 : best) - 16;
        model_range = best == 0 || (best == 31 && 2 * fires(31, 1'b1, offset_e, 0.0) >= INJECTIONS);
        if (model_code != known_code || model_range != beyond) begin
            failures++;
            $display("FAIL N=%0d %s: reference gives code %0d, out_of_range %b, against %0d, %b",
                     INJECTIONS, name, model_code, model_range, known_code, beyond);
        end
    endtask

    // BASELINE AT 0 E-
    // The pixel holds hit high wherever its threshold is at or below a baseline at 0 e-, so one
    // with a negative threshold at code 0 idles high through reset and start. The answer is
    // given by hand and must agree with the noise-free reference before the search runs.
    task automatic run_idle_case(input string name, input real offset_e, input int known_code,
                                 input bit beyond, input real noise_rms_e, input int seed);
        bit  idle_high;
        real untrimmed_e;

        baseline_e  = 0.0;
        untrimmed_e = pixel.untrimmed(pol, offset_e, out_lsb * LSB_E);
        check_reference(name, untrimmed_e, known_code, beyond);

        // idle level at code 0
        pixel.offset_e     = offset_e;
        pixel.out_offset_e = out_lsb * LSB_E;
        pixel.baseline_e   = baseline_e;
        pixel.seed         = seed;
        power_up();
        idle_high = pixel.threshold_at(0, untrimmed_e) <= baseline_e;
        if (hit !== idle_high) begin
            failures++;
            $display("FAIL N=%0d %s: hit idles at %b, expected %b", INJECTIONS, name, hit, idle_high);
        end

        noise_e   = noise_rms_e;
        tolerance = noise_rms_e > 0.0 ? 1 : 0;
        run_case(name, offset_e / LSB_E, 0.0, 1.6, 0.0, 1'b1);
        $display("N=%0d %s: POL %b, hit idles at %b, code %0d, out_of_range %b", INJECTIONS, name,
                 pol, idle_high, trim_sign ? int'(trim_mag) : -int'(trim_mag), out_of_range);
        baseline_e = -1.0e9;
        noise_e    = 0.0;
        tolerance  = 0;
    endtask

    // MISMATCHED DAC
    // The weights of the bits set in bits, in the row of sign (1 for codes at or above zero),
    // are scaled from nominal. The answer is given by hand and must agree with the reference on
    // the same weights before the search runs.
    task automatic run_mismatch_case(input string name, input real offset_e, input bit sign,
                                     input logic [3:0] bits, input real scale, input int known_code,
                                     input bit beyond, input real noise_rms_e, input int seed);
        pixel.mismatch(sign, bits, scale);
        check_reference(name, pixel.untrimmed(pol, offset_e, out_lsb * LSB_E), known_code, beyond);

        pixel.seed = seed;
        noise_e    = noise_rms_e;
        tolerance  = noise_rms_e > 0.0 ? 1 : 0;
        run_case(name, offset_e / LSB_E, 0.0, 1.6, 0.0, 1'b1);
        $display("N=%0d %s: code %0d, out_of_range %b", INJECTIONS, name,
                 trim_sign ? int'(trim_mag) : -int'(trim_mag), out_of_range);
        noise_e   = 0.0;
        tolerance = 0;
        pixel.nominal();
    endtask

    // Reset is asserted by an edge, because the capture flop only sees its clear on one.
    task automatic power_up();
        @(negedge clk) rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
    endtask

    // COLLECTION MODE
    // POL and OUT's baseline offset hold for the cases that follow, until set again.
    task automatic collect(input bit holes, input real out_offset_e);
        pol     = holes;
        out_lsb = out_offset_e / LSB_E;
    endtask

endmodule

module egrix_trim_search_tb;

    egrix_trim_search_harness #(.INJECTIONS(1))  single ();
    egrix_trim_search_harness #(.INJECTIONS(64)) repeated ();

    // The pixel model has no slow loop, so the production count runs on short slots.
    egrix_trim_search_harness #(
        .INJECTIONS(330), .SPACING(8), .PULSE_WIDTH(2), .SETTLE(1), .WINDOW(4), .LSB_E(113.0)
    ) production ();

    localparam real WINDOW = 32.0;
    localparam real GAP    = 800.0 - 40.0;
    localparam real NOISE  = 150.0;   // e- rms, near the channel's ENC
    localparam real ENC    = 152.0;   // e- rms at tt
    localparam int  SEEDS  = 200;

    // SINGLE INJECTION
    task automatic single_cases();
        single.power_up();

        single.run_case("centred", 0.0, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("high by 300 e-", 300.0 / 82.0, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("low by 300 e-", -300.0 / 82.0, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("high by 500 e-", 500.0 / 82.0, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("low by 500 e-", -500.0 / 82.0, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("needs +15", -15.0, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("needs +15 at the edge", -15.4, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("needs -15", 15.0, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("needs -15 at the edge", 15.4, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("beyond top", -16.5, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("just beyond top", -15.6, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("beyond bottom", 16.5, 0.0, 1.6, 0.0, 1'b1);
        single.run_case("just beyond bottom", 15.6, 0.0, 1.6, 0.0, 1'b1);

        // six slots whatever the code
        single.run_slot_pair("needs +3 against beyond top", -3.0, -16.5);
        single.run_slot_pair("beyond bottom against needs +15", 16.5, -15.0);

        // capture window edges and stray pulses between injections
        single.run_case("hit late in window", 2.3, 0.0, WINDOW - 0.5, 0.0, 1'b1);
        single.run_case("hit after window", 2.3, 0.0, WINDOW + 0.5, 0.0, 1'b0);
        single.run_case("stray before inject", 16.5, 0.0, 1.6, GAP - 1.5, 1'b1);
        single.run_case("stray after window", 16.5, 0.0, 1.6, 100.0, 1'b1);

        // hit held high below the baseline
        single.run_held_case("needs -2, held from -8", 2.3, -8, 0.0);
        single.run_held_case("needs -2, held from -3", 2.3, -3, 0.0);
        single.run_held_case("held at the answer", 0.7, -1, 0.0);
        single.run_held_case("needs -15, held at -15", 15.0, -15, 0.0);
        single.run_held_case("needs +6, held from -1", -6.2, -1, 0.0);
        single.run_held_case("held at every code", 5.0, 15, 0.0);

        // baseline at 0 e-, in range and beyond it
        single.run_idle_case("idles high, -1200 e-", -1200.0, 15, 1'b0, 0.0, 1);
        single.run_idle_case("at the baseline, -1000 e-", -1000.0, 12, 1'b0, 0.0, 1);
        single.run_idle_case("+1100 e-", 1100.0, -13, 1'b0, 0.0, 1);
        single.run_idle_case("idles high, beyond top, -1400 e-", -1400.0, 15, 1'b1, 0.0, 1);
        single.run_idle_case("beyond bottom, +1400 e-", 1400.0, -15, 1'b1, 0.0, 1);
        single.run_idle_case("held at every code, -3000 e-", -3000.0, 15, 1'b1, 0.0, 1);

        // mismatched DAC, where the nominal answer would differ
        single.run_mismatch_case("bit 3 of + low by 10 %, -760 e-", -760.0,
                                 1'b1, 4'b1000, 0.9, 10, 1'b0, 0.0, 1);
        single.run_mismatch_case("bit 3 of - low by 10 %, +760 e-", 760.0,
                                 1'b0, 4'b1000, 0.9, -10, 1'b0, 0.0, 1);
        single.run_mismatch_case("- row halved, -300 e-", -300.0,
                                 1'b0, 4'b1111, 0.5, 4, 1'b0, 0.0, 1);
        single.run_mismatch_case("+ row short, beyond top, -1200 e-", -1200.0,
                                 1'b1, 4'b1111, 0.9, 15, 1'b1, 0.0, 1);
        single.run_mismatch_case("- row short, beyond bottom, +1200 e-", 1200.0,
                                 1'b0, 4'b1111, 0.9, -15, 1'b1, 0.0, 1);

        for (real offset = -17.05; offset < 17.1; offset += 0.3)
            single.run_case("sweep", offset, 0.0, 1.6, 0.0, 1'b1);

        // The same seven pixels in both modes, each a pair offset and an OUT baseline offset.
        // In hole mode the pair's offset keeps its sign and OUT's enters reversed, and HIT holds
        // high wherever the threshold is at or below 0 e-.
        for (int holes = 0; holes < 2; holes++) begin
            string mode;
            mode = holes ? "holes" : "electrons";
            single.collect(holes, 500.0);
            single.run_idle_case({mode, ", pair +300 e-, OUT +500 e-"}, 300.0,
                                 holes ? -10 : 2, 1'b0, 0.0, 1);
            single.run_idle_case({mode, ", pair -300 e-, OUT +500 e-"}, -300.0,
                                 holes ? -2 : 10, 1'b0, 0.0, 1);
            single.collect(holes, -700.0);
            single.run_idle_case({mode, ", pair +200 e-, OUT -700 e-"}, 200.0,
                                 holes ? 6 : -11, 1'b0, 0.0, 1);
            single.collect(holes, -950.0);
            single.run_idle_case({mode, ", pair -250 e-, OUT -950 e-"}, -250.0,
                                 holes ? 15 : -9, 1'b0, 0.0, 1);
            single.collect(holes, -900.0);
            single.run_idle_case({mode, ", pair -600 e-, OUT -900 e-"}, -600.0,
                                 holes ? 15 : -4, holes, 0.0, 1);
            single.collect(holes, 600.0);
            single.run_idle_case({mode, ", pair +800 e-, OUT +600 e-"}, 800.0,
                                 holes ? -15 : -2, holes, 0.0, 1);
            single.collect(holes, 630.0);
            single.run_idle_case({mode, ", pair +600 e-, OUT +630 e-"}, 600.0,
                                 holes ? -15 : 0, 1'b0, 0.0, 1);
        end

        // hole mode over the whole range, OUT's baseline 1.3 LSB low
        single.collect(1'b1, -1.3 * 82.0);
        for (real offset = -15.85; offset < 17.1; offset += 0.6)
            single.run_case("holes, sweep", offset, 0.0, 1.6, 0.0, 1'b1);
        single.run_held_case("holes, needs -2, held from -8", 2.3 + 1.3, -8, 0.0);
        single.collect(1'b0, 0.0);

        // reset in the middle of a search
        fork
            single.run_case("interrupted", 3.3, 0.0, 1.6, 0.0, 1'b1);
            begin
                repeat (1500) @(negedge single.clk);
                single.power_up();
            end
        join_any
        disable fork;
        if (single.done !== 1'b0 || single.inject !== 1'b0 || single.trim_sign !== 1'b1 ||
            single.trim_mag !== 4'd0)
            single.failures++;
        single.run_case("after reset", 3.3, 0.0, 1.6, 0.0, 1'b1);
        single.running = 1'b0;
    endtask

    // REPEATED INJECTIONS
    // A dither of 32 LSB moves the count by one hit per code step, so in the first case k = 16
    // sees exactly 32 of 64 hits and k = 17 sees 31.
    task automatic repeated_cases();
        repeated.power_up();

        repeated.run_case("exactly half at k = 16", 0.25, 32.0, 1.6, 0.0, 1'b1);
        repeated.run_case("exactly half at k = 17", -0.75, 32.0, 1.6, 0.0, 1'b1);
        repeated.run_case("noisy, high", 3.7, 1.5, 1.6, 0.0, 1'b1);
        repeated.run_case("noisy, needs +15", -15.0, 1.5, 1.6, 0.0, 1'b1);
        repeated.run_case("noisy, beyond top", -15.8, 1.5, 1.6, 0.0, 1'b1);
        repeated.run_case("noisy, beyond bottom", 16.7, 1.5, 1.6, 0.0, 1'b1);
        repeated.run_slot_pair("noisy, needs -6 against beyond top", 6.1, -16.5);

        // hit held high below the baseline
        repeated.run_held_case("noisy, needs -2, held from -8", 2.3, -8, 1.5);
        repeated.run_held_case("noisy, held at the answer", 0.7, -1, 1.5);
        repeated.run_held_case("noisy, needs -15, held at -15", 15.0, -15, 1.5);
        repeated.run_held_case("noisy, held at every code", 5.0, 15, 1.5);

        // baseline at 0 e- with 150 e- rms of noise on every injection
        repeated.run_idle_case("noise, idles high, -1200 e-", -1200.0, 15, 1'b0, NOISE, 11);
        repeated.run_idle_case("noise, at the baseline, -1000 e-", -1000.0, 12, 1'b0, NOISE, 12);
        repeated.run_idle_case("noise, +1100 e-", 1100.0, -13, 1'b0, NOISE, 13);
        repeated.run_idle_case("noise, idles high, beyond top, -1400 e-", -1400.0, 15, 1'b1, NOISE, 14);
        repeated.run_idle_case("noise, beyond bottom, +1400 e-", 1400.0, -15, 1'b1, NOISE, 15);
        repeated.run_idle_case("noise, held at every code, -3000 e-", -3000.0, 15, 1'b1, NOISE, 16);

        // mismatched DAC with 150 e- rms of noise
        repeated.run_mismatch_case("noise, bit 3 of + low by 10 %, -760 e-", -760.0,
                                   1'b1, 4'b1000, 0.9, 10, 1'b0, NOISE, 21);
        repeated.run_mismatch_case("noise, bit 3 of - low by 10 %, +760 e-", 760.0,
                                   1'b0, 4'b1000, 0.9, -10, 1'b0, NOISE, 22);
        repeated.run_mismatch_case("noise, + row short, beyond top, -1300 e-", -1300.0,
                                   1'b1, 4'b1111, 0.9, 15, 1'b1, NOISE, 23);
        repeated.run_mismatch_case("noise, - row short, beyond bottom, +1300 e-", 1300.0,
                                   1'b0, 4'b1111, 0.9, -15, 1'b1, NOISE, 24);

        // hole mode with 150 e- rms of noise, the pixels of the single cases
        repeated.collect(1'b1, 500.0);
        repeated.run_idle_case("noise, holes, pair +300 e-, OUT +500 e-", 300.0, -10, 1'b0, NOISE, 31);
        repeated.collect(1'b1, -700.0);
        repeated.run_idle_case("noise, holes, pair +200 e-, OUT -700 e-", 200.0, 6, 1'b0, NOISE, 32);
        repeated.collect(1'b1, -950.0);
        repeated.run_idle_case("noise, holes, pair -250 e-, OUT -950 e-", -250.0, 15, 1'b0, NOISE, 33);
        repeated.collect(1'b1, -900.0);
        repeated.run_idle_case("noise, holes, beyond top, pair -600 e-, OUT -900 e-", -600.0, 15,
                               1'b1, NOISE, 34);
        repeated.collect(1'b1, 600.0);
        repeated.run_idle_case("noise, holes, beyond bottom, pair +800 e-, OUT +600 e-", 800.0, -15,
                               1'b1, NOISE, 35);
        repeated.collect(1'b1, -600.0);
        repeated.run_mismatch_case("noise, holes, bit 3 of + low by 10 %, pair -160 e-, OUT -600 e-",
                                   -160.0, 1'b1, 4'b1000, 0.9, 10, 1'b0, NOISE, 36);
        repeated.collect(1'b0, 0.0);
        repeated.running = 1'b0;
    endtask

    // NOISE AT THE PRODUCTION COUNT
    // The pixel's threshold at code 0 is a quarter LSB below the search charge, so the first
    // decision is the close one and bit 4 should be kept. The share kept over the seeds is
    // printed as a figure and not held to a bar. A few whole searches follow, which a wrong
    // first decision leaves at code -1, within the tolerance.
    task automatic production_cases();
        int stream;
        int right;
        bit kept;

        production.power_up();
        production.noise_e = ENC;
        stream = 330;
        right  = 0;
        for (int s = 0; s < SEEDS; s++) begin
            production.pixel.seed = $random(stream);
            production.run_first_decision("a quarter LSB below the charge", 0.25, kept);
            right += kept;
        end
        $display("N=330 a quarter LSB below the charge, ENC %.0f e-, LSB 113 e-: bit 4 kept in %0d of %0d decisions",
                 ENC, right, SEEDS);
        $display("decided_right_percent = %.1f", 100.0 * right / SEEDS);

        production.tolerance = 1;
        for (int s = 0; s < 4; s++) begin
            production.pixel.seed = $random(stream);
            production.run_case("whole search, a quarter LSB below the charge", 0.25, 0.0, 1.6,
                                0.0, 1'b1);
            $display("N=330 whole search, a quarter LSB below the charge: code %0d",
                     production.trim_sign ? int'(production.trim_mag) : -int'(production.trim_mag));
        end
        production.running = 1'b0;
    endtask

    initial begin
        fork
            single_cases();
            repeated_cases();
            production_cases();
        join
        $display("%0d searches checked", single.cases + repeated.cases + production.cases);
        $display("failures = %0d", single.failures + repeated.failures + production.failures);
        $finish(0);
    end

endmodule
