import math
import multiprocessing
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.scurve import binomial_interval
from egrix.bench import (DECIDE, MAX_STEP, STEP_EDGE, STEP_TIME, THRESHOLD_HALF, Channel, emit,
                         environment, falling_steps, polarity_parameter)

THRESHOLD = 1000.0
CHARGE = 6000.0
WORKERS = 3              # one ngspice a worker
TOLERANCE = 0.10         # the second hit's threshold against the single hit's
START = 1.8              # the step source's level before the first hit, electrons
HOLE_START = 0.0         # the same for holes, whose steps rise

# DOUBLE PULSE
FIRST = STEP_TIME
INTERVALS = ([150e-9, 175e-9] + [dt * 1e-9 for dt in range(190, 400, 10)]
             + [dt * 1e-9 for dt in (425, 450, 500, 550, 600, 650, 700, 800, 900, 1000, 1200,
                                     1400, 1700, 2000)])
SECOND_HIGH = 20000.0    # carriers; a second hit that does not fire at this is not resolved
RESOLUTION_E = 2.0
REFINE_STEPS = 4         # bisections of the interval between the last grid point out of
                         # tolerance and the next one

# POISSON TRAINS
SEED = 2026
RATES = (0.25e6, 0.5e6, 0.75e6, 1.0e6, 1.5e6, 2.5e6)
HITS = 250               # counted hits a rate, after the warm-up
WARMUP = 40e-6           # hits in this span go uncounted while the slow loop takes up most of
                         # the train's mean current; the baseline still moves after it, and the
                         # record gives by how much
LEAD = 2e-6
TAIL = 2e-6
TRAIN_STEP = 10e-9
CHECK_RATE = 1.0e6       # the rate at which the train is also run at MAX_STEP
QUIET_GAP = 1.5e-6       # the return has rung down this long after a hit


# DOUBLE PULSE

def pair_points(first, interval, second, electrons_per_volt, holes=False):
    """PWL points of the step source for two hits, the second a given interval after the first.

    Electrons fall from START and holes rise from HOLE_START, as in train_steps.
    """
    level = HOLE_START if holes else START
    sign = -1 if holes else 1
    points = [(0.0, level)]
    for start, carriers in ((FIRST, first), (FIRST + interval, second)):
        points.append((start, level))
        level -= sign * carriers / electrons_per_volt
        points.append((start + STEP_EDGE, level))
    return points


def train_steps(hits, electrons_per_volt, holes=False):
    """Step source line for (time, carriers) hits in the run's mode."""
    if holes:
        return falling_steps(hits, electrons_per_volt, start=HOLE_START, holes=True)
    return falling_steps(hits, electrons_per_volt, start=START)


class Pair:
    """The channel with two steps, the second's charge and interval altered in place."""

    def __init__(self, task):
        os.environ["SIGNOFF_DIR"] = task["folder"]
        os.makedirs(task["folder"], exist_ok=True)
        self.electrons_per_volt = task["electrons_per_volt"]
        self.holes = task["holes"]
        hits = [(FIRST, CHARGE), (FIRST + 1e-6, CHARGE)]
        self.channel = Channel(f"rate pair {task['name']}", params={"vth": task["vth"]},
                               step=train_steps(hits, self.electrons_per_volt, self.holes))
        self.level = self.channel.vdd / 2

    def run(self, first, interval, second, stop=None, step=MAX_STEP):
        points = pair_points(first, interval, second, self.electrons_per_volt, self.holes)
        self.channel.spice.command("alter @vq[pwl] = [ "
                                   + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + " ]")
        start = FIRST + interval
        wave = self.channel.transient(stop=stop or start + DECIDE, step=step)
        rises = measure.crossings(wave["time"], wave["hit"], self.level, 1)
        if np.max(wave["hit"][wave["time"] < FIRST]) > self.level:
            raise measure.MeasureError("HIT is high before the first hit")
        if first and not np.any((rises > FIRST) & (rises < start)):
            raise measure.MeasureError(f"the first hit did not fire at {interval * 1e9:.0f} ns")
        if not first and np.any(rises < start):
            raise measure.MeasureError("HIT rose with no first hit")
        wave["fired"] = bool(np.any((rises >= start) & (rises <= start + DECIDE)))
        return wave

    def threshold(self, first, interval, near=None):
        """Second step's charge at which the second hit fires, or inf where it never does.

        The charge is the step's, in the channel's calibration, as the single hit's is. The
        source's integrated current after the second step also holds the charge that IN gives
        back as the first hit recovers (16 to 31 e- at 190 ns at tt), which
        Channel.injected_at takes off against a run without the second step. In hole mode the
        charges are holes.
        """
        record = {}

        def fires(electrons):
            if electrons not in record:
                record[electrons] = self.run(first, interval, electrons)["fired"]
            return record[electrons]

        if not fires(SECOND_HIGH):
            return math.inf, len(record)
        below, above = measure.bisect(fires, 0.0, SECOND_HIGH, RESOLUTION_E, 24, near=near)
        return 0.5 * (below + above), len(record)


