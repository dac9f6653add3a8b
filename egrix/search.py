import os

import numpy as np

from egrix import measure

from egrix.bench import ROOT

TARGET = 1000.0         # electrons

# TESTER SCALES AT TT
# Typed in from the benches that measure them. The cosim bench prints both beside its own
# figures, typed_search_lsb_e for the model bench's search_lsb_e and typed_vcal_target_mv
# for its vcal_target_mv.
LSB = 142.0             # electrons a code at the 11 nA ceiling, from the channel's own search
VOLTS_PER_ELECTRON = 55.63e-6  # VCAL step against the bench's charge source, for the inject bench

LOGIC = "build/rtl/egrix_trim_search_cosim.vvp"
START = 1e-6            # start pulse after reset
PERIOD = 25e-9          # the tester's 40 MHz clock
# SETTLE and SPACING of the cosimulation wrappers in clock cycles, at one injection a decision
SLOT_CYCLES = 800 + 80
SLOTS = 6
SEARCH_END = START + SLOTS * SLOT_CYCLES * PERIOD
WINDOW = 800e-9         # the logic counts a hit this long after inject rises
DECISIONS = 5
OUTPUTS = ("oor", "done", "mag3", "mag2", "mag1", "mag0", "sign", "check", "inject_l")
LEVELS = ("vcal_hi", "vcal_lo")
LEVEL_LEAD = 10e-9      # the levels are read this long before inject rises, clear of its kick
CHARGE_TOLERANCE = 1.0  # electrons


def link_logic(vvp, name):
    """A link in the run folder to a compiled logic, which d_cosim then opens.

    ngspice lowercases the model line, so a path with capitals would not open.
    """
    if not os.path.exists(vvp):
        raise SystemExit(f"{vvp} is missing: run make rtl")
    link = os.path.join(os.getcwd(), name)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)


# The clock never enters an analog block, and an analog clock source costs 50 times the CPU
# time, because every edge cuts the time step.
TESTER_CLOCK = f"""
* TESTER: 40 MHz clock straight into the logic, reset and start through 1 k
Vclock_rate clock_rate 0 0.5
Aclock clock_rate clk_d clock
.model clock d_osc(cntl_array=[0 1] freq_array=[{1 / PERIOD:g} {1 / PERIOD:g}] duty_cycle=0.5
+ init_phase=180 rise_delay=100p fall_delay=100p)
Vrst rst_src 0 PWL(0 0 200n 0 201n {{vdd}})
Rrst rst_src rst_a 1k
Crst rst_a 0 5f
Vstart start_src 0 PWL(0 0 {START:g} 0 {START + 1e-9:g} {{vdd}} {START + 500e-9:g} {{vdd}} {START + 501e-9:g} 0)
Rstart start_src start_a 1k
Cstart start_a 0 5f"""

# One LSB less charge moves VCAL_LO toward VCAL_HI: up for electrons, down for holes, whose
# levels the tester exchanges.
TESTER_CHECK = """
* TESTER: the search charge, one LSB less while CHECK is high
Bcallo vcallo_src 0 V = vcal_lo + check_step * sgn(vcal_hi - vcal_lo) * v(check) / vdd
Rcallo vcallo_src VCAL_LO 1k
Ccallo VCAL_LO 0 10p
"""


def logic_lines(root):
    """Tester clock, reset and start, the logic, and its outputs into the channel through 1 k."""
    link_logic(os.path.join(root, LOGIC), "logic.vvp")
    return TESTER_CLOCK + """
Vinjen injen_src 0 {vdd}
Rinjen injen_src INJ_EN 1k

* LOGIC
Abridge [rst_a start_a HIT] [rst_d start_d hit_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
Asearch [clk_d rst_d start_d hit_d] [oor_d done_d mag3_d mag2_d mag1_d mag0_d sign_d check_d
+ inject_d] search
.model search d_cosim(simulation="ivlng" sim_args=["logic.vvp"] delay=500p)
Aout [oor_d done_d mag3_d mag2_d mag1_d mag0_d sign_d check_d inject_d]
+ [oor done mag3 mag2 mag1 mag0 sign check inject_l] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f
+ t_rise=500p t_fall=500p)
Rinj inject_l INJ 1k
Rtrim0 mag0 TRIM0 1k
Rtrim1 mag1 TRIM1 1k
Rtrim2 mag2 TRIM2 1k
Rtrim3 mag3 TRIM3 1k
Rsign sign TRIM_SIGN 1k
""" + TESTER_CHECK


