// Self-checking testbench of the behavioural channel and island against the model and the searches.
`include "egrix_parameters.svh"
`timescale 1ns / 1ps

module egrix_behavioural_harness #(
    parameter CORNER = "tt"
);

    import egrix_parameters::*;

    localparam real PERIOD_NS   = 25.0;
    localparam int  INJECTIONS  = 1;
    localparam int  SPACING     = 80;
    localparam int  PULSE_WIDTH = 40;
    localparam int  SETTLE      = 8;
    localparam int  WINDOW      = 32;
    localparam int  SLOT        = SETTLE + INJECTIONS * SPACING;
    localparam int  TIMEOUT     = 7 * SLOT + 100;
    localparam int  ISLAND_TIMEOUT = 4 * (6 * SLOT + 4) + 100;

    localparam real VCAL_HIGH     = 1.0;      // volts
    localparam real REST_NS       = 5000.0;   // from one charge to the next, past the longest HIT
    localparam real LARGEST_E     = 25000.0;  // upper end of the threshold's bisection
    localparam real TOT_TOLERANCE = 0.01;     // of the model's ToT and rising delay
    localparam real THRESHOLD_TOLERANCE_E = 1.0;

    int failures = 0;
    int checks   = 0;
    bit finished = 1'b0;

    // SHARED LINES
    real        quiet     = 0.0;   // IN of every pixel whose charge comes from the tests' own task
    real        vcal_high = VCAL_HIGH;
    logic       pol       = 1'b0;
    wire        analog;            // every pin that the view leaves unmodelled

    function automatic int mode_now();
        return 2 * corner_index(CORNER) + (pol ? 1 : 0);
    endfunction

    function automatic string mode_text();
        string mode;
        mode = "electrons";
        if (pol) mode = "holes";
        return $sformatf("%s %s", CORNER, mode);
    endfunction

    // Mean DAC step of the mode, the tester's LSB for the search charge.
    function automatic real lsb_e();
        real sum;
        sum = 0.0;
        for (int side = 0; side < 2; side++)
            for (int b = 0; b < 4; b++) sum += dac_weight_e(mode_now(), side, b);
        return sum / 30.0;
    endfunction

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s: %s", mode_text(), text);
    endtask

    // CHANNEL UNDER THE MODEL'S CHECKS
    real        sensor    = 0.0;
    logic       hit;
    logic       inj       = 1'b0;
    logic       inj_en    = 1'b1;
    real        vcal_low  = VCAL_HIGH;
    logic       trim_sign = 1'b1;
    logic [3:0] trim_mag  = 4'd0;

    egrix_channel #(.CORNER(CORNER)) channel (
        .IN(sensor), .HIT(hit), .INJ(inj), .INJ_EN(inj_en), .VCAL_HI(vcal_high), .VCAL_LO(vcal_low),
        .TRIM0(trim_mag[0]), .TRIM1(trim_mag[1]), .TRIM2(trim_mag[2]), .TRIM3(trim_mag[3]),
        .TRIM_SIGN(trim_sign), .POL(pol), .VTH(analog), .VREF_KRUM(analog), .IB_PRE(analog),
        .IB_KRUM(analog), .IB_DISC(analog), .IB_TRIM(analog), .VDD(analog), .VSS(analog));

    int  rises = 0;
    int  falls = 0;
    real rise_ns;
    real fall_ns;

    always @(posedge hit) begin
        rises++;
        rise_ns = $realtime;
    end

    always @(negedge hit) begin
        falls++;
        fall_ns = $realtime;
    end

    task automatic set_code(input int code);
        trim_sign = code >= 0;
        trim_mag  = 4'(code < 0 ? -code : code);
        #1;
    endtask

    // HIT after one charge of the mode's carriers, or of the other sign, given by how it arrives:
    // 0 the task, 1 a step of IN, 2 INJ's rise with the VCAL levels.
    task automatic hit_after(input real carriers, input int route, output bit fired,
                             output real delay_ns, output real width_ns);
        real electrons;
        real start;
        int  rises_before;
        int  falls_before;
        electrons    = pol ? -carriers : carriers;
        rises_before = rises;
        falls_before = falls;
        start        = $realtime;
        case (route)
            0: channel.deposit(electrons);
            1: sensor = sensor + electrons;
            default: begin
                vcal_low = VCAL_HIGH - electrons * VOLTS_PER_ELECTRON;
                inj      = 1'b1;
            end
        endcase
        #(REST_NS / 2);
        if (route == 2) inj = 1'b0;
        #(REST_NS / 2);
        fired    = rises != rises_before;
        delay_ns = rise_ns - start;
        width_ns = fall_ns - rise_ns;
        if (rises - rises_before > 1 || falls - falls_before != rises - rises_before ||
            hit !== channel.held)
            fail($sformatf("%.1f carriers by route %0d gave %0d rises and %0d falls, HIT %b at rest",
                           carriers, route, rises - rises_before, falls - falls_before, hit));
    endtask

    // Charge at which HIT starts to rise, by bisection.
    task automatic firing_point(output real point);
        real low;
        real high;
        real middle;
        bit  fired;
        real delay_ns;
        real width_ns;
        low  = 0.0;
        high = LARGEST_E;
        hit_after(high, 0, fired, delay_ns, width_ns);
        if (!fired) fail($sformatf("%.0f carriers did not fire", high));
        repeat (30) begin
            middle = 0.5 * (low + high);
            hit_after(middle, 0, fired, delay_ns, width_ns);
            if (fired) high = middle;
            else       low  = middle;
        end
        point = 0.5 * (low + high);
    endtask

    function automatic bit near(input real value, input real reference, input real tolerance);
        return value >= reference - tolerance && value <= reference + tolerance;
    endfunction

    // MODEL CHECKS at the check codes and charges, and walk from 1200 to 6000 carriers at code 0
    task automatic model_checks();
        bit  fired;
        real delay_ns;
        real width_ns;
        real point;
        real walk_ns [2];
        int  zero;
        real start_ns;
        int  rises_before;
        real tot_6000_ns;

        zero = -1;
        for (int c = 0; c < CHECK_CODES; c++) begin
            int mode;
            int code;
            mode = mode_now();
            code = check_code(c);
            if (code == 0) zero = c;
            set_code(code);

            if (check_held(mode, c)) begin
                checks++;
                if (hit !== 1'b1) fail($sformatf("code %0d: HIT %b, the model holds it high", code, hit));
                hit_after(6000.0, 0, fired, delay_ns, width_ns);
                if (fired) fail($sformatf("code %0d: HIT left its held level", code));
                continue;
            end

            checks++;
            firing_point(point);
            if (!near(point, check_threshold_e(mode, c), THRESHOLD_TOLERANCE_E))
                fail($sformatf("code %0d: fires from %.2f carriers, the model's threshold is %.2f",
                               code, point, check_threshold_e(mode, c)));

            for (int q = 0; q < CHECK_CHARGES; q++) begin
                real tot_ns;
                real model_delay_ns;
                tot_ns         = 1.0e9 * check_tot_s(mode, c, q);
                model_delay_ns = 1.0e9 * check_delay_s(mode, c, q);
                checks++;
                hit_after(check_charge(q), 0, fired, delay_ns, width_ns);
                if (fired !== check_fires(mode, c, q))
                    fail($sformatf("code %0d, %.0f carriers: fired %b, the model %b", code,
                                   check_charge(q), fired, check_fires(mode, c, q)));
                else if (fired && (!near(width_ns, tot_ns, TOT_TOLERANCE * tot_ns) ||
                                   !near(delay_ns, model_delay_ns, TOT_TOLERANCE * model_delay_ns)))
                    fail($sformatf("code %0d, %.0f carriers: ToT %.3f ns and delay %.3f ns, the model %.3f and %.3f ns",
                                   code, check_charge(q), width_ns, delay_ns, tot_ns, model_delay_ns));
                if (code == 0 && q < 2) walk_ns[q] = delay_ns;
                if (code == 0 && q == 1) tot_6000_ns = width_ns;
            end

            if (code == 0) begin
                real model_walk_ns;
                model_walk_ns = 1.0e9 * (check_delay_s(mode, c, 0) - check_delay_s(mode, c, 1));
                checks++;
                if (!near(walk_ns[0] - walk_ns[1], model_walk_ns,
                          TOT_TOLERANCE * 1.0e9 * check_delay_s(mode, c, 0)))
                    fail($sformatf("walk %.3f ns, the model %.3f ns", walk_ns[0] - walk_ns[1],
                                   model_walk_ns));
                $display("%s: threshold %.2f carriers at code 0, ToT %.2f ns at 6000, walk %.2f ns from 1200 to 6000",
                         mode_text(), point, tot_6000_ns, walk_ns[0] - walk_ns[1]);
            end
        end

        // The other routes at code 0 give the task's hit, and charge of the other sign none.
        set_code(0);
        if (zero < 0) fail("the parameter file holds no check values at code 0");
        else if (!check_held(mode_now(), zero)) begin
            real tot_ns;
            tot_ns = 1.0e9 * check_tot_s(mode_now(), zero, 1);
            for (int route = 1; route < 3; route++) begin
                checks++;
                hit_after(6000.0, route, fired, delay_ns, width_ns);
                if (!fired || !near(width_ns, tot_ns, TOT_TOLERANCE * tot_ns))
                    fail($sformatf("6000 carriers by route %0d: fired %b, ToT %.3f ns, the model %.3f ns",
                                   route, fired, width_ns, tot_ns));
            end
            for (int route = 0; route < 2; route++) begin
                checks++;
                hit_after(-6000.0, route, fired, delay_ns, width_ns);
                if (fired) fail($sformatf("6000 carriers of the other sign by route %0d fired", route));
            end

            // with the levels exchanged the hit comes from INJ's fall
            checks++;
            hit_after(-6000.0, 2, fired, delay_ns, width_ns);
            if (!fired || delay_ns < REST_NS / 2 || !near(width_ns, tot_ns, TOT_TOLERANCE * tot_ns))
                fail($sformatf("INJ's fall with the levels exchanged: fired %b after %.3f ns, ToT %.3f ns",
                               fired, delay_ns, width_ns));
            checks++;
            inj_en = 1'b0;
            hit_after(6000.0, 2, fired, delay_ns, width_ns);
            if (fired) fail("an injection with INJ_EN low fired");

            // INJ_EN's rise with INJ high switches CAL to VCAL_LO, as INJ's own rise does
            checks++;
            inj = 1'b1;
            #(REST_NS);
            start_ns = $realtime;
            rises_before = rises;
            inj_en = 1'b1;
            #(REST_NS);
            inj = 1'b0;
            #(REST_NS);
            if (rises != rises_before + 1 || !near(fall_ns - rise_ns, tot_ns, TOT_TOLERANCE * tot_ns) ||
                rise_ns < start_ns)
                fail($sformatf("INJ_EN's rise under INJ gave %0d hits, ToT %.3f ns",
                               rises - rises_before, fall_ns - rise_ns));
        end

        // an unknown trim bit makes HIT unknown
        checks++;
        trim_mag = 4'bx;
        #1;
        if (hit !== 1'bx) fail($sformatf("HIT %b with an unknown trim code", hit));
        set_code(0);

        // an offset that takes the trip level past the baseline holds HIT high
        checks++;
        channel.offset_e = -2.0 * TARGET_E;
        #1;
        if (hit !== 1'b1) fail($sformatf("HIT %b with the threshold below the baseline", hit));
        channel.offset_e = 0.0;
        #1;
    endtask

    // TESTER
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    bit   running = 1'b0;
    real  lsb;

    // The clock runs only for the searches, to spare the simulator.
    initial forever begin
        wait (running);
        #(PERIOD_NS / 2) clk = ~clk;
    end

    // Reset is asserted by an edge, because the capture flop only sees its clear on one.
    task automatic power_up();
        @(negedge clk) rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
    endtask

    // The search charge is the target plus half an LSB, one LSB less while check is high.
    function automatic real search_low(input logic lowered);
        return VCAL_HIGH - (pol ? -1.0 : 1.0) * (TARGET_E + (lowered ? -0.5 : 0.5) * lsb) *
               VOLTS_PER_ELECTRON;
    endfunction

    // The expected result follows the search's own decisions, one a bit from the top.
    task automatic expected_result(input int pixel, output int code, output bit flagged);
        int k;
        k = 0;
        for (int b = 4; b >= 0; b--) begin
            k = k | (1 << b);
            if (!fires_at(pixel, k - 16, TARGET_E + 0.5 * lsb)) k = k & ~(1 << b);
        end
        code    = k == 0 ? -15 : k - 16;
        flagged = k == 0 || (k == 31 && fires_at(pixel, 15, TARGET_E - 0.5 * lsb));
    endtask

    // A result in range fires at its code and not at the next one up, so its threshold lies
    // within one step below the search charge.
    function automatic bit brackets(input int pixel, input int code);
        real charge;
        charge = TARGET_E + 0.5 * lsb;
        return fires_at(pixel, code, charge) && (code == 15 || !fires_at(pixel, code + 1, charge));
    endfunction

    // The DAC reaches about 15 LSB either way, and the cases keep clear of its ends, so a
    // result must be flagged exactly when the offset lies beyond 16 LSB.
    function automatic bit beyond(input real offset_lsb);
        return offset_lsb > 16.0 || offset_lsb < -16.0;
    endfunction

    // Pixel -1 is the single search's channel, 0 to 3 the island's.
    function automatic bit fires_at(input int pixel, input int code, input real charge);
        case (pixel)
            -1: return searched.held_at(code) || charge > searched.threshold_at(code);
            0: return island.pixel0.held_at(code) || charge > island.pixel0.threshold_at(code);
            1: return island.pixel1.held_at(code) || charge > island.pixel1.threshold_at(code);
            2: return island.pixel2.held_at(code) || charge > island.pixel2.threshold_at(code);
            default: return island.pixel3.held_at(code) || charge > island.pixel3.threshold_at(code);
        endcase
    endfunction

    // ONE CHANNEL'S SEARCH through INJ and VCAL_LO
    logic       start = 1'b0;
    logic       search_hit;
    logic       inject;
    logic       check;
    logic       search_sign;
    logic [3:0] search_mag;
    logic       done;
    logic       out_of_range;
    real        search_vcal_low;

    always @(check or pol or lsb) search_vcal_low = search_low(check);

    egrix_trim_search #(
        .INJECTIONS (INJECTIONS),
        .SPACING    (SPACING),
        .PULSE_WIDTH(PULSE_WIDTH),
        .SETTLE     (SETTLE),
        .WINDOW     (WINDOW)
    ) search (.clk, .rst_n, .start, .hit(search_hit), .inject, .check, .trim_sign(search_sign),
              .trim_mag(search_mag), .done, .out_of_range);

    egrix_channel #(.CORNER(CORNER)) searched (
        .IN(quiet), .HIT(search_hit), .INJ(inject), .INJ_EN(1'b1), .VCAL_HI(vcal_high),
        .VCAL_LO(search_vcal_low), .TRIM0(search_mag[0]), .TRIM1(search_mag[1]),
        .TRIM2(search_mag[2]), .TRIM3(search_mag[3]), .TRIM_SIGN(search_sign), .POL(pol),
        .VTH(analog), .VREF_KRUM(analog), .IB_PRE(analog), .IB_KRUM(analog), .IB_DISC(analog),
        .IB_TRIM(analog), .VDD(analog), .VSS(analog));

    task automatic run_search(input real offset_lsb);
        int expected_code;
        bit expected_flag;
        int code;

        searched.offset_e = offset_lsb * lsb;
        expected_result(-1, expected_code, expected_flag);

        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        fork
            wait (done === 1'b1);
            #(TIMEOUT * PERIOD_NS);
        join_any
        disable fork;
        @(negedge clk);

        checks++;
        code = search_sign ? int'(search_mag) : -int'(search_mag);
        $display("%s: search at offset %.2f LSB, code %0d, out_of_range %b, threshold %.1f carriers",
                 mode_text(), offset_lsb, code, out_of_range, searched.threshold_at(code));
        if (done !== 1'b1 || code != expected_code || out_of_range !== expected_flag ||
            out_of_range !== beyond(offset_lsb) || (!expected_flag && !brackets(-1, code)))
            fail($sformatf("search at offset %.2f LSB: done %b, code %0d (expected %0d), out_of_range %b (expected %b)",
                           offset_lsb, done, code, expected_code, out_of_range, expected_flag));
    endtask

    // THE ISLAND'S SEARCH through the shared INJ, each pixel's INJ_EN and the shared VCAL_LO
    logic            island_start = 1'b0;
    logic [3:0]      island_hit;
    logic            island_inject;
    logic            island_check;
    logic [3:0]      island_enable;
    logic [3:0]      island_sign;
    logic [3:0][3:0] island_mag;       // [pixel][bit]
    logic            island_done;
    logic [3:0]      island_range;
    real             island_vcal_low;

    always @(island_check or pol or lsb) island_vcal_low = search_low(island_check);

    egrix_island_search #(
        .INJECTIONS (INJECTIONS),
        .SPACING    (SPACING),
        .PULSE_WIDTH(PULSE_WIDTH),
        .SETTLE     (SETTLE),
        .WINDOW     (WINDOW)
    ) island_search (.clk, .rst_n, .start(island_start), .hit(island_hit), .inject(island_inject),
                     .check(island_check), .inj_en(island_enable), .trim_sign(island_sign),
                     .trim_mag(island_mag), .done(island_done), .out_of_range(island_range));

    egrix_island #(.CORNER(CORNER)) island (
        .IN0(quiet), .IN1(quiet), .IN2(quiet), .IN3(quiet),
        .HIT0(island_hit[0]), .HIT1(island_hit[1]), .HIT2(island_hit[2]), .HIT3(island_hit[3]),
        .INJ(island_inject), .INJ_EN0(island_enable[0]), .INJ_EN1(island_enable[1]),
        .INJ_EN2(island_enable[2]), .INJ_EN3(island_enable[3]), .VCAL_HI(vcal_high),
        .VCAL_LO(island_vcal_low),
        .TRIM0_0(island_mag[0][0]), .TRIM1_0(island_mag[0][1]), .TRIM2_0(island_mag[0][2]),
        .TRIM3_0(island_mag[0][3]), .TRIM_SIGN_0(island_sign[0]),
        .TRIM0_1(island_mag[1][0]), .TRIM1_1(island_mag[1][1]), .TRIM2_1(island_mag[1][2]),
        .TRIM3_1(island_mag[1][3]), .TRIM_SIGN_1(island_sign[1]),
        .TRIM0_2(island_mag[2][0]), .TRIM1_2(island_mag[2][1]), .TRIM2_2(island_mag[2][2]),
        .TRIM3_2(island_mag[2][3]), .TRIM_SIGN_2(island_sign[2]),
        .TRIM0_3(island_mag[3][0]), .TRIM1_3(island_mag[3][1]), .TRIM2_3(island_mag[3][2]),
        .TRIM3_3(island_mag[3][3]), .TRIM_SIGN_3(island_sign[3]),
        .POL(pol), .VTH(analog), .VREF_KRUM(analog), .IB_PRE(analog), .IB_KRUM(analog),
        .IB_DISC(analog), .IB_TRIM(analog), .VDD(analog), .VSS(analog));

    task automatic run_island(input real offset0, input real offset1, input real offset2,
                              input real offset3);
        real   offsets_lsb [4];
        int    expected_code [4];
        bit    expected_flag [4];
        int    errors;
        string summary;

        offsets_lsb[0] = offset0;
        offsets_lsb[1] = offset1;
        offsets_lsb[2] = offset2;
        offsets_lsb[3] = offset3;
        island.pixel0.offset_e = offsets_lsb[0] * lsb;
        island.pixel1.offset_e = offsets_lsb[1] * lsb;
        island.pixel2.offset_e = offsets_lsb[2] * lsb;
        island.pixel3.offset_e = offsets_lsb[3] * lsb;
        // Icarus 13 crashes on an output argument into an element of an automatic array, so the
        // results pass through scalars.
        for (int p = 0; p < 4; p++) begin
            int code;
            bit flagged;
            expected_result(p, code, flagged);
            expected_code[p] = code;
            expected_flag[p] = flagged;
        end

        @(negedge clk) island_start = 1'b1;
        repeat (4) @(negedge clk);
        island_start = 1'b0;
        fork
            wait (island_done === 1'b1);
            #(ISLAND_TIMEOUT * PERIOD_NS);
        join_any
        disable fork;
        @(negedge clk);

        checks++;
        errors  = island_done === 1'b1 ? 0 : 1;
        summary = "";
        for (int p = 0; p < 4; p++) begin
            int code;
            code = island_sign[p] ? int'(island_mag[p]) : -int'(island_mag[p]);
            if (code != expected_code[p] || island_range[p] !== expected_flag[p] ||
                island_range[p] !== beyond(offsets_lsb[p]) || (!expected_flag[p] && !brackets(p, code)))
                errors++;
            summary = {summary, $sformatf(" [%0d: offset %.2f LSB, code %0d/%0d, range %b/%b]", p,
                                          offsets_lsb[p], code, expected_code[p], island_range[p],
                                          expected_flag[p])};
        end
        $display("%s: island,%s", mode_text(), summary);
        if (errors != 0) fail($sformatf("island, done %b, code/expected:%s", island_done, summary));
    endtask

    // SEARCH CASES in both modes, offsets of both signs in and beyond the DAC's range
    task automatic search_cases();
        running = 1'b1;
        power_up();
        run_search(-17.2);
        run_search(-14.6);
        run_search(-11.1);
        run_search(-5.8);
        run_search(-2.6);
        run_search(-0.45);
        run_search(0.0);
        run_search(0.3);
        run_search(2.7);
        run_search(6.4);
        run_search(12.3);
        run_search(15.2);
        run_search(17.3);
        run_island(3.3, -7.9, 16.8, -0.4);
        run_island(-17.0, 9.2, -2.2, -13.9);
        running = 1'b0;
    endtask

    initial begin
        for (int holes = 0; holes < 2; holes++) begin
            pol = holes[0];
            lsb = lsb_e();
            #1;
            model_checks();
            search_cases();
        end
        finished = 1'b1;
        $display("%s: %0d checks, %0d failures", CORNER, checks, failures);
    end

endmodule

module egrix_behavioural_tb;

    egrix_behavioural_harness #(.CORNER("tt"))      tt ();
    egrix_behavioural_harness #(.CORNER("ss_cold")) ss_cold ();
    egrix_behavioural_harness #(.CORNER("ss_hot"))  ss_hot ();
    egrix_behavioural_harness #(.CORNER("ff_cold")) ff_cold ();
    egrix_behavioural_harness #(.CORNER("ff_hot"))  ff_hot ();

    initial begin
        if (egrix_parameters::CORNERS != 5) begin
            $display("FAIL the parameter file holds %0d corners, not 5", egrix_parameters::CORNERS);
            $display("failures = 1");
            $finish(0);
        end
        wait (tt.finished && ss_cold.finished && ss_hot.finished && ff_cold.finished &&
              ff_hot.finished);
        $display("%0d checks", tt.checks + ss_cold.checks + ss_hot.checks + ff_cold.checks +
                 ff_hot.checks);
        $display("failures = %0d", tt.failures + ss_cold.failures + ss_hot.failures +
                 ff_cold.failures + ff_hot.failures);
        $finish(0);
    end

endmodule
