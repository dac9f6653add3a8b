import multiprocessing
import multiprocessing.connection
import os
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure, search
from egrix.bench import (DECIDE, DECIDE_STEP, ROOT, STEP_TIME, Channel, emit, environment,
                         trim_levels)

PIXELS = 4
LOGIC = "build/island_trim/logic/egrix_island_search_cosim.so"
PIXEL_CYCLES = search.SLOTS * search.SLOT_CYCLES + 4
# cycles from a pixel's INJ_EN rise: the start synchroniser and SETTLE before the first
# injection, inject's width, and check's rise at the end of the fifth slot
FIRST_INJECTION = 803
PULSE_CYCLES = 40
SPACING = 80
CHECK_RISE = FIRST_INJECTION + (search.SLOTS - 2) * search.SLOT_CYCLES + SPACING
EDGE_TOLERANCE = 5e-9
WORKERS = 3                           # sweep processes at a time
# d_cosim's notices when the analog solver steps back behind the logic
COSIM_NOTICES = ("simulated event is in the past", "xspice time is behind vtime",
                 "impossible delay", "requested output in the past")
STOP = search.START + (PIXELS * PIXEL_CYCLES + 20) * search.PERIOD + 2e-6
SEARCH_CHARGE = search.TARGET + search.LSB / 2
SAME_CIRCUIT = 50e-6                  # volts between the processes' operating points
FINGERPRINT = ("in", "in1", "in2", "in3", "ib_pre", "ib_krum", "ib_disc", "ib_trim")
HIT_NETS = ["hit"] + [f"hit{pixel}" for pixel in range(1, PIXELS)]
DRIVEN = ("trim0", "trim1", "trim2", "trim3", "trim_sign")


def suffix(pixel):
    return "" if pixel == 0 else f"_{pixel}"


def enable_name(pixel):
    return "inj_en" if pixel == 0 else f"inj_en{pixel}"


# FIXTURE

def fixture_text():
    pins = [" ".join(f"{name.upper()}{suffix(pixel)}" for name in DRIVEN) for pixel in range(PIXELS)]
    lines = ["* ISLAND, pixel 0 on the channel's bench nets",
             "Xdut IN IN1 IN2 IN3 HIT HIT1 HIT2 HIT3 INJ INJ_EN INJ_EN1 INJ_EN2 INJ_EN3 VCAL_HI VCAL_LO"]
    lines += [f"+ {line}" for line in pins]
    lines += ["+ POL VTH VREF_KRUM IB_PRE IB_KRUM IB_DISC IB_TRIM VDD 0 egrix_island",
              "",
              "* SENSORS of pixels 1 to 3, their step sources held"]
    for pixel in range(1, PIXELS):
        lines += [f"Xcdet{pixel} IN{pixel} 0 sky130_fd_pr__cap_mim_m3_1 w=6.558 l=6.558",
                  f"Xcq{pixel} IN{pixel} q_node{pixel} sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086",
                  f"Rq{pixel} q_src{pixel} q_node{pixel} 50",
                  f"Vq{pixel} q_src{pixel} 0 1.8"]
    lines += ["", "* LOGIC INPUTS ON HIT of pixels 1 to 3, as hit_load.spice puts them on HIT"]
    for pixel in range(1, PIXELS):
        lines += [f"Xhit_capture{pixel} HIT{pixel} VDD VDD 0 0 VDD VDD capture_q{pixel} "
                  "sky130_fd_sc_hd__dfrtp_1",
                  f"Xhit_sync{pixel} 0 HIT{pixel} VDD 0 0 VDD VDD sync_q{pixel} "
                  "sky130_fd_sc_hd__dfrtp_1",
                  f"Cwire_hit{pixel} HIT{pixel} 0 5f"]
    return "\n".join(lines) + "\n"


def pixel_drivers():
    """Static code and INJ_EN sources of pixels 1 to 3, through 1 k as drivers.spice gives pixel 0."""
    lines = ["* DRIVERS of pixels 1 to 3"]
    for pixel in range(1, PIXELS):
        lines += [f"Vinjen{pixel} injen{pixel}_src 0 {{inj_en{pixel}*vdd}}",
                  f"Rinjen{pixel} injen{pixel}_src INJ_EN{pixel} 1k"]
        for name in DRIVEN:
            key = f"{name}_{pixel}"
            lines += [f"V{key} {key}_src 0 {{{key}*vdd}}", f"R{key} {key}_src {key.upper()} 1k"]
    return "\n".join(lines)


