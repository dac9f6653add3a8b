import math
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402
from scipy.stats import chi2  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure  # noqa: E402
from egrix.bench import STEP_EDGE, STEP_TIME, read_figures  # noqa: E402
from egrix.population import tree_commit  # noqa: E402
from egrix.provenance import header  # noqa: E402

SOURCE = "records/rate_record.py"
LEAD = 2e-6              # the trains' first hit is drawn from here, as in benches/rate.py
FIGURES = ("single_threshold_e", "channel_threshold_e", "vth_mv", "resolution_ns",
           "resolution_failing_ns", "rate_10pct_mhz", "dead_time_non_paralysable_ns",
           "dead_time_paralysable_ns", "chi_square_non_paralysable", "chi_square_paralysable",
           "check_counted", "check_counted_train_step", "worker_cpu_s", "wall_s")
PASSED = 1e-3            # volts past the baseline that count as a return's undershoot or overshoot

# WORDS of each mode
ELECTRONS = {"holes": False, "unit": "e-", "sign": 1, "source": "falls", "passes": "undershoots",
             "stem": "rate", "title": "Double-pulse resolution and count rate on transistors"}
HOLES = {"holes": True, "unit": "h+", "sign": -1, "source": "rises", "passes": "overshoots",
         "stem": "rate_holes",
         "title": "Double-pulse resolution and count rate in hole mode on transistors"}


def load(root):
    """The run's folder, figures and record, and the words of its mode."""
    runs = os.path.join(root, "spec", "rate")
    names = sorted(os.listdir(runs)) if os.path.isdir(runs) else []
    if len(names) != 1:
        raise SystemExit(f"{runs}: {len(names)} runs of the rate bench, not one")
    folder = os.path.join(runs, names[0])
    figures = read_figures(os.path.join(folder, "command.log"))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"{folder}: no {', '.join(missing)}")
    record = np.load(os.path.join(folder, "rate_record.npz"))
    # records from before hole mode hold no POL, and they are all of electrons
    words = HOLES if "pol" in record.files and int(record["pol"]) else ELECTRONS
    return folder, figures, record, words


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def threshold_rows(record):
    single = float(record["single"])
    rows = []
    for interval, value, decisions, refined in zip(record["intervals"], record["thresholds"],
                                                   record["decisions"], record["refined"]):
        name = f"{interval * 1e9:.1f}" + (" (refined)" if refined else "")
        if math.isfinite(value):
            rows.append([name, f"{value:.0f}", f"{100 * (value / single - 1):+.1f} %",
                         f"{decisions:d}"])
        else:
            rows.append([name, "not counted", "none", f"{decisions:d}"])
    return rows


def baseline_shifts(folder, nominal, warmup, quiet_gap, lead):
    """OUT before quiet hits less OUT before the first, in the last half of the warm-up and in
    the counted span, from the train's own record."""
    train = np.load(os.path.join(folder, f"train_{nominal / 1e6:g}MHz", "train.npz"))
    times = train["times"]
    quiet = times[np.concatenate([[True], np.diff(times) > quiet_gap])]
    baseline = np.interp(quiet - 1e-9, train["time"], train["out"]) - float(
        np.interp(times[0] - 1e-9, train["time"], train["out"]))
    late = (quiet > lead + warmup / 2) & (quiet <= lead + warmup)
    after = quiet > lead + warmup
    if not np.any(late) or not np.any(after):
        raise SystemExit(f"train at {nominal / 1e6:g} MHz: no quiet hit to read the baseline")
    return float(np.mean(baseline[late])), float(np.mean(baseline[after]))


def rate_rows(folder, record):
    settings = record["settings"]
    rows, drifts = [], []
    for nominal, rate, injected, counted, loss, (low, high) in zip(
            record["nominal_rates"], record["rates"], record["injected"], record["counted"],
            record["losses"], record["loss_intervals"]):
        late, after = baseline_shifts(folder, nominal, settings[4], settings[11], LEAD)
        drifts.append((late, after, nominal))
        rows.append([f"{nominal / 1e6:g}", f"{rate / 1e6:.3f}", f"{injected:.0f}",
                     f"{counted:.0f}", f"{100 * loss:.1f}",
                     f"{100 * low:.1f} to {100 * high:.1f}",
                     f"{1e3 * late:+.1f}", f"{1e3 * after:+.1f}"])
    return rows, drifts


