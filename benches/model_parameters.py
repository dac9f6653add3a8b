import dataclasses
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure, model, population, scurve
from egrix.bench import (IB_TRIM_CEILING, NOISE_SWEEP, ROOT, STEP_TIME, THRESHOLD_HALF, Channel,
                         code_shifts, emit, environment, noise_densities, trim_levels)
from egrix.discriminator import (PULSE_CHARGES, Discriminator, dac_weights, decision,
                                 discriminator_deck, edge_tables, least_overdrive, replayed_pulses,
                                 return_tables)
from egrix.mismatch import offset_budget, offset_shifts, step_budget
from egrix.netlist import (Mismatch, Shift, bit0_unit, dac_units, devices, gates, instances,
                           mos_path, netlist_kind)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_mc  # noqa: E402

THRESHOLD = 1000.0
CHARGE = 6000.0
GATE_SHIFT = 1e-3    # the DAC unit's shift; every other device is shifted by its own sigma
LEAKAGE = model.LEAKAGE_A
POPULATION_PIXELS = 10000


# PREAMPLIFIER, LEAKAGE, NOISE AND TRANSISTOR ToT IN THE CHANNEL

def baseline(channel):
    spice = channel.spice
    spice.command("destroy all")
    spice.command("save xdut.out")
    spice.command("op")
    value = float(spice.vector("xdut.out")[0])
    spice.command("save " + " ".join(channel.save))
    return value


def leakage_v_per_a(channel, rest):
    """Move of the baseline toward VTH per ampere of leakage, out of IN for electrons and into
    IN for holes."""
    channel.set(ileak=channel.sign * LEAKAGE)
    moved = channel.sign * (baseline(channel) - rest) / LEAKAGE
    channel.set(ileak=0.0)
    return moved


