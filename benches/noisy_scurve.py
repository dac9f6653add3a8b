import math
import multiprocessing
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure, model, scurve
from egrix.bench import STEP_EDGE, THRESHOLD_HALF, Channel, emit, environment, noise_densities

THRESHOLD = 1000.0
INJECTIONS = 1400        # the width within 4 % at 1.6 widths either side, with a margin
WORKERS = 6              # one noise record, one run folder and one ngspice a worker, about
                         # 0.6 GB each beside the rest of CI
SEED = 20620
RECORD_STEP = 10e-9      # records up to RECORD_UPPER; a 2 ns record costs sixteen times the CPU
RECORD_UPPER = 25e6      # the discriminator's own density rises above it as its gain falls
MAX_STEP = 10e-9        # the record's own step: 0 of 150 decisions differ from a 5 ns step
FREE_STEP = 20e-9       # the noise-free train's 50 % point moves under 1 e- from its value at 5 ns
LEAD = 5e-6              # from the operating point to the first injection
SPACING = 1.4e-6         # injection to injection: the return has rung down to 10 uV by then
RETURN = 0.5e-6          # the charge goes back this long after it came, as INJ's fall does
WINDOW = 0.45e-6         # a hit rising this long after the injection counts
VTH_RESISTANCE = 1e3     # Rth of the bench sources; the VTH record is driven as its Norton current
# noise hits: the threshold in CI, about 2.4 widths at tt, and those of make scurve in ENCs
RECORD_WIDTHS = (2.5, 3.0)
QUIET_HITS = 200         # the quiet record is sized for this many at the predicted rate
QUIET_SPAN = (160e-6, 4e-3)  # the quiet record of all workers together, least and most


# TRAIN

def train_source(charges, times, electrons_per_volt, node="q_src"):
    """The step source: each charge in at its time and back RETURN later."""
    level = 1.2
    points = [(0.0, level)]
    for electrons, start in zip(charges, times):
        drop = electrons / electrons_per_volt
        points += [(start, level), (start + STEP_EDGE, level - drop),
                   (start + RETURN, level - drop), (start + RETURN + STEP_EDGE, level)]
    rows = [" ".join(f"{t:.9g} {v:.9g}" for t, v in points[index:index + 4])
            for index in range(0, len(points), 4)]
    return f"Vq {node} 0 PWL(" + "\n+ ".join(rows) + ")"


def noise_sources(folder, name, density, span, seeds):
    """filesource lines that add the seeded records at the charge source and at VTH."""
    points = int(math.ceil(span / RECORD_STEP)) + 1
    lines = []
    for key, seed in zip(("charge", "vth"), seeds):
        record = scurve.noise_record(density["frequency"], density[key], RECORD_STEP, points, seed,
                                     upper_hz=RECORD_UPPER, linear=True)
        path = os.path.join(folder, f"{name}_{key}_noise.txt")
        scurve.write_record(path, RECORD_STEP, record)
        lines.append(path)
    charge_file, vth_file = lines
    return (f"Aqnoise [%vd(q_src q_raw)] charge_noise\n"
            f".model charge_noise filesource(file=\"{charge_file}\" amploffset=[0] amplscale=[1])",
            f"Avthnoise [%id(0 VTH)] vth_noise\n"
            f".model vth_noise filesource(file=\"{vth_file}\" amploffset=[0] "
            f"amplscale=[{1 / VTH_RESISTANCE:g}])")


def decisions(wave, times, level):
    """Whether HIT rose within the window of each injection, and the hits outside every window."""
    rises = measure.crossings(wave["time"], wave["hit"], level, 1)
    fired = np.array([np.any((rises >= start) & (rises <= start + WINDOW)) for start in times])
    inside = np.zeros(rises.shape, bool)
    for start in times:
        inside |= (rises >= start) & (rises <= start + WINDOW)
    high = [float(np.interp(start, wave["time"], wave["hit"])) > level for start in times]
    return fired, int(np.count_nonzero(~inside)), int(np.count_nonzero(high))