def shift_sign(drifts):
    """-1 where the trains lowered OUT's baseline in the counted span, +1 where they raised it."""
    return -1 if np.mean([after for _, after, _ in drifts]) < 0 else 1


def drift_text(drifts, record):
    """Whether the baseline had settled when the count began."""
    sign = shift_sign(drifts)
    drift, nominal = max((sign * (after - late), nominal) for late, after, nominal in drifts)
    furthest = max(sign * after for _, after, _ in drifts)
    if drift < 0.5e-3:
        return ("The baseline moved by less than 0.5 mV from the late warm-up to the counted "
                "span at every rate, so it had settled before the count began.")
    spans = record["injected"] / record["rates"]
    moving, side = ("falling", "low") if sign < 0 else ("rising", "high")
    return (f"The baseline was still {moving} during the count, by up to {1e3 * drift:.1f} mV "
            f"more in the counted span than in the late warm-up (at {nominal / 1e6:g} MHz), "
            "because the slow loop had not settled within these trains. The losses are "
            f"therefore those of the first {1e6 * spans.min():.0f} to {1e6 * spans.max():.0f} us "
            f"of a beam after the warm-up, with OUT's baseline up to {1e3 * furthest:.0f} mV "
            f"{side}.")


def return_text(record, words):
    """What the first hit's return does before the second step of the pair at the resolution."""
    waves = np.load(str(record["waves"]))
    time, out = waves["full_time"], waves["full_out"]
    before = time < STEP_TIME + float(waves["interval"]) - STEP_EDGE
    shape = measure.pulse_return(time[before], out[before], STEP_TIME, words["sign"])
    if shape["undershoot"] > PASSED:
        return f"{words['passes']} the baseline and rings back before OUT settles"
    return "brings OUT back to the baseline without passing it"


def margins(record):
    """A sentence on the closest approach to the tolerance beyond the resolution and on the
    longest intervals."""
    single = float(record["single"])
    intervals, thresholds = record["intervals"], record["thresholds"]
    beyond = intervals > float(record["resolution"])
    deviation = 100 * (thresholds / single - 1)
    worst = int(np.argmax(np.where(beyond, np.abs(deviation), -1.0)))
    tail = deviation[-3:]
    text = (f"Beyond the resolution the second threshold comes closest to the tolerance at "
            f"{intervals[worst] * 1e9:.0f} ns ({deviation[worst]:+.1f} %). At the three longest "
            f"intervals ({intervals[-3] * 1e9:.0f} to {intervals[-1] * 1e9:.0f} ns) it is ")
    if np.max(np.abs(tail)) < 1.0:
        return text + "within 1 % of the single hit's."
    spread = (f"{tail.min():+.1f} %" if abs(tail.max() - tail.min()) < 0.05
              else f"{tail.min():+.1f} to {tail.max():+.1f} %")
    return text + (f"{spread} off the single hit's, and the grid does not reach the interval "
                   "where that offset ends.")


def fit_text(chi_np, chi_p, degrees, better):
    limit = chi2.ppf(0.95, degrees)
    consistent = [name for name, chi in (("non-paralysable", chi_np), ("paralysable", chi_p))
                  if chi <= limit]
    if len(consistent) == 2:
        return (f"Both are consistent with the counts (chi-square below about {limit:.1f}, "
                f"the 95 % point), and the {better} model fits a little better.")
    if consistent:
        return (f"Only the {consistent[0]} model is consistent with the counts (chi-square "
                f"below about {limit:.1f}, the 95 % point).")
    return (f"Neither model is consistent with the counts (chi-square above about "
            f"{limit:.1f}, the 95 % point), so the dead times are only a summary.")