PIXEL_PARAMS = {f"{name}_{pixel}": 0 for pixel in range(1, PIXELS) for name in DRIVEN}
PIXEL_PARAMS.update({enable_name(pixel): 0 for pixel in range(1, PIXELS)})


def open_island(folder, fixture, cells, title, params=None):
    """The island as a Channel, with the static drivers of every pixel."""
    os.environ["SIGNOFF_DIR"] = folder
    # Channel includes its fixture from benches/fixture, so the run's own file is reached
    # through a relative path
    dut = os.path.relpath(fixture, os.path.join(ROOT, "benches", "fixture"))
    settings = dict(PIXEL_PARAMS)
    settings.update(params or {})
    return Channel(title, params=settings, cells=cells, dut=dut, extra=pixel_drivers(),
                   save=tuple(HIT_NETS) + ("vq#branch",))


def drive(island, **levels):
    """Set bench levels, with the sources of pixels 1 to 3 altered in place."""
    for key in [key for key in levels if key in PIXEL_PARAMS]:
        value = levels.pop(key)
        if island.params[key] == value:
            continue
        island.params[key] = value
        island.spice.command(f"alterparam {key}={value:.9g}")
        source = f"vinjen{key[-1]}" if key.startswith("inj_en") else f"v{key}"
        island.spice.command(f"alter {source} = {value * island.vdd:.9g}")
    island.set(**levels)


def code_levels(pixel, code):
    return {f"{key}{suffix(pixel)}": value for key, value in trim_levels(code).items()}


# LOGIC

def logic_lines():
    search.link_logic(os.path.join(ROOT, LOGIC), "island_logic.so")

    pixels = range(PIXELS - 1, -1, -1)
    hits = " ".join("HIT" if pixel == 0 else f"HIT{pixel}" for pixel in pixels)
    hits_d = " ".join(f"hit{pixel}_d" for pixel in pixels)
    outputs = ([f"oor{pixel}" for pixel in pixels] + ["done"]
               + [f"mag{bit}_{pixel}" for pixel in pixels for bit in range(3, -1, -1)]
               + [f"sign{pixel}" for pixel in pixels] + [f"injen{pixel}" for pixel in pixels]
               + ["check", "inject_l"])
    digital = " ".join(f"{name}_d" for name in outputs)
    lines = [search.TESTER_CLOCK + f"""

* LOGIC
Abridge [rst_a start_a {hits}] [rst_d start_d {hits_d}] to_logic
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p)
Asearch [clk_d rst_d start_d {hits_d}]
+ [{digital}] search
.model search d_cosim(simulation="./island_logic.so" delay=500p)
Aout [{digital}]
+ [{" ".join(outputs)}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 input_load=1f
+ t_rise=500p t_fall=500p)
Rinj inject_l INJ 1k"""]
    for pixel in range(PIXELS):
        pin = "INJ_EN" if pixel == 0 else f"INJ_EN{pixel}"
        lines.append(f"Rinjen{pixel} injen{pixel} {pin} 1k")
        for bit in range(4):
            lines.append(f"Rtrim{bit}_{pixel} mag{bit}_{pixel} TRIM{bit}{suffix(pixel)} 1k")
        lines.append(f"Rsign{pixel} sign{pixel} TRIM_SIGN{suffix(pixel)} 1k")
    lines.append(search.TESTER_CHECK)
    return "\n".join(lines), outputs


def run_logic(island, volts_per_electron):
    """The island under the logic, in the only transient with d_cosim that a session can run."""
    extra, outputs = logic_lines()
    island.params["vcal_lo"] = island.params["vcal_hi"] - SEARCH_CHARGE * volts_per_electron
    island.params["check_step"] = search.LSB * volts_per_electron
    start = len(island.spice.lines)
    island.load(drivers=False, extra=extra, save=tuple(HIT_NETS) + tuple(outputs))
    wave = island.transient(stop=STOP, step=20e-9)
    # d_cosim opens the logic as the transient starts, and a wrong path or port count only
    # warns there, leaving the outputs at zero
    lines = [line.lower() for line in island.spice.lines[start:]]
    warnings = [line for line in lines
                if any(word in line for word in ("unable to open", "cannot open", "failed to load",
                                                 "co-simulator"))]
    if warnings:
        raise SystemExit("the logic did not load: " + " | ".join(warnings))
    notices = [line for line in lines if any(word in line for word in COSIM_NOTICES)]
    return wave, notices