def worker(task):
    """One worker's share of the train with its own records, the same train noise-free, and
    a quiet record at the quiet threshold."""
    began = time.process_time()
    folder = task["folder"]
    os.makedirs(folder, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = folder
    times = LEAD + SPACING * np.arange(len(task["charges"]))
    stop = times[-1] + SPACING
    charge_line, vth_line = noise_sources(folder, "train", task["density"], stop, task["seeds"][:2])
    step = train_source(task["charges"], times, task["electrons_per_volt"], node="q_raw")
    channel = Channel(f"scurve worker {task['index']}", step=step + "\n" + charge_line,
                      extra=vth_line, params={"vth": task["vth"]}, save=("hit", "xdut.out"))
    level = channel.vdd / 2
    result = {"index": task["index"]}

    wave = channel.transient(stop=stop, step=MAX_STEP)
    result["fired"], result["strays"], result["high"] = decisions(wave, times, level)
    np.savez(os.path.join(folder, "train.npz"), time=wave["time"], hit=wave["hit"],
             out=wave["xdut.out"])

    channel.load(step=train_source(task["charges"], times, task["electrons_per_volt"]), extra="")
    wave = channel.transient(stop=stop, step=FREE_STEP)
    result["free"], result["free_strays"], _ = decisions(wave, times, level)

    result["quiet"] = []
    for number, (vth_quiet, span) in enumerate(zip(task["vth_quiet"], task["quiet_span"])):
        quiet_stop = LEAD + span
        seeds = task["seeds"][2 + 2 * number:4 + 2 * number]  # a record of its own at each level
        charge_line, vth_line = noise_sources(folder, f"quiet{number}", task["density"],
                                              quiet_stop, seeds)
        channel.params["vth"] = vth_quiet
        channel.load(step="Vq q_raw 0 1.2\n" + charge_line, extra=vth_line)
        wave = channel.transient(stop=quiet_stop, step=MAX_STEP)
        hits, counted = scurve.count_hits(wave["time"], wave["hit"], level, start=LEAD)
        result["quiet"].append((hits, counted, float(np.std(wave["xdut.out"][wave["time"] > LEAD]))))
        np.savez(os.path.join(folder, f"quiet{number}.npz"), time=wave["time"], hit=wave["hit"],
                 out=wave["xdut.out"])
    result["cpu_s"] = time.process_time() - began
    return result


def run_workers(tasks):
    context = multiprocessing.get_context("spawn")
    with context.Pool(len(tasks), maxtasksperchild=1) as pool:
        return pool.map(worker, tasks, chunksize=1)


def main():
    began = time.process_time()
    folder = environment("SIGNOFF_DIR")
    print("scurve: the noise records are estimates from .noise, driven as seeded sources")
    channel = Channel("scurve: thresholds and noise densities")

    # NOISE-FREE THRESHOLDS of a single pulse
    vth = channel.tune_threshold(THRESHOLD)
    single = channel.threshold(near=(THRESHOLD - THRESHOLD_HALF, THRESHOLD + THRESHOLD_HALF))
    electrons_per_volt = channel.electrons_per_volt
    density = noise_densities(channel)
    gain = channel_gain(channel)
    enc = measure.enc(density["frequency"], density["out"], gain)

    # QUIET THRESHOLDS, at 2.5 and 3 ENC for make scurve
    if os.environ.get("SIGNOFF_SCURVE_RECORD"):
        levels = [round(widths * enc) for widths in RECORD_WIDTHS]
    else:
        levels = [scurve.QUIET_THRESHOLD_E]
    vth_quiet = [channel.tune_threshold(level) for level in levels]
    channel.set(vth=vth)
    emit("enc_e", enc)
    emit("disc_own_uv", 1e6 * scurve.band_rms(density["frequency"], density["vth"],
                                               density["frequency"][0], RECORD_UPPER))
    # the charges are placed by the ENC, which the width follows within a few percent at tt
    predicted = enc

    # TRAIN
    charges = scurve.charge_plan(single, predicted, INJECTIONS, SEED)
    shares = np.array_split(charges, WORKERS)
    # Rice's rate of OUT's own noise in the records' band, which overstates the count about
    # twofold at tt, so the record is sized for twice the hits that it needs
    band = np.where(density["frequency"] <= RECORD_UPPER, density["out"], 0.0)
    sigma, slope = model.decision_moments(density["frequency"], band, 10 * RECORD_UPPER)
    rates = [model.crossing_hz(sigma, slope) * math.exp(-0.5 * (level * gain / sigma) ** 2)
             for level in levels]
    quiet_span = [float(np.clip(QUIET_HITS / rate, *QUIET_SPAN)) / WORKERS for rate in rates]
    tasks = [{"index": index, "folder": os.path.join(folder, f"worker{index}"),
              "charges": share, "density": density, "vth": vth, "vth_quiet": vth_quiet,
              "electrons_per_volt": electrons_per_volt, "quiet_span": quiet_span,
              "seeds": tuple(SEED + 8 * index + offset for offset in range(1, 7))}
             for index, share in enumerate(shares)]
    channel.spice.command("destroy all")
    results = run_workers(tasks)
    train = quiet = results

    fired = np.concatenate([result["fired"] for result in train])
    free = np.concatenate([result["free"] for result in train])
    mu, width, mu_error, width_error = scurve.fit_s_curve(charges, fired)
    free_point, free_half = scurve.step_point(charges, free)

    emit("injections", charges.size)
    emit("single_threshold_e", single)
    emit("fifty_e", mu)
    emit("fifty_error_e", mu_error)
    emit("width_e", width)
    emit("width_error_pct", 100 * width_error / width)
    emit("noise_free_fifty_e", free_point)
    emit("noise_free_resolution_e", free_half)
    emit("offset_e", mu - free_point)
    emit("width_over_enc", width / enc)
    emit("strays", sum(result["strays"] for result in train))
    emit("already_high", sum(result["high"] for result in train))
    emit("noise_free_strays", sum(result["free_strays"] for result in train))
    counts = []
    for number, (level, rate) in enumerate(zip(levels, rates)):
        hits = sum(result["quiet"][number][0] for result in quiet)
        counted = sum(result["quiet"][number][1] for result in quiet)
        low, high = scurve.poisson_interval(hits)
        name = ("quiet", "second")[number]
        emit(f"{name}_threshold_e", level)
        emit(f"{name}_hits", hits)
        emit(f"{name}_rate_hz", hits / counted)
        emit(f"{name}_rate_low_hz", low / counted)
        emit(f"{name}_rate_high_hz", high / counted)
        emit(f"{name}_out_rice_hz", rate)
        counts.append((level, hits, counted))
    emit("quiet_out_rms_uv", 1e6 * float(np.mean([result["quiet"][0][2] for result in quiet])))
    emit("out_rms_uv", 1e6 * measure.integrated_noise(density["frequency"], density["out"]))
    np.savez(os.path.join(folder, "scurve_record.npz"), charges=charges, fired=fired, free=free,
             fit=np.array([mu, width, mu_error, width_error]), noise_free=free_point, enc=enc,
             counts=np.array(counts), **{f"density_{key}": value for key, value in density.items()})
    emit("worker_cpu_s", sum(result["cpu_s"] for result in results))
    emit("cpu_s", time.process_time() - began)


def channel_gain(channel):
    """Peak OUT per electron of a small step, as the noise bench takes it."""
    wave = channel.hit_at(500.0)
    before = wave["time"] < 90e-9
    return (float(np.max(wave["xdut.out"])) - float(np.mean(wave["xdut.out"][before]))) / wave["electrons"]


if __name__ == "__main__":
    main()