def first_width(record):
    """ToT of the first hit in the pair's record at the resolution."""
    waves = np.load(str(record["waves"]))
    edges = measure.pulses(waves["full_time"], waves["full_hit"], 0.9)
    if len(edges) != 2:
        raise SystemExit(f"the pair at the resolution made {len(edges)} pulses, not two")
    return edges[0][1] - edges[0][0]


def write(root, folder, out, figures, record, words, commit):
    settings = record["settings"]
    charge, threshold, seed, hits, warmup, train_step, max_step, decide, second_high = settings[:9]
    tolerance, quiet_gap = settings[10], settings[11]
    check = record["check"]
    single = float(record["single"])
    (tau_np, chi_np), (tau_p, chi_p) = record["fits"]
    degrees = len(record["rates"]) - 1
    better = "paralysable" if chi_p < chi_np else "non-paralysable"
    unit, holes = words["unit"], words["holes"]
    rows, drifts = rate_rows(folder, record)
    title = words["title"]
    opening = ("With POL high the channel collects holes, so OUT falls from its baseline on "
               "every hit and the step source rises to inject them. " if holes else "")
    mode = " with POL high (--at pol=1)" if holes else ""
    text = [
        header("rate", SOURCE, f"the run in {os.path.normpath(root)} on {commit}"), "",
        title, "=" * len(title), "",
        f"{opening}A {charge:.0f} {unit} hit holds HIT high for "
        f"{first_width(record) * 1e9:.0f} ns at tt, and the Krummenacher return "
        f"then {return_text(record, words)}. A second hit in that "
        "time sees a moved baseline, so its threshold differs from that of a single hit, and a "
        "hit that comes while HIT is still high is not counted at all. We measured both effects "
        f"with the rate bench (benches/rate.py), run by make rate through signoff sim at tt{mode} "
        "on the channel with every drawn block extracted, on the tree of "
        f"{commit}. Every figure here comes from transistors (extracted blocks) at tt, not from "
        f"the model. VTH was tuned so that a single {threshold:.0f} {unit} hit just fires "
        f"({figures['vth_mv']:.1f} mV), as the channel bench does, and stayed there for every run. "
        "Charges are the step source's steps in the channel's own calibration, whose single-hit "
        f"threshold the channel bench's method reads as {figures['channel_threshold_e']:.1f} "
        f"{unit} at the source.", "",
        "Double-pulse resolution", "-----------------------", "",
        f"The first hit is {charge:.0f} {unit}, and a second step follows it by an interval dt. "
        f"At each interval the second charge is bisected to 2 {unit} between 0 and "
        f"{second_high:.0f} {unit}, and a decision is that HIT rises again within "
        f"{decide * 1e9:.0f} ns of the second step after it has fallen from the first hit. The "
        "single-hit threshold is bisected in the same deck with no first hit, "
        f"{single:.1f} {unit}. Every run takes the channel's {max_step * 1e9:.0f} ns maximum "
        "step. The resolution is the interval beyond which the second threshold stays within "
        f"{100 * tolerance:.0f} % of the single hit's, found on the grid below and refined by "
        "bisection between the last grid point out of tolerance and the next.", "",
        f"The double-pulse resolution is {figures['resolution_ns']:.1f} ns (out of tolerance at "
        f"{figures['resolution_failing_ns']:.1f} ns). \"Not counted\" means that no second charge "
        f"up to {second_high:.0f} {unit} made HIT rise again, because HIT was still high from "
        "the first hit.", ""]
    text += table(["dt (ns)", f"Second threshold ({unit})", "Against single hit", "Runs"],
                  threshold_rows(record))
    text += [margins(record), ""]
    text += [
        "Count rate", "----------", "",
        f"A train of {charge:.0f} {unit} hits with exponential intervals is injected at each "
        f"mean rate. The intervals are one draw of numpy's default_rng({seed:.0f}) at unit "
        "rate, scaled by each rate, so the trains differ only in their time scale. The step "
        f"source only {words['source']}, so the train's charge is never taken back and its mean "
        f"current {'lowers' if shift_sign(drifts) < 0 else 'raises'} OUT's baseline through the "
        "slow loop, as a real beam does. The hits of the first "
        f"{warmup * 1e6:.0f} us are not counted, so that the slow loop takes up most of the "
        "train's mean current before the count begins, and the counted span opens at the "
        "first hit after them that follows a "
        f"{quiet_gap * 1e6:.1f} us gap. {hits:.0f} hits after the warm-up are run at every rate, "
        "and those in the counted span are listed as injected. Counted hits are rising edges of "
        "HIT in the span, and the loss is one less their ratio, with its exact (Clopper-Pearson) "
        "95 % binomial interval. The baseline shift is OUT before a hit that follows a "
        f"{quiet_gap * 1e6:.1f} us gap less OUT before the first hit, averaged over the last half "
        "of the warm-up and over the counted span.", "",
        f"The trains take a {train_step * 1e9:.0f} ns maximum step. At 1 MHz the same train at "
        f"{max_step * 1e9:.0f} ns counted {check[1]:.0f} of {check[0]:.0f} hits, and at "
        f"{train_step * 1e9:.0f} ns {check[3]:.0f} of {check[2]:.0f}, in "
        f"{record['check_cpu'][0]:.0f} and {record['check_cpu'][1]:.0f} s of CPU.", ""]
    text += table(["Mean rate (MHz)", "Injected rate (MHz)", "Injected", "Counted", "Loss (%)",
                   "95 % interval (%)", "Baseline, late warm-up (mV)", "Baseline, counted (mV)"],
                  rows)
    text += [drift_text(drifts, record), "",
        f"The loss reaches 10 % at an injected rate of {figures['rate_10pct_mhz']:.3f} MHz, "
        "interpolated linearly between the two rates that bracket it.", "",
        "Both dead-time models were fitted to the losses by least squares weighted by the "
        f"binomial variance. {fit_text(chi_np, chi_p, degrees, better)}", ""]
    text += table(["Model", "Loss", "Dead time (ns)", f"Chi-square ({degrees} degrees of freedom)"],
                  [["Non-paralysable", "n tau / (1 + n tau)", f"{tau_np * 1e9:.1f}",
                    f"{chi_np:.2f}"],
                   ["Paralysable", "1 - exp(-n tau)", f"{tau_p * 1e9:.1f}", f"{chi_p:.2f}"]])
    text += [
        "Run", "---", "",
        "The bench ran on three worker processes with one ngspice each. Tuning, the single-hit "
        "threshold, each share of the grid, the refinement and each train ran in a process of "
        "its own.", ""]
    settings_rows = [
        ["Tree", commit],
        ["Corner", "tt (1.8 V, 27 C), every drawn block extracted"],
        ["Hit charge", f"{charge:.0f} {unit}"],
        ["Threshold", f"{threshold:.0f} {unit} single hit, VTH {figures['vth_mv']:.1f} mV"],
        ["Pair decision", f"{decide * 1e9:.0f} ns after the second step, "
                          f"{max_step * 1e9:.0f} ns maximum step"],
        ["Train seed", f"default_rng({seed:.0f}), unit-rate intervals scaled by the rate"],
        ["Train length", f"{warmup * 1e6:.0f} us of warm-up, then {hits:.0f} hits"],
        ["Train step", f"{train_step * 1e9:.0f} ns maximum, {max_step * 1e9:.0f} ns at 1 MHz "
                       "for the check"],
        ["Worker CPU", f"{figures['worker_cpu_s'] / 60:.1f} CPU-minutes in "
                       f"{figures['wall_s'] / 60:.1f} minutes"]]
    if holes:
        settings_rows.insert(2, ["Polarity", "POL high (--at pol=1), holes"])
    text += table(["Setting", "Value"], settings_rows)
    where = (f"in hole mode on transistors (extracted blocks) at tt, from make rate on {commit}"
             if holes else "transistors at tt")
    text += [
        f".. figure:: datasheet_{words['stem']}.png", "",
        f"   Second hit's threshold against the interval after a {charge:.0f} {unit} hit, and "
        f"counted against injected rate, {where}.", ""]
    # break at spaces alone, so that single-hit and non-paralysable stay whole
    lines = [line if line.startswith((" ", ".", "=", "-")) or not line
             else textwrap.fill(line, 96, break_on_hyphens=False) for line in text]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def plot(figures, record, words, path, commit):
    single = float(record["single"])
    intervals = 1e9 * record["intervals"]
    thresholds = record["thresholds"]
    resolved = np.isfinite(thresholds)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.3))

    left.axhspan(0.9 * single, 1.1 * single, color="0.9", label="single hit +-10 %")
    left.plot(intervals[resolved], thresholds[resolved], "o-", ms=3, label="second hit")
    top = 1.05 * float(np.max(thresholds[resolved]))
    if np.any(~resolved):
        left.plot(intervals[~resolved], np.full(np.count_nonzero(~resolved), top), "x",
                  color="C3", label="not counted")
    left.axvline(figures["resolution_ns"], color="C2", linestyle="--",
                 label=f"resolution {figures['resolution_ns']:.0f} ns")
    left.set_xscale("log")
    left.set_xticks([150, 200, 300, 500, 1000, 2000])
    left.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    left.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    left.set_xlabel(f"interval after a 6000 {words['unit']} hit (ns)")
    left.set_ylabel(f"second hit's threshold ({words['unit']})")
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7)

    rates = record["rates"] / 1e6
    counted = rates * (1 - record["losses"])
    low, high = record["loss_intervals"].T
    right.errorbar(rates, counted, yerr=[counted - rates * (1 - high), rates * (1 - low) - counted],
                   fmt="o", ms=3, label="counted")
    grid = np.linspace(0, 1.05 * rates.max(), 200)
    right.plot(grid, grid, color="0.6", linestyle=":", label="no loss")
    (tau_np, _), (tau_p, _) = record["fits"]
    right.plot(grid, grid / (1 + grid * 1e6 * tau_np), linewidth=1,
               label=f"non-paralysable, {tau_np * 1e9:.0f} ns")
    right.plot(grid, grid * np.exp(-grid * 1e6 * tau_p), linewidth=1,
               label=f"paralysable, {tau_p * 1e9:.0f} ns")
    rate_10 = figures["rate_10pct_mhz"]
    right.plot([rate_10], [0.9 * rate_10], "s", color="C3", ms=4,
               label=f"10 % loss at {rate_10:.2f} MHz")
    right.set_xlabel("injected rate (MHz)")
    right.set_ylabel("counted rate (MHz)")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=7)

    mode = ", POL high" if words["holes"] else ""
    figure.text(0.99, 0.01, f"transistors, extracted blocks, tt{mode}; make rate on {commit}",
                ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=80, metadata={"Software": SOURCE})
    plt.close(figure)


