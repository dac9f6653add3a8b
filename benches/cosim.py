import multiprocessing
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure, search
from egrix.bench import DAC_SPAN, DECIDE, STEP_TIME, Channel, emit, falling_steps, trim_levels

PROBES = [(search.SEARCH_END + 17e-6, search.TARGET - 2 * search.LSB, False),
          (search.SEARCH_END + 37e-6, search.TARGET + 2 * search.LSB, True)]
STOP = search.SEARCH_END + 52e-6
HELD_OFFSET = -1200.0   # electrons of threshold below the tuned one, past OUT's baseline
TOP = 15                # the code at which the top pixel's threshold reaches the target
SAME_CIRCUIT = 50e-6    # volts between the two processes' operating points


def search_deck(channel, volts_per_electron):
    """Run the search through the logic with sensor hits after it, and count its errors."""
    probes = [(time, charge) for time, charge, _ in PROBES]
    # a train of holes rises from a low start, as one of electrons falls from a high one
    start = 0.2 if channel.holes else 1.8
    search.load_search(channel, volts_per_electron,
                       step=falling_steps(probes, channel.electrons_per_volt, start=start,
                                          holes=channel.holes),
                       save=("hit", "vq#branch") + search.OUTPUTS + search.LEVELS)
    wave = channel.transient(stop=STOP, step=20e-9)
    errors, k, notes = search.review(wave, channel.vdd)
    charges = search.injection_charges(wave, volts_per_electron, channel.sign, channel.vdd)
    charge_errors, charge_notes = search.charge_errors(charges)
    probe_errors, probe_notes = search.probe_errors(wave["time"], wave["hit"], channel.vdd,
                                                    PROBES, STOP, carrier=carrier(channel))
    checks = [charge for charge, check in charges if check]
    return {"errors": errors + charge_errors + probe_errors,
            "code": None if k is None else k - 16,
            "notes": notes + charge_notes + probe_notes,
            "out_of_range": search.level(wave, "oor", STOP, channel.vdd),
            "idle_high": bool(wave["hit"][0] > channel.vdd / 2),
            "search_charge": [charge for charge, check in charges if not check],
            "check_charge": checks[0] if len(checks) == 1 else None}


def carrier(channel):
    return "holes" if channel.holes else "e-"


def decisions(channel, volts_per_electron):
    """Whether the injected search charge fires at every code, and at +15 one LSB lower."""
    high = channel.params["vcal_hi"]

    def fires(code, charge):
        channel.set(vcal_lo=search.vcal_low_level(high, charge, volts_per_electron, channel.sign),
                    inj_en=1, inj_level=1, qstep=0.0, **trim_levels(code))
        return channel.fired(channel.transient(stop=STEP_TIME + DECIDE))

    fired = {code: fires(code, search.TARGET + search.LSB / 2) for code in range(-15, 16)}
    lowered = fires(15, search.TARGET - search.LSB / 2) if fired[15] else None
    return fired, lowered


def swept(channel, tester, name):
    """The search's rule over decisions taken at every code, or None with an error."""
    fired, lowered = decisions(channel, tester["volts_per_electron"])
    notes = [f"{name}: the search charge fires at "
             + " ".join(f"{code:+d}" for code in fired if fired[code])]
    try:
        code, in_range = search.sweep_code(fired, lowered)
    except measure.MeasureError as error:
        return None, False, 1, notes + [f"{name}: {error}"]
    return code, in_range, 0, notes


