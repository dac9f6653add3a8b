"""Runs and writes the sensitivity budget of `make budget`.

    python3 records/budget_record.py run FOLDER [--jobs N]
    python3 records/budget_record.py record FOLDER RECORD
"""
import argparse
import concurrent.futures
import glob
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from egrix.bench import read_figures  # noqa: E402
from holes_record import table  # noqa: E402
from egrix.population import tree_commit  # noqa: E402
from egrix.provenance import header as record_header  # noqa: E402

SOURCE = "records/budget_record.py"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/egrix.toml"

# SETTINGS, each moved by one step from the tester's in both modes: (name, parameter, step, unit)
# IB_PRE is lowered, because power is what a lower current buys; the others rise.
CASES = (("IB_KRUM", "delta_ib_krum", 2e-9, "nA"),
         ("IB_DISC", "delta_ib_disc", 5e-9, "nA"),
         ("IB_PRE", "delta_ib_pre", -10e-9, "nA"),
         ("Cf", "extra_cf", 1e-15, "fF"),
         ("tail capacitance", "extra_tail", 5e-15, "fF"),
         ("OUT capacitance", "extra_out", 10e-15, "fF"))
UNITS = {"nA": 1e-9, "fF": 1e-15}

# RUNS of each case: (folder, benches, corners, extra arguments); the rows with at = {pol = 1}
# take hole mode into the same run, and the headroom bench, which has no row, is run in each mode
RUNS = (("slow_hot", ["tot", "noise"], "ss_hot", []),
        ("fast", ["stability"], "ff_hot,ff_cold", []),
        ("typical", ["power", "damping", "tail"], "tt", []),
        ("headroom", ["headroom"], "ss_cold", ["--schematic"]),
        ("headroom_holes", ["headroom"], "ss_cold", ["--schematic", "--at", "pol=1"]))

# FIGURES: (label, bench, corner, figure, unit, decimals)
FIGURES = (("ToT, code -15, ss_hot", "tot", "ss_hot", "tot_ns_code_m15", "ns", 1),
           ("ENC, ss_hot", "noise", "ss_hot", "enc_e", "e-", 1),
           ("CSA phase margin, ff_hot", "stability", "ff_hot", "csa_pm_deg", "deg", 1),
           ("CSA phase margin, ff_cold", "stability", "ff_cold", "csa_pm_deg", "deg", 1),
           ("power, tt", "power", "tt", "power_uw", "uW", 3),
           ("least margin in the pulse, ss_cold", "headroom", "ss_cold", "pulse_margin_mv", "mV", 1),
           ("tail margin in the pulse, ss_cold", "headroom", "ss_cold", "tail_margin_pulse_mv", "mV", 1),
           ("M2 Vds in the pulse, ss_cold", "headroom", "ss_cold", "m2_vds_pulse_mv", "mV", 1),
           ("return past the baseline, tt", "damping", "tt", "undershoot_pct", "%", 1),
           ("tail_slew_ratio, tt", "tail", "tt", "slew_ratio", "", 3))


def case_names():
    return ["base"] + [parameter for _, parameter, _, _ in CASES]


def commands(folder):
    """Every signoff sim of the budget, as (output folder, argument list)."""
    found = []
    for case in case_names():
        setting = [] if case == "base" else ["--at", f"{case}={dict((c[1], c[2]) for c in CASES)[case]:g}"]
        for name, benches, corners, extra in RUNS:
            out = os.path.join(folder, case, name)
            found.append((out, ["signoff", "sim", CONFIG] + benches
                          + ["--corner", corners, "--out", out] + setting + extra))
    return found