def waveforms(record, words, path):
    """OUT and HIT of the pair at the resolution, for a look at the run; not committed."""
    waves = np.load(str(record["waves"]))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for label, name in (("full", f"second 6000 {words['unit']}"),
                        ("near", "second at 1.02 single threshold")):
        upper.plot(1e9 * waves[f"{label}_time"], 1e3 * waves[f"{label}_out"], label=name)
        lower.plot(1e9 * waves[f"{label}_time"], waves[f"{label}_hit"], label=name)
    upper.set_ylabel("OUT (mV)")
    lower.set_ylabel("HIT (V)")
    lower.set_xlabel("time (ns)")
    mode = ", holes" if words["holes"] else ""
    upper.set_title(f"pair at dt = {1e9 * float(waves['interval']):.1f} ns{mode}")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    root, out = sys.argv[1], sys.argv[2]
    # a third argument names the tree of a run that is written up again later
    commit = sys.argv[3] if len(sys.argv) > 3 else tree_commit()
    folder, figures, record, words = load(root)
    write(root, folder, out, figures, record, words, commit)
    plot(figures, record, words,
         os.path.join(os.path.dirname(out), f"datasheet_{words['stem']}.png"), commit)
    waveforms(record, words, os.path.join(root, "pair_waveforms.png"))


if __name__ == "__main__":
    main()