def pixel_wave(wave, pixel, vdd):
    """One pixel's view of the run, in the names that search.review reads."""
    time_axis = wave["time"]
    enable = wave[f"injen{pixel}"]
    rises = measure.crossings(time_axis, enable, vdd / 2, 1)
    falls = measure.crossings(time_axis, enable, vdd / 2, -1)
    if len(rises) != 1 or len(falls) != 1 or not falls[0] > rises[0]:
        raise measure.MeasureError(f"INJ_EN of pixel {pixel} rose {len(rises)} and fell "
                                   f"{len(falls)} times")
    # the pixel's search ends as its INJ_EN falls, and it sees inject only through INJ_EN
    view = {"time": time_axis, "hit": wave[HIT_NETS[pixel]], "check": wave["check"],
            "oor": wave[f"oor{pixel}"], "sign": wave[f"sign{pixel}"],
            "inject_l": wave["inject_l"] * (enable > vdd / 2),
            "done": np.where(time_axis > falls[0], vdd, 0.0)}
    for bit in range(4):
        view[f"mag{bit}"] = wave[f"mag{bit}_{pixel}"]
    return view, rises[0], falls[0]


def schedule_errors(wave, vdd, codes):
    """Edges of the logic that are off the tester's schedule, counted from pixel 0's INJ_EN.

    Verilator's shim keeps no time, so a clock edge that d_cosim delivered twice or lost
    would only show as a cycle more or less between two edges of the logic.
    """
    time_axis = wave["time"]

    def edges(name, sense):
        return measure.crossings(time_axis, wave[name], vdd / 2, sense)

    origin = edges("injen0", 1)[0]
    expected = {("done", 1): [PIXELS * PIXEL_CYCLES], ("done", -1): [],
                ("inject_l", 1): [], ("inject_l", -1): [], ("check", 1): [], ("check", -1): []}
    for pixel in range(PIXELS):
        begin = pixel * PIXEL_CYCLES
        expected[(f"injen{pixel}", 1)] = [begin]
        expected[(f"injen{pixel}", -1)] = [begin + PIXEL_CYCLES]
        expected[("check", 1)].append(begin + CHECK_RISE)
        expected[("check", -1)].append(begin + CHECK_RISE + search.SLOT_CYCLES)
        # the sixth slot injects only a pixel at k = 31
        slots = search.SLOTS if codes[pixel] == 15 else search.SLOTS - 1
        for slot in range(slots):
            rise = begin + FIRST_INJECTION + slot * search.SLOT_CYCLES
            expected[("inject_l", 1)].append(rise)
            expected[("inject_l", -1)].append(rise + PULSE_CYCLES)

    notes = []
    for (name, sense), cycles in expected.items():
        found = edges(name, sense)
        edge = "rises" if sense > 0 else "falls"
        if len(found) != len(cycles):
            notes.append(f"{name} {edge} {len(found)} times, the schedule {len(cycles)}")
            continue
        late = (found - origin) / search.PERIOD - np.array(cycles, dtype=float)
        worst = int(np.argmax(np.abs(late))) if len(late) else 0
        if len(late) and abs(late[worst]) * search.PERIOD > EDGE_TOLERANCE:
            notes.append(f"{name} {edge} {late[worst]:+.2f} cycles off the schedule at "
                         f"{found[worst] * 1e6:.4f} us")
    return len(notes), notes