def tester_setup(channel):
    """VTH for the target at code 0, and the injection's volts per electron, as the tester sets them."""
    vth = channel.tune_threshold(TARGET)
    return vth, channel.injection_threshold() / TARGET


def vcal_low_level(vcal_hi, charge, volts_per_electron, sign=1):
    """VCAL_LO for a charge at INJ's rise, in electrons, or in holes for sign -1.

    The injection gives Cinj (VCAL_HI - VCAL_LO) electrons, so VCAL_LO lies below VCAL_HI
    for electrons and above it for holes.
    """
    measure.finite(vcal_hi=vcal_hi, charge=charge, volts_per_electron=volts_per_electron)
    if sign not in (1, -1) or isinstance(sign, bool):
        raise measure.MeasureError("sign is +1 for electrons or -1 for holes")
    if not volts_per_electron > 0:
        raise measure.MeasureError(f"{volts_per_electron} volts per electron is not positive")
    return vcal_hi - sign * charge * volts_per_electron


def load_search(channel, volts_per_electron, lsb=LSB, **load):
    """Load the channel with the logic driving it and the search charge on VCAL, in either mode."""
    channel.params["vcal_lo"] = vcal_low_level(channel.params["vcal_hi"], TARGET + lsb / 2,
                                               volts_per_electron, channel.sign)
    channel.params["check_step"] = lsb * volts_per_electron
    channel.load(drivers=False, extra=logic_lines(ROOT), **load)


def level(wave, name, time, vdd):
    return float(np.interp(time, wave["time"], wave[name])) > vdd / 2


def code_at(wave, time, vdd):
    """Offset-binary k = code + 16 that the logic drives at a time."""
    magnitude = sum(level(wave, f"mag{bit}", time, vdd) << bit for bit in range(4))
    return 16 + magnitude if level(wave, "sign", time, vdd) else 16 - magnitude


def checked_wave(wave, vdd):
    """The time vector and every logic and HIT record, or an error for a missing or bad one."""
    measure.finite(vdd=vdd)
    if not vdd > 0:
        raise measure.MeasureError(f"supply {vdd} is not positive")
    missing = [name for name in ("time", "hit") + OUTPUTS if name not in wave]
    if missing:
        raise measure.MeasureError("no record of " + ", ".join(missing))
    for name in ("hit",) + OUTPUTS:
        measure.record(wave["time"], wave[name])


def review(wave, vdd):
    """Replay the search from the waveforms and count the logic's wrong decisions.

    Each injection is judged by whether HIT rose inside the logic's window or was
    already high; the successive approximation is redone from those observations
    and compared, step by step, with the codes and flags the logic drove. Returns
    the error count, the final k that the logic drives, and notes.
    """
    checked_wave(wave, vdd)
    time = wave["time"]
    notes = []
    done = measure.crossings(time, wave["done"], vdd / 2, 1)
    if len(done) != 1:
        return 1, None, [f"done rose {len(done)} times: the logic did not run"]
    end = done[0]
    injections = measure.crossings(time, wave["inject_l"], vdd / 2, 1)
    late = injections[injections >= end]
    injections = injections[injections < end]
    hits = measure.crossings(time, wave["hit"], vdd / 2, 1)
    # a hit is an edge inside the window, or HIT already high as the injection starts
    observed = [bool(np.any((hits > start) & (hits < start + WINDOW))) or level(wave, "hit", start, vdd)
                for start in injections]
    checks = [level(wave, "check", start, vdd) for start in injections]
    trials = [code_at(wave, start + 10e-9, vdd) for start in injections]

    errors = 0
    if len(late):
        notes.append(f"{len(late)} injections after done")
        errors += 1
    search = [index for index, check in enumerate(checks) if not check]
    if len(search) != DECISIONS:
        return errors + 1, None, notes + [f"{len(search)} search injections, expected {DECISIONS}"]
    k = 0
    for step, index in enumerate(search):
        bit = 1 << (DECISIONS - 1 - step)
        if trials[index] != k | bit:
            notes.append(f"decision {step}: code k={trials[index]}, expected k={k | bit}")
            errors += 1
        if observed[index]:
            k |= bit
    final = code_at(wave, end + 50e-9, vdd)
    expected_range = k == 0
    check_runs = [index for index, check in enumerate(checks) if check]
    if k == 31:
        if len(check_runs) != 1:
            notes.append(f"k=31 gave {len(check_runs)} check injections, expected 1")
            errors += 1
        elif check_runs[0] < search[-1] or trials[check_runs[0]] != 31:
            notes.append(f"check injection at k={trials[check_runs[0]]} out of order")
            errors += 1
        else:
            expected_range = observed[check_runs[0]]
    elif check_runs:
        notes.append(f"check injections at k={k}")
        errors += 1
    # k = 0 cannot be driven, so the logic ends at k = 1
    if final != max(k, 1):
        notes.append(f"final code k={final}, decisions give k={max(k, 1)}")
        errors += 1
    if level(wave, "oor", end + 50e-9, vdd) != expected_range:
        notes.append(f"out_of_range is {not expected_range}, decisions give {expected_range}")
        errors += 1
    return errors, final, notes