def run(folder, jobs):
    os.makedirs(folder, exist_ok=True)

    def one(item):
        out, arguments = item
        log = out + ".log"
        os.makedirs(os.path.dirname(out), exist_ok=True)
        with open(log, "w") as handle:
            status = subprocess.run(arguments, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
        return out, status, log

    # A moved setting may take a row past its limit, which signoff sim answers with status 1
    # after a whole run, so a run counts as made when it ends with its own closing line.
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for out, status, log in pool.map(one, commands(folder)):
            with open(log) as handle:
                lines = handle.read().splitlines()
            made = status in (0, 1) and bool(lines) and lines[-1].startswith("Not a sign-off")
            missed = [line for line in lines if line.startswith("row ") and ", missed" in line
                      and "_stretch" not in line]
            print(f"{'made' if made else 'FAILED'}: {os.path.relpath(out, folder)}"
                  + (f", {len(missed)} binding rows missed" if missed else ""))
            if not made:
                failed.append(log)
    if failed:
        raise SystemExit("budget runs failed: " + ", ".join(failed))


# RECORD

def run_figures(folder, case, bench, corner, holes):
    """Figures of one bench run of a case, in one mode, from its log."""
    pattern = os.path.join(folder, case, "*", "spec", bench, f"{corner}*")
    logs = []
    for run_folder in glob.glob(pattern):
        name = os.path.basename(run_folder)
        if not (name == corner or name.startswith(corner + "_")):
            continue
        if ("_pol_1" in name) != holes:
            continue
        for log in ("command.log", "run.log"):
            if os.path.exists(os.path.join(run_folder, log)):
                logs.append(os.path.join(run_folder, log))
    if len(logs) != 1:
        raise SystemExit(f"{case}: {len(logs)} logs of {bench} at {corner} "
                         f"({'holes' if holes else 'electrons'}) under {folder}, not one")
    return read_figures(logs[0])


def figure(folder, case, holes, row):
    label, bench, corner, name, _, _ = row
    found = run_figures(folder, case, bench, corner, holes)
    if name not in found:
        raise SystemExit(f"{case}: {bench} at {corner} printed no {name}")
    return found[name]


def applies(row, holes):
    # the tail criterion is an electron-mode figure
    return not (holes and row[1] == "tail")


def budget(folder):
    """Base figures and sensitivities per unit of each setting, for each mode."""
    result = {}
    for holes in (False, True):
        rows = [row for row in FIGURES if applies(row, holes)]
        base = {row[0]: figure(folder, "base", holes, row) for row in rows}
        slopes = {}
        for name, parameter, step, unit in CASES:
            per_unit = step / UNITS[unit]
            slopes[name] = {row[0]: (figure(folder, parameter, holes, row) - base[row[0]]) / per_unit
                            for row in rows}
        result[holes] = (rows, base, slopes)
    return result


# TARGETS that two settings are solved for: (figure, target)
TARGET_PAIR = (("CSA phase margin, ff_hot", 63.0), ("ToT, code -15, ss_hot", 190.0))


def target_point(base, slopes, settings=("Cf", "IB_KRUM")):
    """Moves of two settings that put both TARGET_PAIR figures on their targets, by the slopes.

    Returns the moves in each setting's unit and every figure that the moves give, or None
    where the two settings move the two figures in proportion.
    """
    matrix = np.array([[slopes[name][label] for name in settings] for label, _ in TARGET_PAIR])
    wanted = np.array([target - base[label] for label, target in TARGET_PAIR])
    if abs(np.linalg.det(matrix)) < 1e-12:
        return None
    moves = np.linalg.solve(matrix, wanted)
    figures = {label: value + sum(move * slopes[name][label] for move, name in zip(moves, settings))
               for label, value in base.items()}
    return dict(zip(settings, moves)), figures


# HEADROOM TABLE from the base case's headroom runs: (label, figure stem)
HEADROOM = (("VREF_KRUM", "vref_krum"),
            ("M_N overdrive, abs(Vgs) - abs(Vth)", "m_n_overdrive"),
            ("M2 Vds, LO less the tail", "m2_vds"),
            ("M2 margin beyond Vdsat", "m2_margin"),
            ("M1 margin beyond Vdsat", "m1_margin"),
            ("tail margin beyond Vdsat (upper device)", "tail_margin"),
            ("input cascode margin beyond Vdsat", "cascode_margin"))


def headroom_table(folder):
    header = ["mV at ss_cold, 1.62 V", "Electrons: idle", "in the pulse", "past the baseline",
              "Holes: idle", "in the pulse", "past the baseline"]
    found = {holes: run_figures(folder, "base", "headroom", "ss_cold", holes) for holes in (False, True)}
    body = []
    for label, stem in HEADROOM:
        cells = [label]
        for holes in (False, True):
            if stem == "vref_krum":
                cells += [f"{found[holes]['vref_krum_mv']:.0f}", "", ""]
                continue
            names = [f"{stem}_{when}_mv" for when in ("idle", "pulse", "undershoot")]
            missing = [name for name in names if name not in found[holes]]
            if missing:
                raise SystemExit(f"the headroom bench printed no {', '.join(missing)}")
            cells += [f"{found[holes][name]:.1f}" for name in names]
        body.append(cells)
    return table(header, body)


# ENC's 5 % target in each mode, and hole mode's, which its own split set lower
ENC_TARGET = {False: 171, True: 160}


def record(folder, path, commit=None):
    found = budget(folder)
    commit = commit or tree_commit()
    lines = [record_header("budget", SOURCE, f"the runs in {folder} on {commit}"), "",
             ".. Included by doc/design_review.rst.", "",
             f"Each setting was moved by one step from the tester's in both modes on {commit}, "
             "every block extracted (the headroom bench on the schematic, whose operating point is the "
             "extracted one's), and each figure's change is given per nA or per fF of the setting. "
             "The steps: " + ", ".join(f"{name} {step / UNITS[unit]:+g} {unit}"
                                       for name, _, step, unit in CASES) + ".", ""]
    for holes in (False, True):
        rows, base, slopes = found[holes]
        carrier = "h+" if holes else "e-"
        lines += ["**Holes (POL high)**" if holes else "**Electrons**", ""]
        header = ["Figure", "Tester's setting"] + [f"per {unit} of {name}" for name, _, _, unit in CASES]
        body = []
        for label, _, _, _, unit, decimals in rows:
            unit = carrier if unit == "e-" else unit
            cells = [f"{label} ({unit})" if unit else label, f"{base[label]:.{decimals}f}"]
            cells += [f"{slopes[name][label]:+.{decimals + 1}f}" for name, _, _, _ in CASES]
            body.append(cells)
        lines += table(header, body)
        point = target_point(base, slopes)
        if point is None:
            lines += ["Cf and IB_KRUM move the phase margin and ToT in proportion, so no pair of "
                      "moves puts both on their targets.", ""]
        else:
            moves, figures = point
            lines += [f"By these slopes, Cf {moves['Cf']:+.2f} fF and IB_KRUM {moves['IB_KRUM']:+.2f} nA "
                      f"put the CSA phase margin at ff_hot at {TARGET_PAIR[0][1]:.0f} deg and ToT at "
                      f"{TARGET_PAIR[1][1]:.0f} ns, and ENC at ss_hot then reaches "
                      f"{figures['ENC, ss_hot']:.1f} {carrier} (180 at most, {ENC_TARGET[holes]} "
                      f"the target) with the "
                      f"phase margin at ff_cold at {figures['CSA phase margin, ff_cold']:.1f} deg.", ""]
    lines += ["**Krummenacher headroom.** The headroom bench of the base case follows each "
              "device through a 6000-carrier pulse at code 0, with VTH tuned for 1000 carriers. Each figure is the idle value and the "
              "least in the pulse (OUT on the signal's side of its baseline) and past the baseline "
              "(the return's undershoot, or its overshoot with holes).", ""]
    lines += headroom_table(folder)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="step", required=True)
    run_parser = sub.add_parser("run")
    run_parser.add_argument("folder")
    run_parser.add_argument("--jobs", type=int, default=3)
    record_parser = sub.add_parser("record")
    record_parser.add_argument("folder")
    record_parser.add_argument("record")
    record_parser.add_argument("tree", nargs="?", help="the tree of runs that are written up again later")
    arguments = parser.parse_args()
    if arguments.step == "run":
        run(arguments.folder, arguments.jobs)
    else:
        record(arguments.folder, arguments.record, arguments.tree)


if __name__ == "__main__":
    main()