def second_channel(tester, name, title):
    """The tester's channel again in a process of its own, checked to be the same circuit."""
    folder = os.path.join(tester["folder"], name)
    os.makedirs(folder, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = folder
    channel = Channel(title, params={"vth": tester["vth"]})
    channel.electrons_per_volt = tester["electrons_per_volt"]
    moved = np.max(np.abs(channel.fingerprint() - tester["fingerprint"]))
    if moved > SAME_CIRCUIT:
        raise SystemExit(f"the {name} process solved another circuit ({moved * 1e3:.3f} mV)")
    return channel


def held_pixel(tester):
    """The pixel whose HIT idles high at code 0."""
    channel = second_channel(tester, "held", "trim search on transistors, HIT idle high")
    channel.set(vth=tester["held_vth"])

    # SWEEP over the codes at the moved VTH
    sweep, sweep_in_range, errors, notes = swept(channel, tester, "held pixel")

    # SEARCH through the logic
    result = search_deck(channel, tester["volts_per_electron"])
    if not result["idle_high"]:
        raise SystemExit("HIT does not idle high at code 0 with VTH past the baseline")
    errors += result["errors"]
    notes += [f"held pixel: {note}" for note in result["notes"]]
    code = result["code"]
    if (result["out_of_range"] or not sweep_in_range or code is None or sweep is None
            or abs(code - sweep) > 1):
        notes.append(f"held pixel: search ended at {code}, out_of_range "
                     f"{int(result['out_of_range'])}, sweep gives {sweep}, in range {sweep_in_range}")
        errors += 1
    return {"errors": errors, "code": code, "sweep": sweep,
            "out_of_range": result["out_of_range"], "notes": notes}


def top_pixel(tester):
    """The pixel whose threshold reaches the target only at +15, searched from reset.

    It ends in range only if the end check takes one LSB less charge than the search.
    """
    channel = second_channel(tester, "top", "trim search on transistors, target reached at +15")
    channel.set(**trim_levels(TOP))
    # near OUT's baseline a code moves VTH by less than a nominal LSB's worth
    full_scale = tester["vth"] - TOP * search.LSB * tester["slope"]
    vth = channel.tune_threshold(search.TARGET, span=DAC_SPAN, near=(full_scale, tester["vth"]))

    # SWEEP over the codes at that VTH
    sweep, sweep_in_range, errors, notes = swept(channel, tester, "top pixel")
    if sweep != TOP or not sweep_in_range:
        notes.append(f"top pixel: sweep gives {sweep}, in range {sweep_in_range}, "
                     f"against {TOP:+d} in range")
        errors += 1

    # SEARCH through the logic
    result = search_deck(channel, tester["volts_per_electron"])
    errors += result["errors"]
    notes += [f"top pixel: {note}" for note in result["notes"]]
    if result["code"] != TOP or result["out_of_range"] or result["check_charge"] is None:
        notes.append(f"top pixel: search ended at {result['code']}, out_of_range "
                     f"{int(result['out_of_range'])}, end check "
                     f"{'made' if result['check_charge'] is not None else 'missing'}")
        errors += 1
    return {"errors": errors, "vth": vth, "code": result["code"], "sweep": sweep,
            "out_of_range": result["out_of_range"], "check_charge": result["check_charge"],
            "notes": notes}


def serve(case, tester, connection):
    connection.send(case(tester))
    connection.close()


def apart(case, tester):
    """case(tester) in an ngspice process of its own, which the caller waits out.

    d_cosim with Icarus hangs on a second transient in one session, so each search after
    the first cannot follow it in the same process.
    """
    context = multiprocessing.get_context("spawn")
    receiver, sender = context.Pipe(duplex=False)
    process = context.Process(target=serve, args=(case, tester, sender))
    process.start()
    sender.close()
    try:
        result = receiver.recv()
    except EOFError:
        result = None
    process.join()
    if result is None or process.exitcode != 0:
        raise SystemExit(f"the process of {case.__name__} failed (exit code {process.exitcode})")
    return result


def report(name, result, vth):
    """The notes and figures of a pixel searched in its own process."""
    for note in result["notes"]:
        print(note)
    emit(f"{name}_vth_mv", vth * 1e3)
    if result["sweep"] is not None:
        emit(f"{name}_sweep_code", result["sweep"])
    if result["code"] is not None:
        emit(f"{name}_code", result["code"])
    emit(f"{name}_out_of_range", int(result["out_of_range"]))


def main():
    # TESTER SET-UP at code 0: VTH per electron, threshold, then the injection's scale
    channel = Channel("trim search on transistors")
    vth_double = channel.tune_threshold(2 * search.TARGET)
    vth, volts_per_electron = search.tester_setup(channel)
    # signed, so that the held pixel's VTH moves down for electrons and up for holes
    slope = (vth_double - vth) / search.TARGET
    emit("vth_mv", vth * 1e3)
    emit("vth_uv_per_e", slope * 1e6)
    emit("vcal_target_mv", volts_per_electron * search.TARGET * 1e3)
    emit("typed_vcal_target_mv", search.VOLTS_PER_ELECTRON * search.TARGET * 1e3)
    emit("typed_vcal_target_difference_pct",
         abs(search.VOLTS_PER_ELECTRON / volts_per_electron - 1) * 100)
    emit("typed_search_lsb_e", search.LSB)
    tester = {"folder": channel.folder, "vth": vth, "held_vth": vth + HELD_OFFSET * slope,
              "slope": slope, "volts_per_electron": volts_per_electron,
              "electrons_per_volt": channel.electrons_per_volt,
              "fingerprint": channel.fingerprint()}

    # SEARCH through the logic, then sensor hits
    result = search_deck(channel, volts_per_electron)
    errors = result["errors"]
    notes = result["notes"]
    code = result["code"]
    if code is None or abs(code) > 1 or result["out_of_range"]:
        notes.append(f"search ended at {code}, out_of_range {int(result['out_of_range'])}, "
                     "with VTH tuned at code 0")
        errors += 1
    for note in notes:
        print(note)
    if code is not None:
        emit("code", code)
    if result["search_charge"]:
        emit("search_charge_e", np.mean(result["search_charge"]))

    # PIXEL WHOSE HIT IDLES HIGH
    held = apart(held_pixel, tester)
    report("held", held, tester["held_vth"])

    # PIXEL THAT NEEDS +15
    top = apart(top_pixel, tester)
    report("top", top, top["vth"])
    if top["check_charge"] is not None:
        emit("top_check_charge_e", top["check_charge"])
    emit("errors", errors + held["errors"] + top["errors"])


if __name__ == "__main__":
    main()