def review_island(wave, vdd):
    """Each pixel's code, flag and decision errors, replayed from the waveforms."""
    time_axis = wave["time"]
    notes = []
    done = measure.crossings(time_axis, wave["done"], vdd / 2, 1)
    if len(done) != 1:
        raise SystemExit(f"done rose {len(done)} times: the logic did not run")
    injections = measure.crossings(time_axis, wave["inject_l"], vdd / 2, 1)
    enabled = np.array([[np.interp(when, time_axis, wave[f"injen{pixel}"]) > vdd / 2
                         for pixel in range(PIXELS)] for when in injections])
    errors = int(np.count_nonzero(enabled.sum(axis=1) != 1)) if len(injections) else 1
    if errors:
        notes.append(f"{errors} injections without exactly one INJ_EN high")

    codes, flags = [], []
    previous_end = 0.0
    for pixel in range(PIXELS):
        try:
            view, begin, end = pixel_wave(wave, pixel, vdd)
        except measure.MeasureError as error:
            raise SystemExit(f"the logic did not run through the pixels: {error}")
        if begin < previous_end:
            notes.append(f"pixel {pixel} began before pixel {pixel - 1} ended")
            errors += 1
        previous_end = end
        pixel_errors, k, pixel_notes = search.review(view, vdd)
        errors += pixel_errors
        notes += [f"pixel {pixel}: {note}" for note in pixel_notes]
        if k is None:
            raise SystemExit(f"pixel {pixel}: no final code from the logic")
        codes.append(k - 16)
        flags.append(search.level(view, "oor", end + 50e-9, vdd))
    if not done[0] >= previous_end - 1e-9:
        notes.append("done rose before the last pixel's search ended")
        errors += 1
    late, late_notes = schedule_errors(wave, vdd, codes)
    errors += late
    notes += late_notes
    return codes, flags, errors, notes, len(injections)


# SWEEPS

def bracket(fires, fires_lowered, center):
    """Code and range by the search's rule, from decisions on the codes next to center.

    The bracket widens until its lowest code fires and its highest does not, or it
    reaches an end of the DAC. Returns the decisions taken, the code and whether it
    is in range.
    """
    low, high = max(-15, center - 1), min(15, center + 1)
    fired = {code: fires(code) for code in range(low, high + 1)}
    while low > -15 and not fired[low]:
        low -= 1
        fired[low] = fires(low)
    while high < 15 and fired[high]:
        high += 1
        fired[high] = fires(high)
    codes = sorted(fired)
    firing = [code for code in codes if fired[code]]
    if firing != codes[:len(firing)]:
        raise measure.MeasureError("decisions over the codes are not monotonic: fired at "
                                   + " ".join(f"{code:+d}" for code in firing))
    if not firing:
        return fired, -15, False
    if firing[-1] < 15:
        return fired, firing[-1], True
    return fired, 15, not fires_lowered()


def sweep_pixel(job, connection):
    """Decisions at the search charge around the search's code of one pixel, in a process of its own."""
    pixel = job["pixel"]
    folder = os.path.join(job["folder"], f"sweep{pixel}")
    os.makedirs(folder, exist_ok=True)
    island = open_island(folder, job["fixture"], job["cells"], f"island sweep, pixel {pixel}",
                         params={"vth": job["vth"]})
    island.electrons_per_volt = job["electrons_per_volt"]
    moved = np.max(np.abs(island.fingerprint(FINGERPRINT) - job["fingerprint"]))
    if moved > SAME_CIRCUIT:
        raise SystemExit(f"the sweep of pixel {pixel} solved another circuit ({moved * 1e3:.3f} mV)")

    # the neighbours hold what they held during this pixel's search: the found codes before it,
    # the logic's reset code after it
    levels = {}
    for other in range(PIXELS):
        levels.update(code_levels(other, job["codes"][other] if other < pixel else 0))
        levels[enable_name(other)] = int(other == pixel)
    drive(island, inj_level=1, qstep=0.0, **levels)

    high = island.params["vcal_hi"]
    volts = job["volts_per_electron"]
    net = HIT_NETS[pixel]

    def fires(code, electrons):
        drive(island, vcal_lo=high - electrons * volts, **code_levels(pixel, code))
        wave = island.transient(stop=STEP_TIME + DECIDE, step=DECIDE_STEP)
        return bool(np.max(wave[net][wave["time"] > STEP_TIME]) > island.vdd / 2)

    def threshold(code):
        try:
            below, above = measure.bisect(lambda electrons: fires(code, electrons), 200.0, 4000.0,
                                          1.0, 24, near=(search.TARGET - search.LSB,
                                                         SEARCH_CHARGE + 5.0))
        except measure.MeasureError as error:
            notes.append(f"pixel {pixel}: no threshold at {code:+d} ({error})")
            return None
        return 0.5 * (below + above)

    notes = []
    try:
        fired, sweep, in_range = bracket(lambda code: fires(code, SEARCH_CHARGE),
                                         lambda: fires(15, search.TARGET - search.LSB / 2),
                                         job["codes"][pixel])
    except measure.MeasureError as error:
        notes.append(f"pixel {pixel}: {error}")
        fired, sweep, in_range = {}, None, None
    thresholds = {job["codes"][pixel]: threshold(job["codes"][pixel])}
    if sweep is not None and sweep not in thresholds:
        thresholds[sweep] = threshold(sweep)
    connection.send({"fired": fired, "sweep": sweep, "in_range": in_range,
                     "thresholds": thresholds, "runs": island.runs, "notes": notes})
    connection.close()


