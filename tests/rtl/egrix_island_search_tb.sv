// Self-checking testbench of the island search against four behavioural pixels.
`timescale 1ns / 1ps

module egrix_island_search_harness #(
    parameter int INJECTIONS = 1
);

    localparam int  SPACING      = 800;
    localparam int  PULSE_WIDTH  = 40;
    localparam int  SETTLE       = 80;
    localparam int  WINDOW       = 32;
    localparam real PERIOD_NS    = 25.0;
    localparam real TARGET_E     = 1000.0;
    localparam real LSB_E        = 82.0;
    localparam int  SLOT         = SETTLE + INJECTIONS * SPACING;
    localparam int  PIXEL_CYCLES = 6 * SLOT + 4;
    localparam int  ISLAND_EDGES = 4 * PIXEL_CYCLES + 3;   // clock edges from start to done
    localparam int  TIMEOUT      = ISLAND_EDGES + 100;

    logic            clk   = 1'b0;
    logic            rst_n = 1'b1;
    logic            start = 1'b0;
    logic            pol   = 1'b0;   // the chip's polarity bit, high to collect holes
    logic [3:0]      hit;
    logic            inject;
    logic            check;
    logic [3:0]      inj_en;
    logic [3:0]      trim_sign;
    logic [3:0][3:0] trim_mag;
    logic            done;
    logic [3:0]      out_of_range;

    int  failures = 0;
    int  cases    = 0;
    real offsets_lsb [4];      // each pixel's pair offset as threshold error
    real out_offsets_lsb [4];  // each pixel's OUT baseline above nominal
    real baselines_e [4];      // threshold at or below which a pixel's hit holds high

    event configure;

    // The clock is stopped once the harness has run its cases, to spare the simulator.
    bit running = 1'b1;

    initial while (running) #(PERIOD_NS / 2) clk = ~clk;

    egrix_island_search #(
        .INJECTIONS (INJECTIONS),
        .SPACING    (SPACING),
        .PULSE_WIDTH(PULSE_WIDTH),
        .SETTLE     (SETTLE),
        .WINDOW     (WINDOW)
    ) dut (.*);

    // PIXELS
    // Each pixel sees inject only through its own INJ_EN, as at its injection switch.
    int  settle_errors;   // an injection less than SETTLE - 1 cycles after its pixel's code moved
    real code_change [4];

    for (genvar p = 0; p < 4; p++) begin : pixels
        logic pixel_inject;

        assign pixel_inject = inject & inj_en[p];

        egrix_pixel_model #(
            .BLOCK   (INJECTIONS),
            .TARGET_E(TARGET_E),
            .LSB_E   (LSB_E)
        ) pixel (
            .inject   (pixel_inject),
            .check    (check),
            .pol      (pol),
            .trim_sign(trim_sign[p]),
            .trim_mag (trim_mag[p]),
            .hit      (hit[p])
        );

        always @(configure) begin
            pixel.offset_e     = offsets_lsb[p] * LSB_E;
            pixel.out_offset_e = out_offsets_lsb[p] * LSB_E;
            pixel.baseline_e   = baselines_e[p];
            pixel.hit_delay_ns = 1.6 * PERIOD_NS;
        end

        always @(trim_sign[p] or trim_mag[p]) code_change[p] = $realtime;

        always @(posedge pixel_inject)
            if ($realtime - code_change[p] < (SETTLE - 1) * PERIOD_NS - 0.01) settle_errors++;
    end

    initial begin
        for (int p = 0; p < 4; p++) begin
            offsets_lsb[p]     = 0.0;
            out_offsets_lsb[p] = 0.0;
            baselines_e[p]     = -1.0e9;
            code_change[p] = 0.0;
        end
    end

    function automatic int code_of(input int p);
        return trim_sign[p] ? int'(trim_mag[p]) : -int'(trim_mag[p]);
    endfunction

    // MONITORS
    int         edges;
    int         rises [4];
    int         check_rises [4];
    int         enable_errors;      // inject high without exactly one INJ_EN, or INJ_EN moving under it
    int         held_errors;        // a pixel's code or flag moved while its INJ_EN was low
    int         zero_code_errors;
    int         spacing_errors;
    int         width_errors;
    real        last_rise = -1.0e9;
    logic [3:0] last_enable = 4'b0000;
    logic [4:0] last_code [4];
    logic [3:0] last_range = 4'b0000;

    always @(posedge clk) edges++;

    always @(posedge inject) begin
        if (inj_en == 4'b0000 || (inj_en & (inj_en - 1'b1)) != 4'b0000) enable_errors++;
        for (int p = 0; p < 4; p++) begin
            if (inj_en[p]) rises[p]++;
            if (inj_en[p] && check) check_rises[p]++;
        end
        if ($realtime - last_rise < SPACING * PERIOD_NS - 0.01) spacing_errors++;
        last_rise = $realtime;
    end

    always @(negedge inject) begin
        real width;
        width = $realtime - last_rise;
        if (width < PULSE_WIDTH * PERIOD_NS - 0.01 || width > PULSE_WIDTH * PERIOD_NS + 0.01)
            width_errors++;
    end

    always @(inj_en) if (inject === 1'b1) enable_errors++;

    // Codes are compared one negative edge to the next, against the INJ_EN of the earlier one.
    // The comparison is skipped at an edge where nothing has moved since the last one.
    bit moved = 1'b1;

    always @(trim_sign or trim_mag or out_of_range or inj_en or rst_n) moved = 1'b1;

    always @(negedge clk) if (moved) begin
        moved = 1'b0;
        if (rst_n) begin
            if ((inj_en & (inj_en - 1'b1)) != 4'b0000) enable_errors++;
            for (int p = 0; p < 4; p++) begin
                if (!last_enable[p] &&
                    ({trim_sign[p], trim_mag[p]} !== last_code[p] || out_of_range[p] !== last_range[p]))
                    held_errors++;
                if (!trim_sign[p] && trim_mag[p] == 4'd0) zero_code_errors++;
            end
        end
        for (int p = 0; p < 4; p++) last_code[p] = {trim_sign[p], trim_mag[p]};
        last_range  = out_of_range;
        last_enable = inj_en;
    end

    // REFERENCE
    function automatic bit fires(input int k, input bit lowered, input int p);
        real charge;
        real threshold;
        charge    = TARGET_E + (lowered ? -0.5 : 0.5) * LSB_E;
        threshold = pixels[0].pixel.threshold_at(k - 16, untrimmed_e(p));
        return charge > threshold || threshold <= baselines_e[p];
    endfunction

    function automatic real untrimmed_e(input int p);
        return pixels[0].pixel.untrimmed(pol, offsets_lsb[p] * LSB_E, out_offsets_lsb[p] * LSB_E);
    endfunction

    // PIXEL SETTINGS
    task automatic set_pixel(input int p, input real offset_lsb);
        offsets_lsb[p]     = offset_lsb;
        out_offsets_lsb[p] = 0.0;
        baselines_e[p]     = -1.0e9;
    endtask

    // A pixel of both offsets, whose hit holds high wherever its threshold is at or below 0 e-.
    task automatic set_offsets(input int p, input real pair_e, input real out_e);
        offsets_lsb[p]     = pair_e / LSB_E;
        out_offsets_lsb[p] = out_e / LSB_E;
        baselines_e[p]     = 0.0;
    endtask

    // The baseline is placed half an LSB above the threshold at held_code, so hit holds high
    // at that code and every code below it.
    task automatic set_held_pixel(input int p, input real offset_lsb, input int held_code);
        offsets_lsb[p]     = offset_lsb;
        out_offsets_lsb[p] = 0.0;
        baselines_e[p]     = TARGET_E + (offset_lsb + held_code + 0.5) * LSB_E;
    endtask

    // ONE ISLAND
    task automatic run_island(input string name);
        int         expected_code [4];
        bit         expected_range [4];
        int         expected_rises [4];
        int         expected_checks [4];
        logic [4:0] before_code [4];
        logic [3:0] before_range;
        logic [3:0] enable;
        int         turn;
        int         turn_errors;
        int         first_edge;
        int         island_edges;
        int         cycles;
        int         errors;
        string      summary;

        // expected answers
        for (int p = 0; p < 4; p++) begin
            int best;
            best = 0;
            for (int k = 1; k <= 31; k++)
                if (fires(k, 1'b0, p)) best = k;
            expected_code[p]   = (best == 0 ? 1 : best) - 16;
            expected_range[p]  = best == 0 || (best == 31 && fires(31, 1'b1, p));
            expected_checks[p] = best == 31 ? INJECTIONS : 0;
            expected_rises[p]  = 5 * INJECTIONS + expected_checks[p];
            before_code[p]     = {trim_sign[p], trim_mag[p]};
        end
        before_range = out_of_range;

        // pixels and monitors
        -> configure;
        for (int p = 0; p < 4; p++) begin
            rises[p]       = 0;
            check_rises[p] = 0;
        end
        enable_errors    = 0;
        held_errors      = 0;
        zero_code_errors = 0;
        spacing_errors   = 0;
        width_errors     = 0;
        settle_errors    = 0;
        last_rise        = -1.0e9;
        errors           = 0;
        turn_errors      = 0;
        turn             = 0;

        // search
        @(negedge clk) start = 1'b1;
        first_edge = edges;
        repeat (4) @(negedge clk);
        start = 1'b0;
        if (done !== 1'b0) errors++;

        // At each turn, the pixels before it hold their new codes and the rest their old ones.
        enable = 4'b0000;
        cycles = 0;
        while (done !== 1'b1 && cycles < TIMEOUT) begin
            if (inj_en !== enable && inj_en !== 4'b0000) begin
                if (inj_en !== 4'b0001 << turn) turn_errors++;
                for (int p = 0; p < 4; p++) begin
                    if (p < turn && (code_of(p) != expected_code[p] ||
                                     out_of_range[p] !== expected_range[p]))
                        turn_errors++;
                    if (p >= turn && ({trim_sign[p], trim_mag[p]} !== before_code[p] ||
                                      out_of_range[p] !== before_range[p]))
                        turn_errors++;
                end
                turn++;
            end
            enable = inj_en;
            @(negedge clk);
            cycles++;
        end
        island_edges = edges - first_edge;

        // result
        if (done !== 1'b1 || turn != 4 || turn_errors != 0) errors++;
        if (island_edges != ISLAND_EDGES) errors++;
        if (inject !== 1'b0 || check !== 1'b0 || inj_en !== 4'b0000) errors++;
        if (enable_errors != 0 || held_errors != 0 || zero_code_errors != 0) errors++;
        if (spacing_errors != 0 || width_errors != 0 || settle_errors != 0) errors++;
        summary = "";
        for (int p = 0; p < 4; p++) begin
            // Icarus 13 reports a concatenation as unknown, so each output is tested alone.
            if ($isunknown(trim_sign[p]) || $isunknown(trim_mag[p]) || $isunknown(out_of_range[p]))
                errors++;
            if (code_of(p) != expected_code[p] || trim_sign[p] !== (expected_code[p] >= 0) ||
                out_of_range[p] !== expected_range[p])
                errors++;
            if (rises[p] != expected_rises[p] || check_rises[p] != expected_checks[p]) errors++;
            summary = {summary, $sformatf(" [%0d: code %0d/%0d, range %b/%b, %0d/%0d injections]",
                                          p, code_of(p), expected_code[p], out_of_range[p],
                                          expected_range[p], rises[p], expected_rises[p])};
        end

        // done and codes hold until the next start
        for (int p = 0; p < 4; p++) before_code[p] = {trim_sign[p], trim_mag[p]};
        before_range = out_of_range;
        repeat (200) @(negedge clk);
        if (done !== 1'b1 || out_of_range !== before_range) errors++;
        for (int p = 0; p < 4; p++)
            if ({trim_sign[p], trim_mag[p]} !== before_code[p]) errors++;

        cases++;
        if (errors != 0) begin
            failures++;
            $display("FAIL N=%0d %s: %0d errors, %0d turns (%0d wrong), %0d edges (expected %0d), enable %0d, held %0d, zero code %0d, spacing %0d, width %0d, settle %0d, pixel code/expected:%s",
                     INJECTIONS, name, errors, turn, turn_errors, island_edges, ISLAND_EDGES,
                     enable_errors, held_errors, zero_code_errors, spacing_errors, width_errors,
                     settle_errors,
                     summary);
        end
    endtask

    // Reset is asserted by an edge, because the capture flop only sees its clear on one.
    task automatic power_up();
        @(negedge clk) rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
    endtask

    // Every output at its reset value, each tested alone.
    function automatic bit at_reset();
        bit clean;
        clean = inject === 1'b0 && check === 1'b0 && inj_en === 4'b0000 && done === 1'b0 &&
                out_of_range === 4'b0000 && trim_sign === 4'b1111;
        for (int p = 0; p < 4; p++)
            if (trim_mag[p] !== 4'd0) clean = 1'b0;
        return clean;
    endfunction

endmodule

// Two islands on one clock and one start, whose pixels see the same lowered charge.
module egrix_island_pair_harness #(
    parameter int INJECTIONS = 1
);

    localparam int  SPACING      = 800;
    localparam int  PULSE_WIDTH  = 40;
    localparam int  SETTLE       = 80;
    localparam int  WINDOW       = 32;
    localparam real PERIOD_NS    = 25.0;
    localparam real TARGET_E     = 1000.0;
    localparam real LSB_E        = 82.0;
    localparam int  SLOT         = SETTLE + INJECTIONS * SPACING;
    localparam int  PIXEL_CYCLES = 6 * SLOT + 4;
    localparam int  TIMEOUT      = 4 * PIXEL_CYCLES + 100;

    logic            clk   = 1'b0;
    logic            rst_n = 1'b1;
    logic            start = 1'b0;
    logic [3:0]      hit [2];
    logic [1:0]      inject;
    logic [1:0]      check;
    logic [3:0]      inj_en [2];
    logic [3:0]      trim_sign [2];
    logic [3:0][3:0] trim_mag [2];       // [island][pixel][bit]
    logic [1:0]      done;
    logic [3:0]      out_of_range [2];
    logic            lowered;            // VCAL_LO one LSB up, for the whole chip

    int  failures = 0;
    int  cases    = 0;
    real offsets_lsb [2][4];

    event configure;

    bit running = 1'b1;

    initial while (running) #(PERIOD_NS / 2) clk = ~clk;

    // The tester lowers the charge from the first island's check alone.
    assign lowered = check[0];

    // ISLANDS AND PIXELS
    int rises [2][4];
    int check_rises [2][4];

    for (genvar i = 0; i < 2; i++) begin : islands
        egrix_island_search #(
            .INJECTIONS (INJECTIONS),
            .SPACING    (SPACING),
            .PULSE_WIDTH(PULSE_WIDTH),
            .SETTLE     (SETTLE),
            .WINDOW     (WINDOW)
        ) island (
            .clk,
            .rst_n,
            .start,
            .hit         (hit[i]),
            .inject      (inject[i]),
            .check       (check[i]),
            .inj_en      (inj_en[i]),
            .trim_sign   (trim_sign[i]),
            .trim_mag    (trim_mag[i]),
            .done        (done[i]),
            .out_of_range(out_of_range[i])
        );

        for (genvar p = 0; p < 4; p++) begin : pixels
            logic pixel_inject;

            assign pixel_inject = inject[i] & inj_en[i][p];

            egrix_pixel_model #(
                .BLOCK   (INJECTIONS),
                .TARGET_E(TARGET_E),
                .LSB_E   (LSB_E)
            ) pixel (
                .inject   (pixel_inject),
                .check    (lowered),
                .pol      (1'b0),
                .trim_sign(trim_sign[i][p]),
                .trim_mag (trim_mag[i][p]),
                .hit      (hit[i][p])
            );

            always @(configure) begin
                pixel.offset_e     = offsets_lsb[i][p] * LSB_E;
                pixel.hit_delay_ns = 1.6 * PERIOD_NS;
            end

            always @(posedge pixel_inject) begin
                rises[i][p]++;
                if (lowered) check_rises[i][p]++;
            end
        end
    end

    function automatic int code_of(input int i, input int p);
        return trim_sign[i][p] ? int'(trim_mag[i][p]) : -int'(trim_mag[i][p]);
    endfunction

    // STEP MONITOR
    // Check, INJ_EN and done must agree at every edge, and so must inject outside the sixth
    // slot. Inside it, an island at +15 must inject on the same grid as in the other slots.
    int  step_errors;
    int  grid_errors;
    real check_rise = -1.0e9;

    always @(negedge clk) begin
        if (check[0] !== check[1] || inj_en[0] !== inj_en[1] || done[0] !== done[1] ||
            (!check[0] && inject[0] !== inject[1]))
            step_errors++;
    end

    always @(posedge lowered) check_rise = $realtime;

    for (genvar i = 0; i < 2; i++) begin : grid
        always @(posedge inject[i]) begin
            if (lowered) begin
                int offset;
                offset = $rtoi(($realtime - check_rise) / PERIOD_NS + 0.5) - SETTLE;
                if (offset < 0 || offset % SPACING != 0 || offset >= INJECTIONS * SPACING)
                    grid_errors++;
            end
        end
    end

    // REFERENCE
    function automatic bit fires(input int k, input bit low, input int i, input int p);
        real charge;
        real threshold;
        charge    = TARGET_E + (low ? -0.5 : 0.5) * LSB_E;
        threshold = islands[0].pixels[0].pixel.threshold_at(k - 16, offsets_lsb[i][p] * LSB_E);
        return charge > threshold;
    endfunction

    // ONE PAIR
    task automatic run_pair(input string name);
        int    expected_code [2][4];
        bit    expected_range [2][4];
        int    errors;
        string summary;

        for (int i = 0; i < 2; i++) begin
            for (int p = 0; p < 4; p++) begin
                int best;
                best = 0;
                for (int k = 1; k <= 31; k++)
                    if (fires(k, 1'b0, i, p)) best = k;
                expected_code[i][p]  = (best == 0 ? 1 : best) - 16;
                expected_range[i][p] = best == 0 || (best == 31 && fires(31, 1'b1, i, p));
                rises[i][p]       = 0;
                check_rises[i][p] = 0;
            end
        end
        -> configure;
        step_errors = 0;
        grid_errors = 0;
        errors      = 0;

        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        fork
            wait (done === 2'b11);
            #(TIMEOUT * PERIOD_NS);
        join_any
        disable fork;
        @(negedge clk);

        if (done !== 2'b11 || step_errors != 0 || grid_errors != 0) errors++;
        summary = "";
        for (int i = 0; i < 2; i++) begin
            for (int p = 0; p < 4; p++) begin
                int checks;
                checks = code_of(i, p) == 15 ? INJECTIONS : 0;
                if (code_of(i, p) != expected_code[i][p] || out_of_range[i][p] !== expected_range[i][p] ||
                    rises[i][p] != 5 * INJECTIONS + checks || check_rises[i][p] != checks)
                    errors++;
                summary = {summary, $sformatf(" [%0d.%0d: code %0d/%0d, range %b/%b, %0d injections]",
                                              i, p, code_of(i, p), expected_code[i][p],
                                              out_of_range[i][p], expected_range[i][p], rises[i][p])};
            end
        end

        cases++;
        $display("N=%0d pair, %s:%s", INJECTIONS, name, summary);
        if (errors != 0) begin
            failures++;
            $display("FAIL N=%0d pair, %s: %0d errors, %0d steps apart, %0d injections off the grid",
                     INJECTIONS, name, errors, step_errors, grid_errors);
        end
    endtask

    // Reset is asserted by an edge, because the capture flop only sees its clear on one.
    task automatic power_up();
        @(negedge clk) rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
    endtask

endmodule

module egrix_island_search_tb;

    egrix_island_search_harness #(.INJECTIONS(1)) single ();
    egrix_island_search_harness #(.INJECTIONS(4)) repeated ();
    egrix_island_pair_harness   #(.INJECTIONS(1)) pair ();

    // SINGLE INJECTION
    task automatic single_cases();
        single.power_up();
        if (!single.at_reset()) begin
            single.failures++;
            $display("FAIL N=1 power-up: an output is not at its reset value");
        end

        // one pixel out of range beside three in range
        single.set_pixel(0, 2.3);
        single.set_pixel(1, 16.5);
        single.set_pixel(2, -6.2);
        single.set_pixel(3, 0.0);
        single.run_island("pixel 1 beyond bottom");

        single.set_pixel(0, 0.0);
        single.set_pixel(1, -3.7);
        single.set_pixel(2, 4.1);
        single.set_pixel(3, -16.5);
        single.run_island("pixel 3 beyond top");

        single.set_pixel(0, -15.0);
        single.set_pixel(1, 1.2);
        single.set_pixel(2, 15.6);
        single.set_pixel(3, -2.8);
        single.run_island("pixel 0 needs +15, pixel 2 just beyond bottom");

        single.set_pixel(0, -15.6);
        single.set_pixel(1, 3.3);
        single.set_pixel(2, -3.3);
        single.set_pixel(3, 11.1);
        single.run_island("pixel 0 just beyond top");

        // hit held high
        single.set_pixel(0, 1.0);
        single.set_pixel(1, -1.0);
        single.set_held_pixel(2, 5.0, 15);
        single.set_pixel(3, 2.0);
        single.run_island("pixel 2 held at every code");

        single.set_held_pixel(0, 5.0, 15);
        single.set_pixel(1, 2.3);
        single.set_pixel(2, -4.4);
        single.set_held_pixel(3, 2.3, -3);
        single.run_island("pixel 0 held at every code, pixel 3 held from -3");

        single.set_held_pixel(0, 15.0, -15);
        single.set_held_pixel(1, -6.2, -1);
        single.set_held_pixel(2, 0.7, -1);
        single.set_held_pixel(3, 2.3, -8);
        single.run_island("every pixel held below its own code");

        // hole mode: the pair's offset keeps its sign and OUT's baseline offset enters reversed
        single.pol = 1'b1;
        single.set_offsets(0, 300.0, 500.0);
        single.set_offsets(1, -250.0, -950.0);
        single.set_offsets(2, 800.0, 600.0);
        single.set_offsets(3, 200.0, -700.0);
        single.run_island("holes, pixel 1 at +15 idling high, pixel 2 beyond bottom");

        single.set_offsets(0, -600.0, -900.0);
        single.set_offsets(1, -300.0, 500.0);
        single.set_offsets(2, 600.0, 630.0);
        single.set_offsets(3, 0.0, 0.0);
        single.run_island("holes, pixel 0 beyond top, pixel 2 at -15");
        single.pol = 1'b0;

        // sweep of offsets over the four pixels
        for (int island = 0; island < 6; island++) begin
            for (int p = 0; p < 4; p++)
                single.set_pixel(p, -17.05 + 1.45 * (4 * island + p));
            single.run_island($sformatf("sweep %0d", island));
        end

        // reset in the middle of the third pixel's search
        single.set_pixel(0, 3.3);
        single.set_pixel(1, -7.9);
        single.set_pixel(2, 16.5);
        single.set_pixel(3, -0.4);
        fork
            single.run_island("interrupted");
            begin
                repeat (2 * single.PIXEL_CYCLES + single.PIXEL_CYCLES / 2) @(negedge single.clk);
                single.power_up();
            end
        join_any
        disable fork;
        if (!single.at_reset()) begin
            single.failures++;
            $display("FAIL N=1 reset during pixel 2: an output is not at its reset value");
        end
        single.run_island("after reset");
        single.running = 1'b0;
    endtask

    // REPEATED INJECTIONS
    task automatic repeated_cases();
        repeated.power_up();

        repeated.set_pixel(0, 16.5);
        repeated.set_pixel(1, 2.3);
        repeated.set_pixel(2, -6.2);
        repeated.set_pixel(3, -15.0);
        repeated.run_island("pixel 0 beyond bottom");

        repeated.set_pixel(0, 4.4);
        repeated.set_held_pixel(1, 5.0, 15);
        repeated.set_pixel(2, -16.5);
        repeated.set_held_pixel(3, 2.3, -3);
        repeated.run_island("pixel 1 held at every code, pixel 2 beyond top");
        repeated.running = 1'b0;
    endtask

    // SHARED CHARGE
    // The charge is lowered from the first island's check, so the end checks of the second
    // island are right only if the first lowers it in the sixth slot of every turn.
    task automatic pair_cases();
        pair.power_up();

        pair.offsets_lsb = '{'{2.3, -3.7, 4.1, 0.0}, '{-16.5, -15.0, 16.5, -6.2}};
        pair.run_pair("the second island beyond top and at +15");

        pair.offsets_lsb = '{'{-15.6, 1.2, -15.0, 16.5}, '{3.3, -3.3, 0.0, 11.1}};
        pair.run_pair("the first island beyond top and at +15");

        pair.offsets_lsb = '{'{-15.0, 7.7, -16.5, -2.8}, '{-16.5, -15.0, 5.5, -15.6}};
        pair.run_pair("both islands at +15 in some turns");
        pair.running = 1'b0;
    endtask

    initial begin
        fork
            single_cases();
            repeated_cases();
            pair_cases();
        join
        $display("%0d islands checked", single.cases + repeated.cases + 2 * pair.cases);
        $display("failures = %0d", single.failures + repeated.failures + pair.failures);
        $finish(0);
    end

endmodule
