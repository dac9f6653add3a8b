import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "egrix_trim_search"
CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class Missing(Exception):
    pass


def read(path):
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return path.read_text()


# ROUTE
def route_violations(logs):
    metrics = json.loads(read(logs / "5_2_route.json"))
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise Missing(f"{key} is missing or not a count")
        total += value
    return total


# SLACK
def corner_slack(reports, check, corner):
    text = read(reports / "6_corners.rpt")
    sections = re.split(r"^== (\w+ \w+)$", text, flags=re.M)
    bodies = dict(zip(sections[1::2], sections[2::2]))
    body = bodies.get(f"{check} {corner}")
    if body is None:
        raise Missing(f"no {check} section for the {corner} corner")

    # Every path printed must be timed at the corner of its section.
    stated = re.findall(r"^Corner: (\w+)$", body, flags=re.M)
    slacks = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)$", body, flags=re.M)
    if not slacks or len(stated) != len(slacks) or set(stated) != {corner}:
        raise Missing(f"the {check} paths at the {corner} corner cannot be read")
    return min(float(value) for value in slacks)


# CONSTRAINTS AS APPLIED
def derate_pct(sdc):
    derates = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(values) != 1 or len(flags & {"-early", "-late"}) != 1:
            raise Missing(f"derate not understood: {line.strip()}")
        if flags - {"-early", "-late", "-cell_delay", "-net_delay"}:
            raise Missing(f"derate on only part of the paths: {line.strip()}")
        edge = "early" if "-early" in flags else "late"
        kinds = flags & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        for kind in kinds:
            derates[edge, kind] = float(values[0])

    margins = []
    for edge, sign in (("early", -1), ("late", 1)):
        for kind in ("-cell_delay", "-net_delay"):
            if (edge, kind) not in derates:
                raise Missing(f"no {edge} derate on {kind[1:]}")
            margins.append(sign * (derates[edge, kind] - 1) * 100)
    return min(margins)


def period_ns(sdc):
    periods = re.findall(
        rf"^create_clock\s.*-period\s+({NUMBER})\s+\[get_ports \{{?clk\}}?\]\s*$", sdc, flags=re.M)
    if len(periods) != 1:
        raise Missing("no single clock on the clk port")
    return float(periods[0])


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"

    # RUN
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(work)],
                                cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    children = os.times()
    print(f"flow ran for {wall:.0f} s wall and {children.children_user + children.children_system:.0f} s CPU")
    if result.returncode != 0:
        print("".join(read(log).splitlines(keepends=True)[-40:]), file=sys.stderr)
        print(f"flow: ORFS stopped with exit code {result.returncode}, log in {log}", file=sys.stderr)
        return 1

    # FIGURES
    stage = Path("sky130hd") / DESIGN / "base"
    logs, reports, results = (work / folder / stage for folder in ("logs", "reports", "results"))
    figures = [("route_violations", lambda: route_violations(logs))]
    for corner in CORNERS:
        for check in ("setup", "hold"):
            figures.append((f"{check}_slack_{corner}_ns",
                            lambda check=check, corner=corner: corner_slack(reports, check, corner)))
    figures.append(("derate_pct", lambda: derate_pct(read(results / "6_final.sdc"))))
    figures.append(("period_ns", lambda: period_ns(read(results / "6_final.sdc"))))

    failed = False
    for name, measure in figures:
        try:
            value = measure()
        except (Missing, ValueError) as error:
            print(f"flow: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