def run_sweeps(job, codes):
    context = multiprocessing.get_context("spawn")
    waiting = list(range(PIXELS))
    running = {}
    results = {}
    while waiting or running:
        while waiting and len(running) < WORKERS:
            pixel = waiting.pop(0)
            receiver, sender = context.Pipe(duplex=False)
            process = context.Process(target=sweep_pixel,
                                      args=(dict(job, pixel=pixel, codes=codes), sender))
            process.start()
            sender.close()
            running[receiver] = (pixel, process)
        for receiver in multiprocessing.connection.wait(list(running)):
            pixel, process = running.pop(receiver)
            try:
                result = receiver.recv()
            except EOFError:
                result = None
            process.join()
            if result is None or process.exitcode != 0:
                raise SystemExit(f"the sweep of pixel {pixel} failed (exit code {process.exitcode})")
            results[pixel] = result
    return [results[pixel] for pixel in range(PIXELS)]


def main():
    began = time.time()
    folder = environment("SIGNOFF_DIR")
    netlist = open(environment("SIGNOFF_NETLIST")).read().lower()
    # the extracted island comes in the netlist; on the schematic the island's file adds it
    cells = () if ".subckt egrix_island" in netlist else ("egrix_island.spice",)
    fixture = os.path.join(folder, "island_trim.spice")
    with open(fixture, "w") as handle:
        handle.write(fixture_text())

    # TESTER SET-UP on pixel 0 at code 0
    island = open_island(folder, fixture, cells, "island trim search on transistors")
    vth, volts_per_electron = search.tester_setup(island)
    emit("vth_mv", vth * 1e3)
    emit("vcal_target_mv", volts_per_electron * search.TARGET * 1e3)
    job = {"folder": folder, "fixture": fixture, "cells": cells, "vth": vth,
           "volts_per_electron": volts_per_electron,
           "electrons_per_volt": island.electrons_per_volt,
           "fingerprint": island.fingerprint(FINGERPRINT)}

    # SEARCH through the logic
    logic_began = time.process_time()
    wave, notices = run_logic(island, volts_per_electron)
    emit("logic_cpu_s", time.process_time() - logic_began)
    codes, flags, errors, notes, injections = review_island(wave, island.vdd)
    for note in notes + notices[:5]:
        print(note)
    emit("injections", injections)
    emit("cosim_notices", len(notices))

    # SWEEPS, one process a pixel
    results = run_sweeps(job, codes)
    agree = 0
    for pixel, result in enumerate(results):
        for note in result["notes"]:
            print(note)
        sweep = result["sweep"]
        threshold = result["thresholds"][codes[pixel]]
        match = sweep == codes[pixel] and result["in_range"] == (not flags[pixel])
        agree += int(match)
        decisions = " ".join(f"{code:+d}:{int(fired)}" for code, fired in sorted(result["fired"].items()))
        print(f"pixel {pixel}: search {codes[pixel]:+d} out_of_range {int(flags[pixel])}, "
              f"sweep {'none' if sweep is None else f'{sweep:+d}'} in range {result['in_range']}, "
              f"threshold at {codes[pixel]:+d} "
              f"{'none' if threshold is None else f'{threshold:.1f} e-'}, decisions {decisions}")
        emit(f"code_pixel{pixel}", codes[pixel])
        emit(f"out_of_range_pixel{pixel}", int(flags[pixel]))
        if sweep is not None:
            emit(f"sweep_code_pixel{pixel}", sweep)
            emit(f"sweep_in_range_pixel{pixel}", int(result["in_range"]))
        if threshold is not None:
            emit(f"threshold_pixel{pixel}_e", threshold)
        for code, value in result["thresholds"].items():
            if code != codes[pixel] and value is not None:
                emit(f"sweep_threshold_pixel{pixel}_e", value)
    emit("island_extracted", int(not cells))
    emit("search_charge_e", SEARCH_CHARGE)
    emit("codes_agree", agree)
    emit("errors", errors)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    emit("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)
    emit("seconds", time.time() - began)


if __name__ == "__main__":
    main()