def band_gain(channel, frequency):
    """OUT per volt of the charge step at one frequency, at the present operating point."""
    spice = channel.spice
    spice.command("destroy all")
    spice.command("save xdut.out")
    spice.command(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
    value = float(np.abs(spice.vector("xdut.out"))[0])
    spice.command("save " + " ".join(channel.save))
    return value


def preamplifier_pulses(channel):
    """OUT's excursion from its rest toward the signal's side, so that a hole pulse is positive too."""
    pulses = {}
    for charge in PULSE_CHARGES:
        wave = channel.hit_at(charge, stop=STEP_TIME + 1.5e-6)
        before = wave["time"] < STEP_TIME
        rest = float(np.mean(wave["xdut.out"][before]))
        pulses[charge] = (wave["time"] - STEP_TIME, channel.sign * (wave["xdut.out"] - rest),
                          wave["electrons"])
    return pulses


def peak_line(pulses):
    """Peak gain and offset of the line through the two threshold charges, and its low end."""
    peaks = {charge: (float(np.max(excursion)), electrons)
             for charge, (_, excursion, electrons) in pulses.items()}
    (low_peak, low_charge), (high_peak, high_charge) = peaks[1000.0], peaks[1500.0]
    peak_gain = (high_peak - low_peak) / (high_charge - low_charge)
    return peak_gain, low_peak - peak_gain * low_charge, low_peak, low_charge


def transistor_tot(channel):
    channel.tune_threshold(THRESHOLD)
    threshold = channel.threshold(near=(THRESHOLD - THRESHOLD_HALF, THRESHOLD + THRESHOLD_HALF))
    wave = channel.hit_at(CHARGE, stop=STEP_TIME + 1.5e-6)
    after = wave["time"] > STEP_TIME / 2
    tot = measure.pulse_width(wave["time"][after], wave["hit"][after], channel.vdd / 2)
    return threshold, wave["electrons"], tot


def stage(name, began):
    # stdout first, so that a figure line is never cut by the progress line in a shared log
    sys.stdout.flush()
    print(f"{name}: {time.process_time() - began:.1f} s of CPU so far", file=sys.stderr, flush=True)


def figure(name, unit, holes):
    return f"{name}_holes_{unit}" if holes else f"{name}_{unit}"


def emit_tot(parameters, transistor_tot_s, transistor_threshold, charge, rise_table, fall_table):
    """The model's ToT against the transistors' and its parts, under the mode's names."""
    holes = parameters.holes
    model_tot = model.tot_s(charge, THRESHOLD, parameters)
    level = float(model.trip_level_v(THRESHOLD, parameters))
    emit(figure("tot", "ns", holes), model_tot * 1e9)
    emit(figure("transistor_tot", "ns", holes), transistor_tot_s * 1e9)
    emit(figure("tot_error", "pct", holes), abs(model_tot / transistor_tot_s - 1) * 100)
    emit(figure("transistor_threshold", "e", holes), transistor_threshold)
    emit(figure("charge", "e", holes), charge)
    emit(figure("peak_gain", "uv_per_e", holes), parameters.peak_gain_v_per_e * 1e6)
    emit(figure("return", "na", holes), parameters.return_e_per_s * measure.ELECTRON * 1e9)
    emit(figure("discharge_slope", "mv_per_ns", holes), parameters.discharge_slope_v_per_s * 1e-6)
    emit(figure("lag_charge", "e", holes), parameters.lag_charge_e)
    emit(figure("trip_level", "mv", holes), level * 1e3)
    emit(figure("fire_overdrive", "mv", holes), parameters.fire_overdrive_v * 1e3)
    emit(figure("model_over_level", "ns", holes), model.over_level_s(charge, level, parameters) * 1e9)
    emit(figure("model_rise_delay", "ns", holes), model.rise_delay_s(
        model.pulse_peak_v(charge, parameters) - level, parameters) * 1e9)
    emit(figure("model_fall_delay", "ns", holes), model.fall_delay_s(
        model.crossing_slope_v_per_s(charge, parameters), parameters) * 1e9)
    mode = "_holes" if holes else ""
    for (overdrive, rise), (slope, fall) in zip(rise_table, fall_table):
        emit(f"rise_delay{mode}_{overdrive * 1e3:.0f}mv_ns", rise * 1e9)
        emit(f"fall_delay{mode}_{slope * 1e-3:.0f}uv_per_ns_ns", fall * 1e9)


def main():
    began = time.process_time()
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    kit = Mismatch(header)
    print("model: parameters from this corner's block simulations in both modes; "
          "noise figures are estimates from .noise")

    # CHANNEL
    # The bench takes both modes itself, electrons first, whatever the row's POL.
    channel = Channel("model: preamplifier pulse, leakage, noise and time over threshold",
                      params={"pol": 0})
    vdd = channel.vdd
    # block instances by their local names, which the discriminator's fixture shares, and
    # their paths in the channel
    outer = instances(os.path.join(ROOT, "cells", "egrix_channel.spice"))
    paths = instances(os.path.join(ROOT, "cells", "egrix_pixel.spice"))
    in_channel = {block: f"xdut.{outer['egrix_pixel']}.{name}" for block, name in paths.items()}
    paths["egrix_bias"] = outer["egrix_bias"]
    in_channel["egrix_bias"] = f"xdut.{outer['egrix_bias']}"
    channel_blocks = ("egrix_preamp", "egrix_bias", "egrix_inject")
    disc_blocks = ("egrix_disc", "egrix_trimdac", "egrix_bias")
    every = devices(netlist, set(channel_blocks) | set(disc_blocks))

    sigmas = [kit.sigma(kind, width, length) for _, _, kind, width, length in every]
    rest = baseline(channel)
    leakage = leakage_v_per_a(channel, rest)

    # pulse
    pulses = preamplifier_pulses(channel)
    peak_gain, peak_offset, low_peak, low_charge = peak_line(pulses)
    low_time, low_shape, _ = pulses[1000.0]
    band = 1 / (2 * math.pi * float(low_time[np.argmax(low_shape)]))

    stage("pulses", began)

    # preamplifier part of the offset, the baseline under a one-sigma shift of each device's
    # gate; a shift of its own sigma keeps the trip search's 30 uV grain far below the figure.
    # The gain's part of the step is the change of OUT per charge at the pulse's own band,
    # because a transient for every device would cost ten times as much.
    channel.load(step=channel.default_step + " ac 1")
    nominal_band_gain = band_gain(channel, band)
    baseline_shift, gain_change = {}, {}
    for (block, name, kind, width, length), sigma in zip(every, sigmas):
        if block in channel_blocks:
            with Shift(channel.spice, mos_path(f"{in_channel[block]}.", name, kind), sigma):
                baseline_shift[block, name] = baseline(channel) - rest
                gain_change[block, name] = band_gain(channel, band) / nominal_band_gain - 1
    channel.load(step=channel.default_step)
    gain_sigma = model.relative_sigma(list(gain_change.values()), 1.0)

    stage("offset and gain in the channel", began)

    # transistors, which leaves VTH at the 1000 e- threshold
    tot_threshold, tot_charge, tot = transistor_tot(channel)

    stage("transistor ToT", began)

    # noise at OUT and the discriminator's own, input-referred, at that VTH
    noise = noise_densities(channel)
    frequency, density = noise["frequency"], noise["out"]

    stage("noise", began)

    # threshold slope and the DAC's range from the dac bench's own threshold search; the
    # slope converts every trip shift below into electrons
    threshold_slope, search_shift = code_shifts(channel, (-15, 15))
    search_lsb = (search_shift[15] - search_shift[-15]) / 30
    channel.set(**trim_levels(0))
    channel_runs = channel.runs

    stage("threshold slope", began)

    # DISCRIMINATOR
    vth = rest + low_peak
    channel.spice.load(discriminator_deck(folder, "threshold", header, netlist, vth,
                                          replayed_pulses(pulses, 1)))
    disc = Discriminator(channel.spice, vdd)
    trip = disc.trip(vth, 0.05, 1e-4)
    weights = dac_weights(disc, trip, threshold_slope)

    stage("DAC steps", began)

    # DAC unit mismatch
    # (the shifted trip against a nominal one on the same sweep, as below)
    disc.code(0)
    zero = disc.trip(trip, 0.004, 1e-5)
    disc.code(1)
    lsb_center = disc.trip(trip, 0.04, 5e-5)
    lsb_trip = disc.trip(lsb_center, 0.004, 1e-5)
    with Shift(channel.spice, mos_path(f"{paths['egrix_trimdac']}.", bit0_unit(netlist), "nfet_01v8"),
               GATE_SHIFT):
        shifted = disc.trip(lsb_center, 0.004, 1e-5)
    unit_sigma = kit.sigma("nfet_01v8", 1.0, 8.0)
    step_mismatch = abs(shifted - lsb_trip) / abs(lsb_trip - zero) * unit_sigma / GATE_SHIFT
    disc.code(0)

    stage("DAC unit", began)

    # discriminator part of the offset, and of each pixel's step at full scale; the units' own
    # spread is the unit mismatch, so they are left out of the step's. A DC sweep of the
    # comparator depends on where it starts, so every trip is compared with a nominal one
    # taken on the same sweep.
    center = {0: trip}
    disc.code(15)
    center[15] = disc.trip(trip + weights[1].sum() * threshold_slope, 0.01, 5e-5)
    reference = {}
    for code in (15, 0):
        disc.code(code)
        reference[code] = disc.trip(center[code], 0.003, 3e-5)
    # Of the bias block only the NB_DISC and NB_TRIM lines reach this deck; the others feed
    # the preamplifier, which it does not hold.
    units = dac_units(netlist)
    bias_gates = gates(netlist, "egrix_bias")
    reaching = {name for name, gate in bias_gates.items() if gate in ("ib_disc", "ib_trim")}
    if len(reaching) < 4:
        raise SystemExit(f"{len(reaching)} bias devices on IB_DISC and IB_TRIM")
    trip_shift, stage_change = {}, {}
    for (block, name, kind, width, length), sigma in zip(every, sigmas):
        if block == "egrix_bias" and name not in reaching:
            continue
        if block in disc_blocks:
            with Shift(channel.spice, mos_path(f"{paths[block]}.", name, kind), sigma):
                shifted = disc.trip(center[0], 0.003, 3e-5)
                trip_shift[block, name] = shifted - reference[0]
                if block == "egrix_trimdac" and name in units:
                    continue
                disc.code(15)
                full = disc.trip(center[15], 0.003, 3e-5)
                disc.code(0)
                stage_change[block, name] = (full - shifted) / (reference[15] - reference[0]) - 1
    stage_sigma = model.relative_sigma(list(stage_change.values()), 1.0)
    shifts = offset_shifts(every, trip_shift, baseline_shift, sigmas, False)
    offset_sigma = model.offset_sigma_e(shifts, sigmas, threshold_slope)
    offset_budget(every, trip_shift, baseline_shift, sigmas, threshold_slope, offset_sigma)
    step_budget(gain_change, stage_change, math.hypot(gain_sigma, stage_sigma))

    stage("offset in the discriminator", began)

    # transfer to the decision node at the trip point
    channel.spice.command(f"alter vbase dc = {trip:.9g}")
    channel.spice.command("destroy all")
    channel.spice.command("save out xdisc.dec trim_a")
    channel.spice.command(f"ac {NOISE_SWEEP}")
    disc.runs += 1
    ac_frequency = channel.spice.vector("frequency").real
    if ac_frequency.shape != frequency.shape or not np.allclose(ac_frequency, frequency, rtol=1e-9):
        raise SystemExit("the .ac and .noise sweeps are on different grids")
    drive = channel.spice.vector("out")
    transfer = {node: np.abs(channel.spice.vector(node) / drive)
                for node in ("xdisc.dec", "trim_a")}

    # least overdrive that fires on the threshold's own pulse, driven stiffly
    channel.spice.command("alter rout = 1000")
    fire_overdrive = least_overdrive(disc, trip, low_peak)
    level = low_peak - fire_overdrive

    stage("least overdrive", began)

    rise_table, fall_table = edge_tables(disc, trip, level)

    stage("edge delays", began)

    returns = return_tables(pulses, level)

    def bandwidth(response):
        below = np.nonzero(response < response[0] / math.sqrt(2))[0]
        if below.size == 0:
            raise SystemExit("the discriminator's response never fell 3 dB")
        return float(frequency[below[0]])

    enc = model.enc_e(frequency, density, low_peak / low_charge)
    decision_density, pole, noise_sigma, noise_slope, decision_gain = decision(
        frequency, density, noise, fire_overdrive, rise_table, pulses)

    # MODEL
    parameters = model.Parameters(
        corner=corner, holes=False, peak_gain_v_per_e=peak_gain, peak_offset_v=peak_offset,
        fire_overdrive_v=fire_overdrive, **returns,
        rise_overdrive_v=np.array([x for x, _ in rise_table]),
        rise_delay_s=np.array([y for _, y in rise_table]),
        fall_slope_v_per_s=np.array([x for x, _ in fall_table]),
        fall_delay_s=np.array([y for _, y in fall_table]),
        dac_weights_e=weights, step_mismatch=step_mismatch, gain_sigma=gain_sigma,
        stage_sigma=stage_sigma, offset_sigma_e=offset_sigma,
        enc_e=enc, leakage_v_per_a=leakage, noise_sigma_v=noise_sigma,
        crossing_hz=model.crossing_hz(noise_sigma, noise_slope), decision_gain_v_per_e=decision_gain)
    width = model.decision_width_e(parameters)
    disc_runs = disc.runs

    # FIGURES
    emit_tot(parameters, tot, tot_threshold, tot_charge, rise_table, fall_table)
    for side, name in ((0, "minus"), (1, "plus")):
        for bit in range(4):
            emit(f"dac_{name}_bit{bit}_e", weights[side, bit])
    emit("threshold_slope_uv_per_e", threshold_slope * 1e6)
    emit("lsb_e", (weights[0].sum() + weights[1].sum()) / 30)
    emit("search_lsb_e", search_lsb)
    emit("lsb_difference_pct", abs((weights[0].sum() + weights[1].sum()) / 30 / search_lsb - 1) * 100)
    emit("search_range_e", min(-search_shift[-15], search_shift[15]))
    emit("step_mismatch_pct", step_mismatch * 100)
    print("model: offset_sigma_e comes from gate-shift sensitivities and the kit's Vth sigma; "
          "the untrimmed sigma of trim_mc is the transistor comparison")
    emit("offset_sigma_e", offset_sigma)
    emit("leakage_shift_e", abs(model.leakage_shift_e(LEAKAGE, parameters)))
    emit("enc_e", enc)
    emit("disc_bandwidth_mhz", bandwidth(transfer["xdisc.dec"]) * 1e-6)
    emit("first_stage_bandwidth_mhz", bandwidth(transfer["trim_a"]) * 1e-6)
    emit("stage_unity_mhz", model.unity_hz(frequency, noise["vth_to_stage"]) * 1e-6)
    emit("decision_pole_mhz", pole * 1e-6)
    emit("decision_sigma_mv", noise_sigma * 1e3)
    emit("decision_gain_uv_per_e", decision_gain * 1e6)
    emit("crossing_mhz", parameters.crossing_hz * 1e-6)
    emit("decision_width_e", width)
    emit("decision_offset_e", model.decision_offset_e(parameters))
    emit("width_over_enc", width / enc)
    emit("noise_hit_rate_quiet_hz",
         float(model.noise_hit_rate_hz(scurve.QUIET_THRESHOLD_E, parameters)))
    emit("one_hz_threshold_e", model.threshold_at_rate_e(1.0, parameters))
    emit("injections_needed", population.injections_needed(width))
    for name, value in population.search_times_ms().items():
        if name != "islands":
            emit(f"search_{name}_ms", value)

    # HOLES
    # POL changes the pulse and its return, the threshold's slope, the decision's noise, the
    # discriminator with OUT on G2 and M1's share of the tail, so these are taken again in the
    # same session. The discriminator's device parts of the offset, the gain, the first stage
    # and the DAC units are the electron mode's. The channel is loaded afresh, its circuit having
    # given way to the discriminator's.
    channel.load()
    channel.polarity(True)
    # the rule scales steps measured at the electrons' ceiling, so the DAC stays there
    channel.set(ib_trim=IB_TRIM_CEILING)
    channel.calibrate()
    holes_rest = baseline(channel)
    # with M1 at a quarter of the tail, the ratio of LO's load to the tail moves the baseline
    # twice as far as with electrons
    holes_baseline_shift = {}
    for (block, name, kind, _, _), sigma in zip(every, sigmas):
        if block in channel_blocks:
            with Shift(channel.spice, mos_path(f"{in_channel[block]}.", name, kind), sigma):
                holes_baseline_shift[block, name] = baseline(channel) - holes_rest

    stage("hole baseline offset", began)

    holes_leakage = leakage_v_per_a(channel, holes_rest)
    holes_pulses = preamplifier_pulses(channel)
    holes_peak_gain, holes_peak_offset, holes_low_peak, holes_low_charge = peak_line(holes_pulses)

    stage("hole pulses", began)

    holes_tot_threshold, holes_tot_charge, holes_tot = transistor_tot(channel)

    stage("hole transistor ToT", began)

    holes_noise = noise_densities(channel)

    stage("hole noise", began)

    # the slope comes out negative, VTH falling with charge, and is kept as a magnitude
    holes_slope, holes_search_shift = code_shifts(channel, (-15, 15))
    holes_threshold_slope = channel.sign * holes_slope
    holes_search_lsb = (holes_search_shift[15] - holes_search_shift[-15]) / 30
    channel.set(**trim_levels(0))
    holes_channel_runs = channel.runs - channel_runs

    stage("hole threshold slope", began)

    # the DAC's cascode has VTH at its gate, now below the baseline, so its steps are taken again
    holes_vth = holes_rest - holes_low_peak
    channel.spice.load(discriminator_deck(folder, "holes", header, netlist, holes_vth,
                                          replayed_pulses(holes_pulses, -1), pol=1))
    holes_disc = Discriminator(channel.spice, vdd, sign=-1)
    holes_trip = holes_disc.trip(holes_vth, 0.05, 1e-4)
    holes_weights = dac_weights(holes_disc, holes_trip, holes_threshold_slope)
    holes_disc.code(0)

    stage("hole DAC steps", began)

    channel.spice.command("alter rout = 1000")
    holes_fire_overdrive = least_overdrive(holes_disc, holes_trip, holes_low_peak)
    holes_level = holes_low_peak - holes_fire_overdrive

    stage("hole least overdrive", began)

    holes_rise_table, holes_fall_table = edge_tables(holes_disc, holes_trip, holes_level)

    stage("hole edge delays", began)

    holes_shifts = offset_shifts(every, trip_shift, holes_baseline_shift, sigmas, True)
    holes_offset_sigma = model.offset_sigma_e(holes_shifts, sigmas, holes_threshold_slope)
    offset_budget(every, trip_shift, holes_baseline_shift, sigmas, holes_threshold_slope,
                  holes_offset_sigma, holes=True)
    holes_frequency, holes_density = holes_noise["frequency"], holes_noise["out"]
    if not np.allclose(holes_frequency, frequency, rtol=1e-9):
        raise SystemExit("the two modes' .noise sweeps are on different grids")
    holes_enc = model.enc_e(frequency, holes_density, holes_low_peak / holes_low_charge)
    holes_decision_density, holes_pole, holes_noise_sigma, holes_noise_slope, holes_gain = decision(
        frequency, holes_density, holes_noise, holes_fire_overdrive, holes_rise_table, holes_pulses)
    holes_parameters = model.Parameters(
        corner=corner, holes=True, peak_gain_v_per_e=holes_peak_gain,
        peak_offset_v=holes_peak_offset, fire_overdrive_v=holes_fire_overdrive,
        **return_tables(holes_pulses, holes_level),
        rise_overdrive_v=np.array([x for x, _ in holes_rise_table]),
        rise_delay_s=np.array([y for _, y in holes_rise_table]),
        fall_slope_v_per_s=np.array([x for x, _ in holes_fall_table]),
        fall_delay_s=np.array([y for _, y in holes_fall_table]),
        dac_weights_e=holes_weights, step_mismatch=step_mismatch, gain_sigma=gain_sigma,
        stage_sigma=stage_sigma, offset_sigma_e=holes_offset_sigma, enc_e=holes_enc,
        leakage_v_per_a=holes_leakage, noise_sigma_v=holes_noise_sigma,
        crossing_hz=model.crossing_hz(holes_noise_sigma, holes_noise_slope),
        decision_gain_v_per_e=holes_gain)
    holes_width = model.decision_width_e(holes_parameters)

    # FIGURES IN HOLE MODE, in holes
    emit_tot(holes_parameters, holes_tot, holes_tot_threshold, holes_tot_charge,
             holes_rise_table, holes_fall_table)
    holes_lsb = (holes_weights[0].sum() + holes_weights[1].sum()) / 30
    emit("threshold_slope_holes_uv_per_e", holes_threshold_slope * 1e6)
    emit("lsb_holes_e", holes_lsb)
    emit("search_lsb_holes_e", holes_search_lsb)
    emit("lsb_difference_holes_pct", abs(holes_lsb / holes_search_lsb - 1) * 100)
    emit("search_range_holes_e", min(-holes_search_shift[-15], holes_search_shift[15]))
    emit("offset_sigma_holes_e", holes_offset_sigma)
    emit("leakage_shift_holes_e", abs(model.leakage_shift_e(LEAKAGE, holes_parameters)))
    emit("enc_holes_e", holes_enc)
    emit("decision_pole_holes_mhz", holes_pole * 1e-6)
    emit("decision_sigma_holes_mv", holes_noise_sigma * 1e3)
    emit("decision_gain_holes_uv_per_e", holes_gain * 1e6)
    emit("decision_width_holes_e", holes_width)
    emit("runs_holes", holes_channel_runs + holes_disc.runs)

    # TRIM RANGE RULE at this corner, from this run's offset budget and steps
    spreads = population.Spreads(offset_rms_e=float(offset_sigma),
                                 unit_mismatch=float(step_mismatch),
                                 lsb_e=float(weights[0].sum() + weights[1].sum()) / 30,
                                 width_e=float(width),
                                 offset_e=float(model.decision_offset_e(parameters)),
                                 target_e=THRESHOLD, gain_sigma=gain_sigma,
                                 stage_sigma=stage_sigma)
    rule = population.chip_rule(spreads)
    ratio = rule.ib_trim_a / IB_TRIM_CEILING
    emit("gain_sigma_pct", 100 * gain_sigma)
    emit("stage_sigma_pct", 100 * stage_sigma)
    population.print_rule(rule)
    emit("rule_search_lsb_e", search_lsb * ratio)

    # the tester's own rule, from scans of a population drawn at the ceiling
    scanned = population.draw(POPULATION_PIXELS, spreads)
    population.print_rule(population.tester_rule(*scanned, spreads), prefix="tester")

    # the rule in hole mode, which the tester applies from its own scans with POL high
    holes_spreads = population.spreads_of(holes_parameters, THRESHOLD)
    holes_rule = population.chip_rule(holes_spreads)
    holes_search_lsb_at_rule = holes_search_lsb * holes_rule.ib_trim_a / IB_TRIM_CEILING
    population.print_rule(holes_rule, holes=True)
    emit("rule_search_lsb_holes_e", holes_search_lsb_at_rule)

    # the rule's settings typed into trim_mc, against this run's
    emit("typed_ib_trim_na", trim_mc.IB_TRIM * 1e9)
    emit("typed_search_lsb_e", trim_mc.SEARCH_LSB)
    emit("typed_ib_trim_holes_na", trim_mc.HOLE_IB_TRIM * 1e9)
    emit("typed_search_lsb_holes_e", trim_mc.HOLE_SEARCH_LSB)

    # POPULATION
    # The SystemVerilog search trims model pixels drawn with this run's own spreads, the DAC at
    # the rule's IB_TRIM and the production count of injections a decision.
    print("model: the population below is trimmed by the search in Verilator on model pixels, "
          "with the offset spread, unit mismatch, step spreads, LSB at the rule and the S-curve "
          "width and offset of this run")
    spreads = population.at_rule(spreads, rule)
    trimmed = []
    population.run(spreads, POPULATION_PIXELS, work=os.path.join(folder, "population"),
                   trimmed=trimmed)
    sys.stdout.flush()
    if not trimmed:
        raise SystemExit("no pixel of the population ended in range")

    # record of this run in its own folder, which the datasheet's plots and make population read
    untrimmed = model.threshold_e(np.zeros(POPULATION_PIXELS, dtype=int),
                                  *population.draw(POPULATION_PIXELS, spreads), THRESHOLD)
    modes = {}
    for mode in (parameters, holes_parameters):
        prefix = model.record_prefix(mode.holes)
        modes.update({f"{prefix}{field.name}": np.asarray(getattr(mode, field.name))
                      for field in dataclasses.fields(mode)})
    np.savez(os.path.join(folder, "model_record.npz"), frequency=frequency, density=density,
             decision_density=decision_density, decision_pole_hz=pole,
             trimmed_e=np.array(trimmed), untrimmed_e=untrimmed,
             rule_ib_trim_a=rule.ib_trim_a, rule_lsb_e=rule.lsb_e,
             rule_search_lsb_e=search_lsb * ratio,
             holes_density=holes_density, holes_decision_density=holes_decision_density,
             holes_decision_pole_hz=holes_pole, holes_rule_ib_trim_a=holes_rule.ib_trim_a,
             holes_rule_lsb_e=holes_rule.lsb_e, holes_rule_search_lsb_e=holes_search_lsb_at_rule,
             netlist=netlist_kind(netlist), **modes)
    print("model: the noise figures are estimates from .noise")
    emit("noise_hit_rate_hz", float(np.mean(model.noise_hit_rate_hz(trimmed, parameters))))
    emit("trimmed_one_hz_share_pct",
         100 * float(np.mean(model.noise_hit_rate_hz(trimmed, parameters) > 1.0)))
    emit("runs", channel_runs + disc_runs)
    emit("cpu_s", time.process_time() - began)


if __name__ == "__main__":
    main()
