import multiprocessing
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure, search
from egrix.bench import DECIDE, STEP_TIME, Channel, emit, falling_steps, trim_levels

PROBES = [(search.SEARCH_END + 17e-6, search.TARGET - 2 * search.LSB, False),
          (search.SEARCH_END + 37e-6, search.TARGET + 2 * search.LSB, True)]
STOP = search.SEARCH_END + 52e-6
HELD_OFFSET = -1200.0   # electrons of VTH below the tuned one, so HIT idles high at code 0
SAME_CIRCUIT = 50e-6    # volts between the two processes' operating points


def search_deck(channel, volts_per_electron):
    """Run the search through the logic with sensor hits after it, and count its errors."""
    probes = [(time, electrons) for time, electrons, _ in PROBES]
    search.load_search(channel, volts_per_electron,
                       step=falling_steps(probes, channel.electrons_per_volt),
                       save=("hit", "vq#branch") + search.OUTPUTS)
    wave = channel.transient(stop=STOP, step=20e-9)
    errors, k, notes = search.review(wave, channel.vdd)
    probe_errors, probe_notes = search.probe_errors(wave["time"], wave["hit"], channel.vdd,
                                                    PROBES, STOP)
    out_of_range = search.level(wave, "oor", STOP, channel.vdd)
    return errors + probe_errors, k, notes + probe_notes, out_of_range, wave


def decisions(channel, volts_per_electron):
    """Whether the injected search charge fires at every code, and at +15 one LSB lower."""
    high = channel.params["vcal_hi"]

    def fires(code, electrons):
        channel.set(vcal_lo=high - electrons * volts_per_electron, inj_en=1, inj_level=1,
                    qstep=0.0, **trim_levels(code))
        return channel.fired(channel.transient(stop=STEP_TIME + DECIDE))

    fired = {code: fires(code, search.TARGET + search.LSB / 2) for code in range(-15, 16)}
    lowered = fires(15, search.TARGET - search.LSB / 2) if fired[15] else None
    return fired, lowered


def held_pixel(tester, connection):
    """The pixel whose HIT idles high, in an ngspice process of its own.

    d_cosim with Icarus hangs on a second transient in one session, so this pixel's
    search cannot follow the first one in the same process.
    """
    folder = os.path.join(tester["folder"], "held")
    os.makedirs(folder, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = folder
    channel = Channel("trim search on transistors, HIT idle high", params={"vth": tester["vth"]})
    channel.electrons_per_volt = tester["electrons_per_volt"]
    moved = np.max(np.abs(channel.fingerprint() - tester["fingerprint"]))
    if moved > SAME_CIRCUIT:
        raise SystemExit(f"the second process solved another circuit ({moved * 1e3:.3f} mV)")
    channel.set(vth=tester["held_vth"])

    # SWEEP over the codes at the lowered VTH
    notes = []
    errors = 0
    fired, lowered = decisions(channel, tester["volts_per_electron"])
    notes.append("held pixel: the search charge fires at "
                 + " ".join(f"{code:+d}" for code in fired if fired[code]))
    try:
        sweep, sweep_in_range = search.sweep_code(fired, lowered)
    except measure.MeasureError as error:
        notes.append(f"held pixel: {error}")
        errors += 1
        sweep, sweep_in_range = None, False

    # SEARCH through the logic
    search_errors, k, search_notes, out_of_range, wave = search_deck(channel,
                                                                     tester["volts_per_electron"])
    if not wave["hit"][0] > channel.vdd / 2:
        raise SystemExit("HIT does not idle high at code 0 with VTH lowered")
    errors += search_errors
    notes += [f"held pixel: {note}" for note in search_notes]
    code = None if k is None else k - 16
    if (out_of_range or not sweep_in_range or code is None or sweep is None
            or abs(code - sweep) > 1):
        notes.append(f"held pixel: search ended at {code}, out_of_range {int(out_of_range)}, "
                     f"sweep gives {sweep}, in range {sweep_in_range}")
        errors += 1
    connection.send({"errors": errors, "code": code, "sweep": sweep,
                     "out_of_range": out_of_range, "notes": notes})
    connection.close()


def run_held_pixel(tester):
    context = multiprocessing.get_context("spawn")
    receiver, sender = context.Pipe(duplex=False)
    process = context.Process(target=held_pixel, args=(tester, sender))
    process.start()
    sender.close()
    try:
        result = receiver.recv()
    except EOFError:
        result = None
    process.join()
    if result is None or process.exitcode != 0:
        raise SystemExit(f"the held pixel's process failed (exit code {process.exitcode})")
    return result


def main():
    # TESTER SET-UP at code 0: VTH per electron, threshold, then the injection's scale
    channel = Channel("trim search on transistors")
    vth_double = channel.tune_threshold(2 * search.TARGET)
    vth, volts_per_electron = search.tester_setup(channel)
    slope = (vth_double - vth) / search.TARGET
    emit("vth_mv", vth * 1e3)
    emit("vth_uv_per_e", slope * 1e6)
    emit("vcal_target_mv", volts_per_electron * search.TARGET * 1e3)
    tester = {"folder": channel.folder, "vth": vth, "held_vth": vth + HELD_OFFSET * slope,
              "volts_per_electron": volts_per_electron,
              "electrons_per_volt": channel.electrons_per_volt,
              "fingerprint": channel.fingerprint()}

    # SEARCH through the logic, then sensor hits
    errors, k, notes, _, _ = search_deck(channel, volts_per_electron)
    for note in notes:
        print(note)
    if k is not None:
        emit("code", k - 16)

    # PIXEL WHOSE HIT IDLES HIGH
    held = run_held_pixel(tester)
    for note in held["notes"]:
        print(note)
    emit("held_vth_mv", tester["held_vth"] * 1e3)
    if held["sweep"] is not None:
        emit("held_sweep_code", held["sweep"])
    if held["code"] is not None:
        emit("held_code", held["code"])
    emit("held_out_of_range", int(held["out_of_range"]))
    emit("errors", errors + held["errors"])


if __name__ == "__main__":
    main()