def pair_worker(task):
    began = time.process_time()
    pair = Pair(task)
    result = {"kind": task["kind"], "name": task["name"], "points": []}
    near = task["near"]
    if task["kind"] == "single":
        value, runs = pair.threshold(0.0, task["intervals"][0], near=near)
        result["points"].append((task["intervals"][0], value, runs))
    elif task["kind"] == "grid":
        for interval in task["intervals"]:
            value, runs = pair.threshold(CHARGE, interval, near=near)
            result["points"].append((interval, value, runs))
    elif task["kind"] == "refine":
        failing, passing = task["intervals"]
        for _ in range(REFINE_STEPS):
            middle = 0.5 * (failing + passing)
            value, runs = pair.threshold(CHARGE, middle, near=near)
            result["points"].append((middle, value, runs))
            if within(value, task["single"]):
                passing = middle
            else:
                failing = middle
        result["bracket"] = (failing, passing)
        # waveforms at the resolution, the second hit at full charge and just above threshold
        waves = {}
        for label, second in (("full", CHARGE), ("near", 1.02 * task["single"])):
            wave = pair.run(CHARGE, passing, second, stop=FIRST + passing + 1.5e-6)
            waves[f"{label}_time"], waves[f"{label}_out"] = wave["time"], wave["xdut.out"]
            waves[f"{label}_hit"] = wave["hit"]
        np.savez(os.path.join(task["folder"], "pair_waves.npz"), interval=passing, **waves)
        result["waves"] = os.path.join(task["folder"], "pair_waves.npz")
    result["cpu_s"] = time.process_time() - began
    return result


def within(value, single):
    return math.isfinite(value) and abs(value / single - 1) <= TOLERANCE


# POISSON TRAINS

def train_times(rate):
    """Hit times of a train at a mean rate: the same seeded intervals scaled by the rate."""
    warmup = math.ceil(WARMUP * rate)
    intervals = np.random.default_rng(SEED).exponential(1.0, warmup + HITS) / rate
    times = LEAD + np.cumsum(intervals)
    return times, warmup


def train_worker(task):
    began = time.process_time()
    os.environ["SIGNOFF_DIR"] = task["folder"]
    os.makedirs(task["folder"], exist_ok=True)
    times, warmup = train_times(task["rate"])
    hits = [(start, CHARGE) for start in times]
    channel = Channel(f"rate train {task['name']}", params={"vth": task["vth"]},
                      step=train_steps(hits, task["electrons_per_volt"], task["holes"]),
                      save=("hit", "xdut.out"))
    level = channel.vdd / 2
    wave = channel.transient(stop=times[-1] + TAIL, step=task["step"])
    t, hit, out = wave["time"], wave["hit"], wave["xdut.out"]
    edges = measure.pulses(t, hit, level)
    if edges and edges[0][0] < times[0]:
        raise measure.MeasureError("HIT rose before the train")

    # the counted span opens at the first hit after the warm-up that follows a quiet gap, so
    # every edge inside it belongs to a hit inside it
    gaps = np.diff(times)
    opening = warmup + int(np.argmax(gaps[warmup - 1:] > QUIET_GAP)) if warmup else 0
    if opening and not gaps[opening - 1] > QUIET_GAP:
        raise measure.MeasureError("no quiet gap after the warm-up")
    begin = times[opening] - STEP_EDGE
    rises = np.array([rise for rise, _ in edges])
    injected = len(times) - opening
    counted = int(np.count_nonzero(rises > begin))

    np.savez(os.path.join(task["folder"], "train.npz"), time=t, hit=hit, out=out, times=times)
    return {"kind": "train", "name": task["name"], "rate": task["rate"], "step": task["step"],
            "injected": injected, "counted": counted, "span": float(times[-1] - begin),
            "total_injected": len(times), "total_counted": len(edges), "warmup": opening,
            "points": int(t.size),
            "cpu_s": time.process_time() - began}


# TUNING