def injection_charges(wave, volts_per_electron, sign, vdd):
    """The charge of every injection as the tester set it, and whether check was high.

    Read from VCAL_HI less VCAL_LO just before inject rises, in electrons, or in holes for
    sign -1, so that the search charge is positive in either mode.
    """
    measure.finite(volts_per_electron=volts_per_electron, vdd=vdd)
    if sign not in (1, -1) or isinstance(sign, bool):
        raise measure.MeasureError("sign is +1 for electrons or -1 for holes")
    if not volts_per_electron > 0 or not vdd > 0:
        raise measure.MeasureError("volts per electron and the supply must be positive")
    missing = [name for name in ("time", "inject_l", "check") + LEVELS if name not in wave]
    if missing:
        raise measure.MeasureError("no record of " + ", ".join(missing))
    time = wave["time"]
    for name in ("inject_l", "check") + LEVELS:
        measure.record(time, wave[name])
    step = np.asarray(wave["vcal_hi"], float) - np.asarray(wave["vcal_lo"], float)
    charges = []
    for rise in measure.crossings(time, wave["inject_l"], vdd / 2, 1):
        before = rise - LEVEL_LEAD
        charges.append((sign * float(np.interp(before, time, step)) / volts_per_electron,
                        level(wave, "check", before, vdd)))
    return charges


def charge_errors(charges, lsb=LSB, tolerance=CHARGE_TOLERANCE):
    """Count injections off the search charge, or, with check high, off one LSB less."""
    errors = 0
    notes = []
    for index, (charge, check) in enumerate(charges):
        wanted = TARGET + (-0.5 if check else 0.5) * lsb
        if abs(charge - wanted) > tolerance:
            kind = "end check" if check else "search injection"
            notes.append(f"{kind} {index} carried {charge:.1f}, expected {wanted:.1f}")
            errors += 1
    return errors, notes


def sweep_code(fired, fired_lowered=None):
    """Code and range that the search's rule gives from decisions taken at every code.

    fired maps each code from -15 to +15 to whether the search charge fired there,
    and fired_lowered is the decision at +15 with the charge one LSB lower, which
    is needed only when +15 fires. Returns (code, in range); a pixel that fires at
    no code ends at -15 out of range, as the logic does.
    """
    codes = list(range(-15, 16))
    if sorted(fired) != codes or not all(isinstance(fired[code], (bool, np.bool_)) for code in codes):
        raise measure.MeasureError("a decision is needed at every code from -15 to +15")
    firing = [code for code in codes if fired[code]]
    if firing != codes[:len(firing)]:
        raise measure.MeasureError("decisions over the codes are not monotonic: fired at "
                                   + " ".join(f"{code:+d}" for code in firing))
    if not firing:
        return -15, False
    if firing[-1] < 15:
        return firing[-1], True
    if not isinstance(fired_lowered, (bool, np.bool_)):
        raise measure.MeasureError("+15 fires, so the decision one LSB lower is needed")
    return 15, not fired_lowered


def probe_errors(time, hit, vdd, probes, stop, carrier="e-"):
    """Count hits after the search that fired when they should not, or not when they should.

    probes holds (time, charge, expected to fire), in order; each probe owns the
    record up to the next one. The record from the first probe on must start and
    end with HIT low, or the pixel is still held high.
    """
    time, hit = measure.record(time, hit)
    bounds = [start for start, _, _ in probes] + [stop]
    window = (time >= bounds[0]) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("the record does not reach the probes")
    if hit[window][0] > vdd / 2:
        return 1, ["HIT is still high after the search"]
    if hit[window][-1] > vdd / 2:
        return 1, ["HIT is high at the end of the record"]
    found = measure.pulses(time[window], hit[window], vdd / 2)
    notes = []
    errors = 0
    for index, (start, charge, expected) in enumerate(probes):
        count = sum(1 for rise, _ in found if bounds[index] <= rise < bounds[index + 1])
        if count != (1 if expected else 0):
            notes.append(f"{charge:.0f} {carrier} after the search gave {count} pulses")
            errors += 1
    return errors, notes
