import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix.bench import read_figures  # noqa: E402
from egrix.provenance import header  # noqa: E402

SOURCE = "records/island_trim_record.py"
PIXELS = 4
NEEDED = (["vth_mv", "vcal_target_mv", "search_charge_e", "codes_agree", "errors", "cpu_s",
           "seconds", "logic_cpu_s", "island_extracted", "injections", "cosim_notices"]
          + [f"{name}_pixel{pixel}" for pixel in range(PIXELS)
             for name in ("code", "out_of_range")])


def commit(out):
    """The checked-out commit, marked when tracked files other than the record differ from it."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              f":!{out}"], capture_output=True, text=True, check=True)
    return head.stdout.strip(), bool(changed.stdout.strip())


def signed(value):
    return "none" if value is None else f"{int(value):+d}"


def main():
    run, out = sys.argv[1], sys.argv[2]
    log = os.path.join(run, "spec", "island_trim", "tt", "command.log")
    if not os.path.exists(log):
        raise SystemExit(f"{log} is missing: the island_trim bench did not run")
    found = read_figures(log)
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise SystemExit(f"{log} lacks " + ", ".join(missing))
    head, dirty = commit(out)

    netlist = ("the island extracted whole from its layout" if found["island_extracted"]
               else "the island's schematic with the drawn blocks extracted")
    lines = [
        header("island-trim", SOURCE, f"the run in {os.path.normpath(run)} on {head[:7]}"), "",
        "Island trim search on transistors", "=================================", "",
        "The island's one trim search (rtl/egrix_island_search.sv) ran in Verilator through d_cosim "
        f"against the four pixels of the 2x2 island at tt, on {netlist}. It trimmed pixels 0 to 3 in "
        "turn with one injection a decision, because the transistor transient has no noise. Its "
        "inject, INJ_EN, trim and HIT lines passed through bridges with 1 kohm source resistance and "
        "500 ps edges, and VCAL_LO was raised by one LSB while check was high. The logic is the "
        "cosimulation wrapper (rtl/egrix_island_search_cosim.sv), built into a shared library by "
        "ngspice's vlnggen.", "",
        "Verilator's shim in d_cosim keeps no time of its own, so a clock edge delivered twice or "
        "lost after the analog solver steps back would go unreported. The bench therefore checks "
        "every edge of inject, check, INJ_EN and done against the tester's schedule, counted in "
        "clock cycles from pixel 0's INJ_EN rise and held to 5 ns, in addition to replaying each "
        "decision against HIT.", "",
        f"We tuned VTH for 1000 e- on pixel 0 at code 0 ({found['vth_mv']:.1f} mV), where 1000 e- "
        f"took a VCAL step of {found['vcal_target_mv']:.2f} mV. The search charge was "
        f"{found['search_charge_e']:.1f} e-.", "",
        "We then decided each pixel at the search charge on the codes next to the logic's code, "
        "in an ngspice process of its own and with its neighbours at the codes they held during its "
        "search. The bracket was widened until its lowest code fired and its highest did not. The "
        "sweep's code is the highest code at which the search charge fires, and a code agrees when "
        "the sweep gives the same code and range as the logic. The threshold is the injected charge "
        "at which the pixel fires at the logic's code.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Pixel", "     - Search code", "     - out_of_range", "     - Sweep code",
        "     - Sweep out of range", "     - Threshold (e-)"]
    for pixel in range(PIXELS):
        sweep = found.get(f"sweep_code_pixel{pixel}")
        in_range = found.get(f"sweep_in_range_pixel{pixel}")
        threshold = found.get(f"threshold_pixel{pixel}_e")
        lines += [f"   * - {pixel}", f"     - {signed(found[f'code_pixel{pixel}'])}",
                  f"     - {int(found[f'out_of_range_pixel{pixel}'])}", f"     - {signed(sweep)}",
                  f"     - {'none' if in_range is None else int(not in_range)}",
                  f"     - {'none' if threshold is None else f'{threshold:.1f}'}"]
    state = " with uncommitted changes" if dirty else ""
    lines += [
        "", f"The codes agree on {int(found['codes_agree'])} of {PIXELS} pixels. The logic injected "
        f"{int(found['injections'])} times, and the replay of its decisions and the schedule check "
        f"found {int(found['errors'])} errors. d_cosim reported {int(found['cosim_notices'])} times "
        "that the analog solver had stepped back behind the logic.", "",
        f"The run was made on commit {head}{state}. It took {found['cpu_s'] / 60:.1f} minutes of "
        f"CPU ({found['logic_cpu_s'] / 60:.1f} of them in the search's transient) and "
        f"{found['seconds'] / 60:.1f} minutes in all."]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    if found["errors"] or found["codes_agree"] != PIXELS:
        raise SystemExit("the logic and the sweeps disagree")


if __name__ == "__main__":
    main()