def tune_worker(task):
    began = time.process_time()
    os.environ["SIGNOFF_DIR"] = task["folder"]
    os.makedirs(task["folder"], exist_ok=True)
    channel = Channel("rate: threshold")
    vth = channel.tune_threshold(THRESHOLD)
    single = channel.threshold(near=(THRESHOLD - THRESHOLD_HALF, THRESHOLD + THRESHOLD_HALF))
    return {"kind": "tune", "vth": vth, "electrons_per_volt": channel.electrons_per_volt,
            "channel_threshold": single, "cpu_s": time.process_time() - began}


def worker(task):
    return {"tune": tune_worker, "train": train_worker}.get(task["kind"], pair_worker)(task)


def run(tasks):
    context = multiprocessing.get_context("spawn")
    with context.Pool(min(WORKERS, len(tasks)), maxtasksperchild=1) as pool:
        return pool.map(worker, tasks, chunksize=1)


# STATISTICS

def dead_time_fit(rates, losses, injected):
    """Dead time of the non-paralysable and paralysable models, least squares on the losses
    weighted by their binomial variance, with the chi-square of each."""
    models = {"non_paralysable": lambda n, tau: n * tau / (1 + n * tau),
              "paralysable": lambda n, tau: 1 - np.exp(-n * tau)}
    found = {}
    for name, law in models.items():
        grid = np.linspace(1e-9, 2e-6, 20001)
        predicted = law(rates[None, :], grid[:, None])
        variance = np.maximum(predicted * (1 - predicted), 1e-4) / injected[None, :]
        chi = np.sum((losses[None, :] - predicted) ** 2 / variance, axis=1)
        best = int(np.argmin(chi))
        found[name] = (float(grid[best]), float(chi[best]))
    return found


def crossing_rate(rates, losses, level=TOLERANCE):
    """Rate at which the loss first reaches level, interpolated linearly between rates."""
    above = np.nonzero(losses >= level)[0]
    if not above.size or above[0] == 0:
        raise SystemExit(f"the rates do not bracket {100 * level:.0f} % loss")
    index = above[0]
    r0, r1, l0, l1 = rates[index - 1], rates[index], losses[index - 1], losses[index]
    return r0 + (level - l0) * (r1 - r0) / (l1 - l0)


# MAIN

