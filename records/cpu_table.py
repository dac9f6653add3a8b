"""Table of CPU time a bench and a mode, from the run folders of one signoff run.

    python3 records/cpu_table.py build/signoff

A bench that runs ngspice through egrix/spice.py logs each process's CPU time; a plain deck
logs none, so its run is timed from its command line to the last file written, and marked as
wall time.
"""
import os
import re
import sys

TOOK = re.compile(r"^process took ([0-9.]+) s of CPU$")


def process_seconds(folder):
    """CPU seconds logged by every bench process under a run folder, or None."""
    total, found = 0.0, False
    for root, _, names in os.walk(folder):
        for name in names:
            if not name.endswith(".log"):
                continue
            with open(os.path.join(root, name), errors="replace") as handle:
                for line in handle:
                    match = TOOK.match(line.strip())
                    if match:
                        total += float(match.group(1))
                        found = True
    return total if found else None


def wall_seconds(folder):
    """From the command line that signoff writes as it starts a run to the last file written."""
    started = [os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder)
               if name.endswith(".cmd")]
    times = [os.path.getmtime(os.path.join(root, name))
             for root, _, names in os.walk(folder) for name in names]
    if not started:
        raise SystemExit(f"{folder} holds no command line of its run")
    return max(times) - min(started)


def runs(build):
    """(configuration, bench, mode, seconds, measured by CPU) for every run folder."""
    for config in sorted(os.listdir(build)):
        spec = os.path.join(build, config, "spec")
        if not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            if not os.path.isdir(os.path.join(spec, bench)):
                continue
            for run in sorted(os.listdir(os.path.join(spec, bench))):
                folder = os.path.join(spec, bench, run)
                if not os.path.isdir(folder):
                    continue
                mode = "holes" if "pol_1" in run else "electrons"
                seconds = process_seconds(folder)
                yield config, bench, mode, seconds if seconds is not None else wall_seconds(folder), \
                    seconds is not None


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_table.py BUILD_SIGNOFF_FOLDER")
    table = {}
    for config, bench, mode, seconds, cpu in runs(sys.argv[1]):
        row = table.setdefault((config, bench, mode), [0, 0.0, True])
        row[0] += 1
        row[1] += seconds
        row[2] &= cpu
    if not table:
        raise SystemExit(f"no run folders under {sys.argv[1]}")
    print("| Configuration | Bench | Mode | Runs | CPU-min | Timed by |")
    print("|---|---|---|---|---|---|")
    totals = {}
    for (config, bench, mode), (count, seconds, cpu) in sorted(table.items()):
        print(f"| {config} | {bench} | {mode} | {count} | {seconds / 60:.1f} | "
              f"{'process CPU' if cpu else 'wall'} |")
        totals[mode] = totals.get(mode, 0.0) + seconds
    for mode, seconds in sorted(totals.items()):
        print(f"| all | all | {mode} | | {seconds / 60:.1f} | |")


if __name__ == "__main__":
    main()
