// Behavioural view of one Egrix channel from its model, for simulation only.
`include "egrix_parameters.svh"
`timescale 1ns / 1ps

module egrix_channel #(
    parameter        CORNER      = "tt",  // tt, ss_cold, ss_hot, ff_cold or ff_hot
    parameter real   THRESHOLD_E = egrix_parameters::TARGET_E  // threshold at code 0 in the mode's carriers
) (
    input  real  IN,         // electrons that have entered IN (holes negative), a hit at each step
    output logic HIT,
    input  logic INJ,
    input  logic INJ_EN,
    input  real  VCAL_HI,    // volts
    input  real  VCAL_LO,    // volts
    input  logic TRIM0,
    input  logic TRIM1,
    input  logic TRIM2,
    input  logic TRIM3,
    input  logic TRIM_SIGN,
    input  logic POL,        // high to collect holes
    input  wire  VTH,        // not modelled: the threshold at code 0 is THRESHOLD_E
    input  wire  VREF_KRUM,  // not modelled: the model bench's reference
    input  wire  IB_PRE,     // not modelled: the model bench's bias
    input  wire  IB_KRUM,    // not modelled: the model bench's bias
    input  wire  IB_DISC,    // not modelled: the model bench's bias
    input  wire  IB_TRIM,    // not modelled: the DAC steps are those at 11 nA
    input  wire  VDD,        // not modelled
    input  wire  VSS         // not modelled
);

    import egrix_parameters::*;

    real offset_e = 0.0;     // the pixel's own threshold offset, in the mode's carriers

    initial
        if (corner_index(CORNER) < 0) $fatal(1, "egrix_channel: no parameters for corner %s", CORNER);

    function automatic int mode_of();
        return 2 * corner_index(CORNER) + (POL === 1'b1 ? 1 : 0);
    endfunction

    // THRESHOLD
    function automatic int trim_code();
        logic [3:0] magnitude;
        magnitude = {TRIM3, TRIM2, TRIM1, TRIM0};
        return TRIM_SIGN ? int'(magnitude) : -int'(magnitude);
    endfunction

    function automatic real dac_shift_e(input int mode, input int code);
        int  magnitude;
        real shift;
        magnitude = code < 0 ? -code : code;
        shift     = 0.0;
        for (int b = 0; b < 4; b++)
            if (magnitude[b]) shift += code < 0 ? -dac_weight_e(mode, 0, b) : dac_weight_e(mode, 1, b);
        return shift;
    endfunction

    function automatic real threshold_at(input int code);
        return THRESHOLD_E + offset_e + dac_shift_e(mode_of(), code);
    endfunction

    function automatic real trip_level_v(input int mode, input real threshold_e);
        return peak_offset_v(mode) + peak_gain_v_per_e(mode) * threshold_e - fire_overdrive_v(mode);
    endfunction

    // A trip level at or past the baseline holds HIT high.
    function automatic bit held_at(input int code);
        return !(trip_level_v(mode_of(), threshold_at(code)) > 0.0);
    endfunction

    // TIME OVER THRESHOLD
    function automatic real from_table(input int mode, input int table_id, input real x);
        int  last;
        real u;
        real low;
        real high;
        last = table_points(mode, table_id) - 1;
        u    = $ln(x);
        if (u <= $ln(table_x(mode, table_id, 0))) return table_y(mode, table_id, 0);
        if (u >= $ln(table_x(mode, table_id, last))) return table_y(mode, table_id, last);
        for (int i = 1; i <= last; i++) begin
            low  = $ln(table_x(mode, table_id, i - 1));
            high = $ln(table_x(mode, table_id, i));
            if (u < high)
                return table_y(mode, table_id, i - 1) + (u - low) / (high - low) *
                       (table_y(mode, table_id, i) - table_y(mode, table_id, i - 1));
        end
        return table_y(mode, table_id, last);
    endfunction

    function automatic real over_level_s(input int mode, input real charge_e, input real level_v);
        real above;
        above = charge_e - lag_charge_e(mode) -
                level_v * (return_e_per_s(mode) / discharge_slope_v_per_s(mode));
        return (above > 0.0 ? above : 0.0) / return_e_per_s(mode);
    endfunction

    function automatic real tot_s(input int mode, input real charge_e, input real threshold_e);
        real level;
        real overdrive;
        real width;
        level     = trip_level_v(mode, threshold_e);
        overdrive = from_table(mode, PULSE_PEAK_V, charge_e) - level;
        if (!(overdrive > 0.0)) return 0.0;
        width = over_level_s(mode, charge_e, level) +
                from_table(mode, FALL_DELAY_S, from_table(mode, PULSE_SLOPE_V_PER_S, charge_e)) -
                from_table(mode, RISE_DELAY_S, overdrive);
        return width > 0.0 ? width : 0.0;
    endfunction

    // HIT
    // HIT rises the discriminator's delay at the pulse's overdrive after the charge arrives,
    // because the model starts the delay where OUT crosses the trip level and has no term for
    // OUT's own rise. Pulses that overlap merge.
    logic unknown;
    logic held;
    int   pulses = 0;

    always_comb unknown = $isunknown(POL) || $isunknown(TRIM_SIGN) || $isunknown(TRIM3) ||
                          $isunknown(TRIM2) || $isunknown(TRIM1) || $isunknown(TRIM0);

    always_comb held = !unknown && held_at(trim_code());

    assign HIT = unknown ? 1'bx : (held || pulses > 0);

    task automatic deposit(input real electrons);
        int  mode;
        real carriers;
        real threshold;
        real overdrive;
        real delay_ns;
        real width_ns;
        if (unknown || held) return;
        mode      = mode_of();
        carriers  = POL ? -electrons : electrons;
        threshold = threshold_at(trim_code());
        if (!(carriers > threshold && carriers > 0.0)) return;
        overdrive = from_table(mode, PULSE_PEAK_V, carriers) - trip_level_v(mode, threshold);
        width_ns  = 1.0e9 * tot_s(mode, carriers, threshold);
        if (!(width_ns > 0.0)) return;
        delay_ns = 1.0e9 * from_table(mode, RISE_DELAY_S, overdrive);
        fork
            begin
                #(delay_ns) pulses++;
                #(width_ns) pulses--;
            end
        join_none
    endtask

    // SENSOR
    // As with CAL below, a charge already on IN in the first picosecond is no hit.
    real collected = 0.0;

    initial #0.001 collected = IN;

    always @(IN) begin
        if ($realtime > 0.0) deposit(IN - collected);
        collected = IN;
    end

    // INJECTION
    // CAL follows VCAL_LO while INJ and INJ_EN are both high and VCAL_HI otherwise, as the
    // switch's select does, and each step of CAL moves its charge across Cinj at the tester's
    // scale, a fall giving electrons.
    function automatic real cal_level();
        return INJ === 1'b1 && INJ_EN === 1'b1 ? VCAL_LO : VCAL_HI;
    endfunction

    // CAL is only set until the first picosecond, because its moves then are the levels coming
    // up, and a level that arrives without an event at time zero is read there.
    real cal = 0.0;

    initial #0.001 cal = cal_level();

    always @(INJ or INJ_EN or VCAL_HI or VCAL_LO) begin
        if ($realtime > 0.0) deposit((cal - cal_level()) / VOLTS_PER_ELECTRON);
        cal = cal_level();
    end

endmodule
