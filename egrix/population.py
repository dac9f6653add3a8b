import argparse
import dataclasses
import math
import os
import subprocess
import sys
import textwrap
import time

import numpy as np

from egrix import model, settings
from egrix.provenance import header
from egrix.model import dac_shift_e, threshold_e


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HARNESS = os.path.join(ROOT, "build", "population", "egrix_population")
POPULATION_FORMAT = "egrix_population 2"
CODES_FORMAT = "egrix_codes 1"
POPULATION_SEED = 7130     # offsets and DAC units
NOISE_SEED = 7131          # the harness draws each injection's noise from it
BITS = 4
CODE_MAX = 15
INJECTIONS = 330           # the harness's timing, which the Makefile sets
SPACING = 8
SETTLE = 1
GOAL_IN_RANGE = 99.99      # percent
IB_TRIM_CEILING = settings.tester(0)["ib_trim_ceiling"]   # the model bench measures the DAC here in either mode
SETTLE_US = 40.0           # the chip's timing: settling after a code change and
SPACING_US = 20.0          # the time from one injection to the next


MODES = {False: "electron", True: "hole"}
CARRIERS = {False: "e-", True: "h+"}

CHIP_PIXELS = 256 * 256
ISLAND_PIXELS = 4
DECISION_NOISE_E = 12.0    # the noise of N decisions may add this much to the trimmed spread


class PopulationError(RuntimeError):
    pass


def injections_needed(width_e, added_e=DECISION_NOISE_E):
    """Injections a decision so that the decisions' noise adds at most added_e in quadrature.

    A decision errs where the threshold lies within the width over sqrt(N) of the charge, and
    the pixel then ends a code off, which adds about sqrt(pi / 2) width / sqrt(N).
    """
    return math.ceil(math.pi / 2 * (width_e / added_e) ** 2)