def main():
    began = time.time()
    folder = environment("SIGNOFF_DIR")

    holes = bool(polarity_parameter())
    unit = "h+" if holes else "e-"

    tune = run([{"kind": "tune", "folder": os.path.join(folder, "tune")}])[0]
    vth, electrons_per_volt = tune["vth"], tune["electrons_per_volt"]
    base = {"vth": vth, "electrons_per_volt": electrons_per_volt, "holes": holes}
    near = (THRESHOLD - THRESHOLD_HALF, THRESHOLD + THRESHOLD_HALF)

    # the trains first, the longest at the front
    tasks = [dict(base, kind="train", name="check", rate=CHECK_RATE, step=MAX_STEP,
                  folder=os.path.join(folder, "train_check"))]
    tasks += [dict(base, kind="train", name=f"{rate / 1e6:g}MHz", rate=rate, step=TRAIN_STEP,
                   folder=os.path.join(folder, f"train_{rate / 1e6:g}MHz")) for rate in RATES]
    tasks.append(dict(base, kind="single", name="single", intervals=[1e-6], near=near,
                      folder=os.path.join(folder, "single")))
    for index, share in enumerate(np.array_split(np.array(INTERVALS), 6)):
        tasks.append(dict(base, kind="grid", name=f"grid{index}", intervals=list(share),
                          near=near, folder=os.path.join(folder, f"grid{index}")))
    results = [tune] + run(tasks)

    single = next(result for result in results if result["kind"] == "single")["points"][0][1]
    grid = sorted(point for result in results if result["kind"] == "grid"
                  for point in result["points"])

    # RESOLUTION
    failing = [index for index, (interval, value, _) in enumerate(grid)
               if not within(value, single)]
    if not failing:
        raise SystemExit("the second hit is within tolerance at the shortest interval")
    last = failing[-1]
    if last == len(grid) - 1:
        raise SystemExit("the second hit is out of tolerance at the longest interval")
    refine = run([dict(base, kind="refine", name="refine", single=single, near=near,
                       intervals=(grid[last][0], grid[last + 1][0]),
                       folder=os.path.join(folder, "refine"))])[0]
    results.append(refine)
    points = sorted(grid + refine["points"])
    resolution = refine["bracket"][1]

    print(f"single-hit threshold in the pair's deck: {single:.1f} {unit}, "
          f"the channel bench's: {tune['channel_threshold']:.1f} {unit}")
    print(f"interval (ns)  second threshold ({unit})  against single  decisions")
    for interval, value, runs in points:
        ratio = f"{100 * (value / single - 1):+7.1f} %" if math.isfinite(value) else "   none"
        shown = f"{value:10.1f}" if math.isfinite(value) else " not fired"
        print(f"{interval * 1e9:12.1f}  {shown:>21}  {ratio:>14}  {runs:9d}")

    # COUNT RATE
    trains = sorted((result for result in results if result["kind"] == "train"
                     and result["name"] != "check"), key=lambda result: result["rate"])
    check = next(result for result in results
                 if result["kind"] == "train" and result["name"] == "check")
    same = next(result for result in trains if result["rate"] == CHECK_RATE)
    injected = np.array([result["injected"] for result in trains], float)
    counted = np.array([result["counted"] for result in trains], float)
    rates = injected / np.array([result["span"] for result in trains])
    losses = 1 - counted / injected
    if np.any(losses < 0):
        raise SystemExit("a train counted more edges than hits")
    print("mean rate (MHz)  injected rate (MHz)  injected  counted  loss  95 % interval")
    intervals = []
    for result, rate, loss in zip(trains, rates, losses):
        low, high = binomial_interval(result["injected"] - result["counted"], result["injected"])
        intervals.append((low, high))
        print(f"{result['rate'] / 1e6:15.2f}  {rate / 1e6:19.3f}  {result['injected']:8d}  "
              f"{result['counted']:7d}  {100 * loss:4.1f}  {100 * low:.1f} to {100 * high:.1f} %")
    print(f"at {CHECK_RATE / 1e6:g} MHz: {same['counted']} of {same['injected']} counted at "
          f"{TRAIN_STEP * 1e9:g} ns, {check['counted']} of {check['injected']} at "
          f"{MAX_STEP * 1e9:g} ns")
    fits = dead_time_fit(rates, losses, injected)
    for name, (tau, chi) in fits.items():
        print(f"{name} dead time {tau * 1e9:.1f} ns, chi-square {chi:.2f} on {len(rates) - 1} "
              "degrees of freedom")
    rate_10 = crossing_rate(rates, losses)

    emit("single_threshold_e", single)
    emit("channel_threshold_e", tune["channel_threshold"])
    emit("vth_mv", 1e3 * vth)
    emit("resolution_ns", 1e9 * resolution)
    emit("resolution_failing_ns", 1e9 * refine["bracket"][0])
    emit("rate_10pct_mhz", rate_10 / 1e6)
    for name, (tau, chi) in fits.items():
        emit(f"dead_time_{name}_ns", 1e9 * tau)
        emit(f"chi_square_{name}", chi)
    emit("check_counted", check["counted"])
    emit("check_counted_train_step", same["counted"])
    cpu = sum(result["cpu_s"] for result in results)
    emit("worker_cpu_s", cpu)
    emit("wall_s", time.time() - began)

    np.savez(os.path.join(folder, "rate_record.npz"),
             pol=int(holes), single=single, channel_threshold=tune["channel_threshold"], vth=vth,
             electrons_per_volt=electrons_per_volt,
             intervals=np.array([point[0] for point in points]),
             thresholds=np.array([point[1] for point in points]),
             decisions=np.array([point[2] for point in points]),
             refined=np.array([point[0] in [p[0] for p in refine["points"]] for point in points]),
             resolution=resolution, resolution_failing=refine["bracket"][0],
             nominal_rates=np.array([result["rate"] for result in trains]), rates=rates,
             injected=injected, counted=counted, losses=losses, loss_intervals=np.array(intervals),
             warmup=np.array([result["warmup"] for result in trains]),
             total_injected=np.array([result["total_injected"] for result in trains]),
             total_counted=np.array([result["total_counted"] for result in trains]),
             check=np.array([check["injected"], check["counted"], same["injected"], same["counted"]]),
             check_cpu=np.array([check["cpu_s"], same["cpu_s"]]),
             train_cpu=np.array([result["cpu_s"] for result in trains]),
             rate_10=rate_10, fits=np.array([fits["non_paralysable"], fits["paralysable"]]),
             worker_cpu=cpu, waves=refine["waves"],
             settings=np.array([CHARGE, THRESHOLD, SEED, HITS, WARMUP, TRAIN_STEP, MAX_STEP,
                                DECIDE, SECOND_HIGH, RESOLUTION_E, TOLERANCE, QUIET_GAP]))


if __name__ == "__main__":
    main()