def search_times_ms(injections=INJECTIONS):
    """Search time of a pixel, an island and a chip, every island of the chip at once."""
    slot = (SETTLE_US + injections * SPACING_US) * 1e-3
    pixel = 6 * slot
    island = ISLAND_PIXELS * pixel
    return {"pixel": pixel, "island": island, "chip": island,
            "islands": CHIP_PIXELS // ISLAND_PIXELS}


@dataclasses.dataclass(frozen=True)
class Spreads:
    offset_rms_e: float        # untrimmed threshold offset
    unit_mismatch: float       # relative rms of one DAC unit
    lsb_e: float               # nominal shift of one code, also the tester's LSB
    width_e: float             # S-curve width, the noise of each decision, rms
    target_e: float = 1000.0
    nominal_e: float = None    # threshold at code 0 without offset, the target if not given
    gain_sigma: float = 0.0    # relative rms of a pixel's electrons per volt of trip shift
    stage_sigma: float = 0.0   # relative rms of a pixel's trip shift per unit of DAC current
    offset_e: float = 0.0      # the S-curve's 50 % point less the noise-free threshold

    @property
    def nominal(self):
        """The 50 % point at code 0 without offset, as a tester measures thresholds."""
        return (self.target_e if self.nominal_e is None else self.nominal_e) + self.offset_e


def spreads_of(parameters, target_e=1000.0):
    """The spreads of one mode of a model bench's parameters, its DAC at the ceiling."""
    return Spreads(offset_rms_e=parameters.offset_sigma_e, unit_mismatch=parameters.step_mismatch,
                   lsb_e=float(parameters.dac_weights_e.sum()) / 30,
                   width_e=model.decision_width_e(parameters),
                   offset_e=model.decision_offset_e(parameters), target_e=target_e,
                   gain_sigma=parameters.gain_sigma, stage_sigma=parameters.stage_sigma)


# Defaults of the command line when no model bench record is given: the untrimmed spread of
# trim_mc, the LSB and the S-curve width at tt, and a round 4 % for one unit of the trim DAC.
PLACEHOLDER = Spreads(offset_rms_e=461.0, unit_mismatch=0.04, lsb_e=119.0, width_e=150.0)


# POPULATION
def nominal_weights(lsb_e):
    """Magnitudes [sign][bit] in electrons, as egrix.model takes them."""
    magnitude = lsb_e * 2.0 ** np.arange(BITS)
    return np.stack([magnitude, magnitude])


def draw(pixels, spreads, seed=POPULATION_SEED):
    """Offsets (pixels,) and DAC weights (pixels, 2, 4) of a population in electrons."""
    rng = np.random.default_rng(seed)
    offset = rng.normal(0.0, spreads.offset_rms_e, pixels)

    # The sign only steers the same 15 units into the other load, so both signs share one draw.
    units = rng.normal(1.0, spreads.unit_mismatch, (pixels, 2 ** BITS - 1))
    gain = rng.normal(1.0, spreads.gain_sigma, pixels)
    stage = rng.normal(1.0, spreads.stage_sigma, pixels)
    return offset, model.pixel_weights_e(spreads.lsb_e, units, gain, stage)


# TRIM RANGE RULE
@dataclasses.dataclass(frozen=True)
class Rule:
    ib_trim_a: float          # the tester's setting
    lsb_e: float              # nominal LSB there, which the search charge uses
    full_scale_e: float       # nominal shift at code +15 or -15
    k: float                  # full-scale shift in offset sigmas
    scale_sigma: float        # relative sigma of a pixel's full-scale shift
    share_within: float       # offsets within their own full-scale shift, by integration
    share_in_range: float     # pixels the search keeps in range, by integration


def chip_rule(spreads, share=GOAL_IN_RANGE / 100, ceiling_a=IB_TRIM_CEILING):
    """IB_TRIM and LSB that put the given share of offsets within their own full-scale shift.

    spreads holds the DAC measured at the ceiling, and the step is taken as proportional to
    IB_TRIM, which the dac bench shows at three currents.
    """
    sigma = model.full_scale_sigma(spreads.gain_sigma, spreads.stage_sigma, spreads.unit_mismatch)
    full_scale = model.rule_full_scale_e(spreads.offset_rms_e, sigma, share)
    lsb = full_scale / 15
    return Rule(ib_trim_a=ceiling_a * lsb / spreads.lsb_e, lsb_e=lsb, full_scale_e=full_scale,
                k=full_scale / spreads.offset_rms_e, scale_sigma=sigma,
                share_within=model.in_range_share(spreads.offset_rms_e, full_scale, sigma),
                share_in_range=model.in_range_share(spreads.offset_rms_e, full_scale, sigma,
                                                    margin_e=lsb / 2))


def at_rule(spreads, rule):
    """The spreads with the DAC at the rule's IB_TRIM."""
    return dataclasses.replace(spreads, lsb_e=rule.lsb_e)


def tester_rule(offset_e, weights_e, spreads, share=GOAL_IN_RANGE / 100,
                ceiling_a=IB_TRIM_CEILING):
    """The rule as the tester applies it, from each pixel's offset and full-scale shifts.

    The VTH scans at codes 0, +15 and -15 give each pixel's offset and its two full-scale
    shifts at the ceiling; the sigmas come from the 16th and 84th percentiles.
    """
    offset_e = np.asarray(offset_e, float)
    codes = np.full(offset_e.shape, 15)
    shifts = 0.5 * (dac_shift_e(codes, weights_e) - dac_shift_e(-codes, weights_e))
    median = float(np.median(shifts))
    offset_sigma = model.percentile_sigma(offset_e)
    scale_sigma = model.percentile_sigma(shifts / median)
    full_scale = model.rule_full_scale_e(offset_sigma, scale_sigma, share)
    lsb = full_scale / 15
    return Rule(ib_trim_a=ceiling_a * full_scale / median, lsb_e=lsb, full_scale_e=full_scale,
                k=full_scale / offset_sigma, scale_sigma=scale_sigma,
                share_within=model.in_range_share(offset_sigma, full_scale, scale_sigma),
                share_in_range=model.in_range_share(offset_sigma, full_scale, scale_sigma,
                                                    margin_e=lsb / 2))


def write_population(path, offset_e, weights_e, spreads, noise_seed=NOISE_SEED):
    offset_e = np.asarray(offset_e, dtype=float)
    weights_e = np.asarray(weights_e, dtype=float)
    if weights_e.shape != offset_e.shape + (2, BITS):
        raise PopulationError("weights must be (pixels, 2, 4)")
    if not (np.all(np.isfinite(offset_e)) and np.all(np.isfinite(weights_e))):
        raise PopulationError("population holds a value that is not finite")
    if np.any(weights_e < 0):
        raise PopulationError("DAC weights are magnitudes")

    # the harness adds the weights of the set bits as they stand, so the row of the negative
    # codes goes into the file with its sign
    signed = weights_e * np.array([-1.0, 1.0])[:, None]

    with open(path, "w") as file:
        file.write(POPULATION_FORMAT + "\n")
        file.write(f"target_e {float(spreads.target_e)!r}\nlsb_e {float(spreads.lsb_e)!r}\n")
        file.write(f"nominal_e {float(spreads.nominal)!r}\nwidth_e {float(spreads.width_e)!r}\n")
        file.write(f"noise_seed {int(noise_seed)}\npixels {offset_e.size}\n")
        for index, (offset, weights) in enumerate(zip(offset_e, signed)):
            values = " ".join(repr(float(w)) for w in weights.ravel())
            file.write(f"{index} {float(offset)!r} {values}\n")
        file.write("end\n")


# SEARCH
def build():
    """Brings the Verilator harness up to date through make."""
    result = subprocess.run(["make", "-s", "-C", ROOT, "population-harness"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(HARNESS):
        raise PopulationError("harness build failed:\n" + result.stdout + result.stderr)


def read_codes(path, first, pixels):
    """Codes, out_of_range and injection counts from one harness output, checked line by line."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise PopulationError(f"{path}: {error}") from None

    header = [CODES_FORMAT, f"injections {INJECTIONS}", f"spacing {SPACING}", f"settle {SETTLE}",
              f"first {first}", f"pixels {pixels}"]
    if len(lines) != len(header) + pixels + 2:
        raise PopulationError(f"{path}: {len(lines)} lines, expected {len(header) + pixels + 2}")
    for number, (line, expected) in enumerate(zip(lines, header), start=1):
        if line != expected:
            raise PopulationError(f"{path}:{number}: '{line}', expected '{expected}'")

    codes = np.empty(pixels, dtype=int)
    flags = np.empty(pixels, dtype=int)
    injections = np.empty(pixels, dtype=int)
    for row, line in enumerate(lines[len(header):len(header) + pixels]):
        fields = line.split()
        try:
            index, code, flag, count = (int(field) for field in fields)
        except ValueError:
            raise PopulationError(f"{path}: unparsed pixel line '{line}'") from None
        if index != first + row or abs(code) > CODE_MAX or flag not in (0, 1):
            raise PopulationError(f"{path}: bad pixel line '{line}'")
        if count != (6 if code == CODE_MAX else 5) * INJECTIONS:
            raise PopulationError(f"{path}: pixel {index} made {count} injections")
        codes[row], flags[row], injections[row] = code, flag, count

    cycles = lines[-2].split()
    if len(cycles) != 2 or cycles[0] != "cycles" or not cycles[1].isdigit() or lines[-1] != "end":
        raise PopulationError(f"{path}: no cycle count and end line")
    return codes, flags.astype(bool), int(cycles[1])


def search(population_path, pixels, jobs=1, work=None):
    """Runs the harness on the population in shards and returns codes, out_of_range, cycles."""
    if not os.path.exists(HARNESS):
        raise PopulationError(f"{HARNESS} is missing: run make population-harness")
    work = work or os.path.dirname(os.path.abspath(population_path))
    jobs = max(1, min(jobs, pixels))
    bounds = np.linspace(0, pixels, jobs + 1).astype(int)

    runs = []
    for shard, (first, last) in enumerate(zip(bounds[:-1], bounds[1:])):
        out = os.path.join(work, f"codes_{shard}.txt")
        process = subprocess.Popen([HARNESS, population_path, out, str(first), str(last - first)],
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        runs.append((process, out, int(first), int(last - first)))

    results = []
    errors = []
    for process, out, first, count in runs:
        stdout, stderr = process.communicate()
        if process.returncode != 0:
            errors.append(f"shard from pixel {first}: exit {process.returncode}: {stderr.strip()}")
        else:
            results.append(read_codes(out, first, count))
    if errors:
        raise PopulationError("\n".join(errors))

    codes = np.concatenate([r[0] for r in results])
    flags = np.concatenate([r[1] for r in results])
    return codes, flags, sum(r[2] for r in results)


def reference_search(offset_e, weights_e, spreads):
    """The search's own rule on noise-free pixels, vectorised: codes and out_of_range."""
    offset_e = np.asarray(offset_e, dtype=float)
    charge = spreads.target_e + 0.5 * spreads.lsb_e

    def fires(k, lowered=False):
        threshold = threshold_e(k - 16, offset_e, weights_e, spreads.nominal)
        return (charge - (spreads.lsb_e if lowered else 0.0) > threshold) | (threshold <= 0.0)

    k = np.zeros(offset_e.shape, dtype=int)
    for b in reversed(range(BITS + 1)):
        trial = k | (1 << b)
        k = np.where(fires(trial), trial, k)

    low = k == 0
    high = (k == 31) & fires(np.full_like(k, 31), lowered=True)
    return np.where(low, 1, k) - 16, low | high


# FIGURES
def figures(offset_e, weights_e, codes, out_of_range, spreads):
    offset_e = np.asarray(offset_e, dtype=float)
    codes = np.asarray(codes)
    out_of_range = np.asarray(out_of_range, dtype=bool)
    pixels = offset_e.size
    if codes.shape != offset_e.shape or out_of_range.shape != offset_e.shape or pixels == 0:
        raise PopulationError("codes and population differ in size")

    untrimmed = threshold_e(np.zeros_like(codes), offset_e, weights_e, spreads.nominal)
    trimmed = threshold_e(codes, offset_e, weights_e, spreads.nominal)
    kept = trimmed[~out_of_range]
    reference, reference_flags = reference_search(offset_e, weights_e, spreads)
    noise_free = threshold_e(reference, offset_e, weights_e, spreads.nominal)[~reference_flags]

    result = {
        "pixels": pixels,
        "untrimmed_mean_e": float(untrimmed.mean()),
        "untrimmed_rms_e": float(untrimmed.std()),
        "trimmed_mean_e": float(kept.mean()) if kept.size else float("nan"),
        "trimmed_rms_e": float(kept.std()) if kept.size else float("nan"),
        "trimmed_worst_e": float(np.abs(kept - spreads.target_e).max()) if kept.size else float("nan"),
        "in_range_percent": 100.0 * float((~out_of_range).mean()),
        "out_of_range": int(out_of_range.sum()),
        "out_of_range_low": int((out_of_range & (codes < 0)).sum()),
        "out_of_range_high": int((out_of_range & (codes > 0)).sum()),
        "noise_free_rms_e": float(noise_free.std()) if noise_free.size else float("nan"),
        "codes_off_noise_free": int((np.abs(codes - reference) > 1).sum()),
    }
    for code in range(-CODE_MAX, CODE_MAX + 1):
        result[code_name(code)] = int((codes == code).sum())
    return result


def run(spreads, pixels=10000, jobs=1, work=None, seed=POPULATION_SEED, noise_seed=NOISE_SEED,
        out=sys.stdout, trimmed=None):
    """Draws, trims and measures a population and prints its figures as name = number lines.

    A list passed as trimmed receives the thresholds of the pixels that ended in range.
    """
    work = work or os.path.join(ROOT, "build", "population", f"run_{pixels}")
    os.makedirs(work, exist_ok=True)
    build()

    offset, weights = draw(pixels, spreads, seed)
    path = os.path.join(work, "population.txt")
    write_population(path, offset, weights, spreads, noise_seed)

    start = os.times()
    codes, flags, cycles = search(path, pixels, jobs, work)
    end = os.times()

    result = figures(offset, weights, codes, flags, spreads)
    if trimmed is not None:
        trimmed.extend(threshold_e(codes, offset, weights, spreads.nominal)[~flags])
    result["search_cycles"] = cycles
    result["search_cpu_s"] = round(end.children_user - start.children_user
                                   + end.children_system - start.children_system, 2)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}",
              file=out)
    return result



# RECORD
MEANINGS = {
    "pixels": "pixels trimmed",
    "untrimmed_mean_e": "threshold mean at code 0 (e-)",
    "untrimmed_rms_e": "threshold rms at code 0 (e-)",
    "trimmed_mean_e": "threshold mean at the chosen code, pixels in range (e-)",
    "trimmed_rms_e": "threshold rms at the chosen code, pixels in range (e-)",
    "trimmed_worst_e": "largest distance from the target, pixels in range (e-)",
    "noise_free_rms_e": "trimmed rms had every decision been noise-free (e-)",
    "in_range_percent": "share of pixels in range (%)",
    "out_of_range": "pixels with out_of_range set",
    "out_of_range_low": "of which at code -15",
    "out_of_range_high": "of which at code +15",
    "codes_off_noise_free": "pixels more than one code from the noise-free search",
    "search_cycles": "clock cycles of the search",
    "search_cpu_s": "CPU time of the harness (s)",
}


def code_name(code):
    return f"code_{'m' if code < 0 else 'p' if code > 0 else ''}{abs(code)}"


def spreads_from_record(path, target_e=1000.0, holes=False):
    """One mode's spreads of a model bench run, from the record that it writes in its own folder."""
    try:
        parameters = model.Parameters.from_record(np.load(path), model.record_prefix(holes))
        spreads = spreads_of(parameters, target_e)
    except (OSError, KeyError, ValueError) as error:
        raise PopulationError(f"{path}: not a model bench record ({error})") from None
    if parameters.holes != holes:
        raise PopulationError(f"{path}: the {MODES[holes]} parameters are of the other mode")
    if not all(np.isfinite([spreads.offset_rms_e, spreads.unit_mismatch, spreads.lsb_e,
                            spreads.width_e, spreads.gain_sigma, spreads.stage_sigma])):
        raise PopulationError(f"{path}: a spread is not finite")
    return spreads, parameters.corner


def search_lsb_from_record(path, holes=False):
    """LSB of the channel's own threshold search at the rule's IB_TRIM, in one mode."""
    name = ("holes_" if holes else "") + "rule_search_lsb_e"
    try:
        return float(np.load(path)[name])
    except (OSError, KeyError, ValueError) as error:
        raise PopulationError(f"{path}: {error}") from None


def record_source(path):
    """The run that a record comes from, as the population's record names it."""
    try:
        corner = str(np.load(path)["parameter_corner"])
    except (OSError, KeyError, ValueError) as error:
        raise PopulationError(f"{path}: not a model bench record ({error})") from None
    try:
        netlist = "the " + str(np.load(path)["netlist"])
    except KeyError:
        netlist = "a netlist that the record does not name"
    folder = os.path.relpath(os.path.dirname(os.path.abspath(path)), ROOT)
    return f"the model bench's own simulations at {corner} on {netlist} (benches/model_parameters.py, " \
           f"the run in {folder})"


def tree_commit(root=ROOT):
    """The commit of a working tree, and whether it holds changes outside build/ and doc/."""
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", root, "status", "--porcelain", "--", ".",
                                  ":!build", ":!doc"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PopulationError(f"no commit for the record: {error}") from None
    return head + (" with changes not yet committed" if changes else "")


@dataclasses.dataclass
class Trim:
    """One mode's population for the record: its spreads and rule, and the search's figures or
    its failure."""
    holes: bool
    spreads: Spreads
    result: dict = None
    failure: Exception = None
    rule: Rule = None
    search_lsb: float = None     # the channel's own threshold search at the rule's IB_TRIM


def record(path, pixels, trims, seed=POPULATION_SEED, noise_seed=NOISE_SEED, source=None,
           commit=None):
    title = "Trim search over a model population"
    slot_ms = (SETTLE_US + INJECTIONS * SPACING_US) * 1e-3
    lines = [
        header("population", "egrix/population.py", f"a run on {commit or tree_commit()}"), "",
        title, "=" * len(title), "",
        f"The trim search of rtl/egrix_trim_search.sv was run in Verilator on {pixels:,} model "
        f"pixels{' in each mode' if len(trims) > 1 else ''} with {INJECTIONS} injections a "
        f"decision, the production count, on the tree of {commit or tree_commit()}. A model "
        f"pixel has no slow loop to recover, so the harness (rtl/harness/egrix_population.cpp) "
        f"runs the search with {SPACING} cycles "
        f"between injections and {SETTLE} cycle of settling after a code change. On the chip a "
        f"slot of {INJECTIONS} injections {SPACING_US:g} us apart after {SETTLE_US:g} us of "
        f"settling takes {slot_ms:.2f} ms, so "
        f"the six slots of a pixel take {6 * slot_ms:.1f} ms and an island of four "
        f"{24 * slot_ms:.1f} ms. Every figure below comes from the model, not from transistors, "
        "and was made by the run that wrote this file.", "",
        "A pixel's threshold at code c is the nominal threshold plus its offset plus the weights "
        "of the set bits of abs(c), taken from the row of the sign of c. Bit b is built from 2^b "
        "units drawn separately, and both signs steer the same units. Every unit of a pixel is "
        "scaled by the pixel's own gain and first stage, each drawn once for the pixel. An "
        "injection fires when the search charge plus a Gaussian draw of the S-curve width exceeds the "
        "threshold. The search charge is the target plus half an LSB, and one LSB lower while "
        "check is high. A pixel whose threshold is at or below 0 e- holds HIT high.", ""]
    if any(trim.holes for trim in trims):
        lines += [
            "In hole mode (POL high) charges, thresholds and weights are counted in holes (h+). POL "
            "exchanges only the discriminator's inputs and the DAC acts after the exchange, so a "
            "set code raises the threshold in either mode and the search and its harness are the "
            "same. The hole-mode spreads are the model bench's with POL high. The offset adds "
            "the discriminator's device parts, taken with electrons, to the baseline's parts taken "
            "again with POL high, where M1 idles at a quarter of the tail, and the baseline's parts "
            "enter with the opposite sign. The LSB and S-curve width follow the hole pulse and the "
            "discriminator with OUT on its other input. The DAC unit mismatch and the pixel gain "
            "and first stage spreads are the electron mode's."
            + (" Both modes are drawn from the same seeds, and the shared spreads of the full-scale "
               "shift give the rule the same number of offset sigmas in both, so the same pixels "
               "fall out of range, decision noise aside." if len(trims) > 1 else ""), ""]
    for trim in trims:
        lines += mode_section(trim, seed, noise_seed, source)
    text = [line if line.startswith((" ", ".")) else
            textwrap.fill(line, 96, break_on_hyphens=False, break_long_words=False) for line in lines]
    with open(path, "w") as file:
        file.write("\n".join(text) + "\n")


def mode_section(trim, seed, noise_seed, source):
    """The record's section of one mode: inputs, trim range, results and codes."""
    spreads, rule, result = trim.spreads, trim.rule, trim.result
    unit = CARRIERS[trim.holes]
    title = f"{MODES[trim.holes].capitalize()} mode"

    def heading(text):
        return [text, "~" * len(text), ""]

    lines = [title, "-" * len(title), ""]
    lines += heading("Inputs") + [
        ".. csv-table::", "   :header: Input, Value", "",
        f"   offset rms, {spreads.offset_rms_e:g} {unit}",
        f"   DAC unit mismatch (relative rms of one unit), {spreads.unit_mismatch:g}",
        f"   pixel gain (relative rms), {spreads.gain_sigma:g}",
        f"   pixel first stage (relative rms), {spreads.stage_sigma:g}",
        f"   nominal LSB, {spreads.lsb_e:g} {unit}",
        f"   S-curve width, the noise of each decision, {spreads.width_e:g} {unit} rms",
        f"   S-curve offset, {spreads.offset_e:g} {unit}",
        f"   target, {spreads.target_e:g} {unit}",
        f"   nominal threshold at code 0, {spreads.nominal:g} {unit}",
        f"   population seed, {seed}",
        f"   noise seed, {noise_seed}", "",
        (f"These spreads come from {source}, with the LSB at the chip's rule." if source else
         "These spreads are placeholders: the untrimmed spread, LSB and S-curve width of a signed-off "
         "run at tt, and an estimate for one W = 1 um, L = 8 um unit of the trim DAC."), ""]
    if rule is not None:
        lines += heading("Trim range") + [
            f"IB_TRIM is set by the chip's rule: {GOAL_IN_RANGE} % of pixels must have their "
            "offset within their own full-scale shift, each pixel's shift spreading with its "
            "gain, its first stage and its 15 units. The model bench measured the DAC at "
            f"{IB_TRIM_CEILING * 1e9:g} nA, and the step is taken as proportional to IB_TRIM.", "",
            ".. csv-table::", "   :header: Figure, Value", "",
            f"   IB_TRIM, {rule.ib_trim_a * 1e9:.3f} nA",
            f"   LSB there, {rule.lsb_e:.2f} {unit}",
            f"   full-scale shift, {rule.full_scale_e:.0f} {unit} ({rule.k:.3f} offset sigmas)",
            f"   full-scale shift spread (relative rms), {rule.scale_sigma:.4f}",
            f"   offsets within their own full-scale shift by integration, {100 * rule.share_within:.4f} %",
            f"   pixels in range by integration, {100 * rule.share_in_range:.5f} %"]
        if trim.search_lsb is not None:
            lines.append(f"   LSB of the channel's own threshold search there, "
                         f"{trim.search_lsb:.2f} {unit}")
        lines.append("")
    lines += heading("Results")

    if trim.failure is not None:
        lines += ["The run failed and gave no figures. It reported:", "", "::", ""]
        lines += ["   " + line for line in str(trim.failure).splitlines()] + [""]
        return lines
    met = result["in_range_percent"] >= GOAL_IN_RANGE
    added = np.sqrt(max(result["trimmed_rms_e"] ** 2 - result["noise_free_rms_e"] ** 2, 0.0))
    lines += [".. csv-table::", "   :header: Figure, Value, Meaning", ""]
    for name, value in result.items():
        if name in MEANINGS:
            text = f"{value:.4g}" if isinstance(value, float) else f"{value}"
            if name == "in_range_percent":
                text = f"{value:.4f}"
            lines.append(f'   {name}, {text}, "{MEANINGS[name].replace("(e-)", f"({unit})")}"')
    lines += [
        "",
        f"The share in range is {result['in_range_percent']:.4f} %, so the goal of at least "
        f"{GOAL_IN_RANGE} % is {'met' if met else 'not met'}. The trimmed figures leave out "
        "the pixels that are out of range, because production masks them. The noise of "
        f"{INJECTIONS} injections a decision adds {added:.1f} {unit} in quadrature to the "
        "noise-free trimmed rms.", ""]
    lines += heading("Codes") + [".. csv-table::", "   :header: Code, Pixels", ""]
    lines += [f"   {code:+d}, {result[code_name(code)]}" if code else
              f"   0, {result[code_name(code)]}" for code in range(-CODE_MAX, CODE_MAX + 1)]
    return lines + [""]


def print_rule(rule, out=sys.stdout, prefix="rule", holes=False):
    """The rule's figures as name = number lines, with _holes before the unit in hole mode."""
    for name, unit, value in (("ib_trim", "na", rule.ib_trim_a * 1e9), ("lsb", "e", rule.lsb_e),
                              ("full_scale", "e", rule.full_scale_e), ("k", "", rule.k),
                              ("scale_sigma", "pct", 100 * rule.scale_sigma),
                              ("within", "pct", 100 * rule.share_within),
                              ("in_range", "pct", 100 * rule.share_in_range)):
        words = [prefix, name] + (["holes"] if holes else []) + ([unit] if unit else [])
        print(f"{'_'.join(words)} = {value:.6g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egrix.population")
    parser.add_argument("--pixels", type=int, default=10000)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--offset-rms-e", type=float, default=PLACEHOLDER.offset_rms_e)
    parser.add_argument("--unit-mismatch", type=float, default=PLACEHOLDER.unit_mismatch)
    parser.add_argument("--lsb-e", type=float, default=PLACEHOLDER.lsb_e)
    parser.add_argument("--width-e", type=float, default=PLACEHOLDER.width_e)
    parser.add_argument("--target-e", type=float, default=PLACEHOLDER.target_e)
    parser.add_argument("--record", help="write the result to this reStructuredText file")
    parser.add_argument("--spreads-from", help="take the spreads from a model bench's record, "
                        "measured at the ceiling, and set IB_TRIM by the chip's rule")
    parser.add_argument("--mode", choices=("electrons", "holes", "both"),
                        help="the modes to trim: both with --spreads-from, electrons without")
    args = parser.parse_args(argv)
    modes = {"electrons": (False,), "holes": (True,), "both": (False, True)}[
        args.mode or ("both" if args.spreads_from else "electrons")]
    if True in modes and not args.spreads_from:
        parser.error("hole mode takes its spreads from a model bench record, --spreads-from")

    trims, source = [], None
    if args.spreads_from:
        try:
            source = record_source(args.spreads_from)
            for holes in modes:
                spreads, _ = spreads_from_record(args.spreads_from, args.target_e, holes)
                rule = chip_rule(spreads)
                print_rule(rule, holes=holes)
                trims.append(Trim(holes, at_rule(spreads, rule), rule=rule,
                                  search_lsb=search_lsb_from_record(args.spreads_from, holes)))
        except PopulationError as error:
            print(f"population failed: {error}", file=sys.stderr)
            return 1
    else:
        trims.append(Trim(False, Spreads(args.offset_rms_e, args.unit_mismatch, args.lsb_e,
                                         args.width_e, args.target_e)))

    commit = tree_commit()
    started = time.time()
    for trim in trims:
        print(f"{MODES[trim.holes]} mode:")
        work = os.path.join(ROOT, "build", "population",
                            f"run_{args.pixels}" + ("_holes" if trim.holes else ""))
        try:
            trim.result = run(trim.spreads, args.pixels, args.jobs, work)
        except PopulationError as error:
            trim.failure = error
            print(f"population failed in {MODES[trim.holes]} mode: {error}", file=sys.stderr)
    print(f"wall_s = {time.time() - started:.1f}")
    if args.record:
        record(args.record, args.pixels, trims, source=source, commit=commit)
    met = [trim.result is not None and trim.result["in_range_percent"] >= GOAL_IN_RANGE
           for trim in trims]
    return 0 if all(met) else 1


if __name__ == "__main__":
    sys.exit(main())
