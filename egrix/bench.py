import os
import re
import sys
import time

import numpy as np

from egrix import measure, settings
from egrix.spice import Session

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# TESTER SETTINGS, read from benches/fixture/tester.spice
ELECTRONS = settings.tester(0)
HOLES = settings.tester(1)
IB_TRIM_CEILING = ELECTRONS["ib_trim_ceiling"]
HOLE_IB_TRIM_CEILING = HOLES["ib_trim_ceiling"]
HOLE_VREF_KRUM = HOLES["vref_krum"]
# the levels that the tester sets in each mode, the rest the bench's own
TESTER_LEVELS = ("vref_krum", "vth", "vcal_hi", "vcal_lo")

DEFAULTS = {
    "pol": 0,           # the chip's polarity bit: 0 collects electrons, 1 holes
    **{name: ELECTRONS[name] for name in TESTER_LEVELS},
    "ileak": 0.0,
    "inj_en": 0,
    "inj_level": 0,
    "trim0": 0, "trim1": 0, "trim2": 0, "trim3": 0, "trim_sign": 0,
    "qstep": -0.016,
    "ib_trim": IB_TRIM_CEILING,   # trim_mc runs at the rule's setting at tt
}

FINGERPRINT = ("xdut.out", "xdut.trim_a", "xdut.trim_b", "xdut.pb_krum",
               "ib_pre", "ib_krum", "ib_disc", "ib_trim")
# bench sources that alter sets without a re-parse: (source, scaled by vdd, a static driver)
SOURCES = {"vth": ("vth", False, False), "vref_krum": ("vref", False, False),
           "vcal_hi": ("vcalhi", False, False), "ileak": ("ileak", False, False),
           "vcal_lo": ("vcallo", False, True), "inj_en": ("vinjen", True, True),
           "trim0": ("vt0", True, True), "trim1": ("vt1", True, True),
           "trim2": ("vt2", True, True), "trim3": ("vt3", True, True),
           "trim_sign": ("vts", True, True), "ib_trim": ("itrim", False, False)}
STEP_TIME = 100e-9      # charge step after the operating point
STEP_EDGE = 1e-9
SETTLE = 1.5e-6         # a run lasts this long after the step
DECIDE = 300e-9         # a threshold run lasts this long after the step
MAX_STEP = 2e-9         # ToT and edges agree with a 0.5 ns step within 0.1 ns
DECIDE_STEP = 5e-9      # fire or not: thresholds at this step agree with 2 ns within 1 e- (tt,
                        # ss_hot, ff_hot at codes 0 and -15), and a run takes 30 % less CPU
CALIBRATION_STEP = 0.5e-9
DAC_SPAN = (-0.06, 0.15)  # VTH from 60 mV on the far side of OUT's baseline to 150 mV on the signal's side; at +15 the target fires with VTH on the far side
EXTREME_CODES = (-15, 0, 15)  # a trimmed pixel can sit at either end of the DAC
MIRROR_HALF = 5e-3      # volts; a guess that misses costs only the runs of the wider search
THRESHOLD_HALF = 40.0   # electrons; a channel tuned for the target fires within a few e- of it
# bench settings that leave the step source's charge as it was: IN does not move with them
KEEP_CALIBRATION = {"vth", "vcal_hi", "vcal_lo", "qstep", "trim0", "trim1", "trim2", "trim3",
                    "trim_sign"}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return value


def falling_steps(hits, electrons_per_volt, start=1.8, holes=False):
    """Step source line for a train of (time, electrons) hits.

    The source only falls, so every step injects electrons, and it never returns. For holes
    it only rises, from start, which is then best low.
    """
    points = [(0.0, start)]
    level = start
    sign = -1 if holes else 1
    for time, electrons in hits:
        points.append((time, level))
        level -= sign * electrons / electrons_per_volt
        points.append((time + STEP_EDGE, level))
    return "Vq q_src 0 PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def polarity_parameter():
    """POL from the run's parameters: 0 collects electrons, 1 holes."""
    value = os.environ.get("SIGNOFF_POL", "0")
    try:
        pol = float(value)
    except ValueError:
        raise SystemExit(f"SIGNOFF_POL is {value!r}, not 0 or 1")
    if pol not in (0.0, 1.0):
        raise SystemExit(f"SIGNOFF_POL is {value!r}, not 0 or 1")
    return int(pol)


# settings that a sensitivity-budget run gives as parameters (make budget); the fixtures' own
# values stand otherwise
BUDGET_SETTINGS = ("delta_ib_pre", "delta_ib_krum", "delta_ib_disc", "extra_cf", "extra_tail",
                   "extra_out")


def budget_parameters():
    """The budget settings that the run's parameters set, as {name: value}."""
    found = {}
    for name in BUDGET_SETTINGS:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise SystemExit(f"SIGNOFF_{name.upper()} is {value!r}, not a number")
        if not np.isfinite(found[name]):
            raise SystemExit(f"SIGNOFF_{name.upper()} is {value!r}, not a finite number")
        # a capacitor taken away would be a negative one, which no layout gives
        if name.startswith("extra_") and found[name] < 0:
            raise SystemExit(f"SIGNOFF_{name.upper()} is {value!r}: capacitance is only added")
    return found


def trim_levels(code):
    """Signed trim code (-15..+15) to the DAC's sign and magnitude bits."""
    if not -15 <= code <= 15:
        raise ValueError(f"trim code {code} out of range")
    magnitude = abs(code)
    levels = {f"trim{bit}": (magnitude >> bit) & 1 for bit in range(4)}
    levels["trim_sign"] = 1 if code >= 0 else 0
    return levels


def step_charge(time, current, without_time, without_current, start, end, rest=20e-9):
    """Charge of one step of a train, in coulombs with the current's sign.

    current is the step source's with the step, without_current the same source in a run of
    the same train without it: that run carries the earlier hits' return and the standing
    current exactly as they would have run on. Each record's charge is integrated on its own
    time grid and read at start and end, and the two runs' mean difference over the rest span
    before start (nothing but their time steps) is taken off.

    The running charge is interpolated, never the current, because the trapezoidal rule leaves
    the source's current ringing from point to point (8 nA at a 2 ns step at tt) while the
    charge stays smooth. A second run is used rather than a fit to the record before the step,
    because the return after a hit is no single exponential: it discharges at the Krummenacher
    current, undershoots and rings. At tt a second 6000 e- step 190 ns after a first read within
    5 e- of the same step alone over a 300 ns window and within 0.2 e- over 600 ns, in both
    modes. The return held or fitted from the 60 ns before the step was 170 to 1110 e- off,
    worse than no correction (16 to 31 e-).
    """
    for name, value in (("start", start), ("end", end), ("rest", rest)):
        measure.finite(**{name: value})
    if not end > start or not rest > 0:
        raise measure.MeasureError("the window must end after it starts, and the rest be positive")
    found = []
    for label, t, i in (("the step's", time, current),
                        ("the run without the step", without_time, without_current)):
        t, i = measure.record(t, i)
        if t[0] > start - rest:
            raise measure.MeasureError(f"{label} record holds no rest before the step")
        if t[-1] < end:
            raise measure.MeasureError(f"{label} record ends before the window")
        if np.count_nonzero((t >= start - rest) & (t < start)) < 2:
            raise measure.MeasureError(f"{label} record holds fewer than two points of rest")
        running = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
        before, opening, closing = np.interp((start - rest, start, end), t, running)
        found.append((closing - opening, (opening - before) / rest))
    (charge, level), (without, without_level) = found
    return charge - without - (level - without_level) * (end - start)


class Channel:
    """The whole channel with the bench sensor and sources, driven by parameters."""

    def __init__(self, title, extra="", drivers=True, save=("hit", "xdut.out", "vq#branch"),
                 supply="Vdd vdd_src 0 {vdd}", step=None, params=None, guess=True,
                 cells=("egrix_channel.spice",), dut="dut.spice", out_node="xdut.out"):
        self.folder = environment("SIGNOFF_DIR")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.title = title
        self.params = dict(DEFAULTS)
        params = dict(params or {})
        # a row's at = {pol = 1} reaches the bench as SIGNOFF_POL
        params.setdefault("pol", polarity_parameter())
        if params["pol"]:
            self.params.update({name: HOLES[name] for name in TESTER_LEVELS})
            self.params["ib_trim"] = HOLE_IB_TRIM_CEILING
        self.params.update(params)
        self.budget = budget_parameters()
        self.extra = extra
        self.drivers = drivers
        self.save = save
        self.supply = supply
        self.cells = cells
        self.dut = dut
        self.default_step = (f"Vq q_src 0 PWL(0 1.2 {STEP_TIME:g} 1.2 {STEP_TIME + STEP_EDGE:g} "
                             "{1.2+qstep})")
        self.step = step or self.default_step
        os.chdir(self.folder)      # ngspice writes its model checks to the working folder
        self.log = open(os.path.join(self.folder, "ngspice.log"), "w", buffering=1)
        self.spice = Session(self.log)
        self.electrons_per_volt = None
        self.calibrated_for = None      # the charge of the last calibration on this circuit
        self.out_node = out_node
        self.idle_out = None            # OUT's level at rest on this circuit and its settings
        self.runs = 0
        self.decks = 0
        self.guess = guess
        self.nodeset = ""
        self.load()
        if guess:
            self.nodeset = self.operating_point()
            self.load()

    @property
    def sign(self):
        """+1 when the channel collects electrons, -1 for holes (POL high)."""
        return -1 if self.params["pol"] else 1

    @property
    def holes(self):
        return bool(self.params["pol"])

    def polarity(self, holes):
        """Collect holes or electrons, with the tester's VCAL levels exchanged about VCAL_HI.

        An IB_TRIM at one mode's ceiling moves to the other's, and a VREF_KRUM at one mode's
        setting to the other's.
        """
        if bool(holes) == self.holes:
            return
        changes = {"pol": int(bool(holes)),
                   "vcal_lo": 2 * self.params["vcal_hi"] - self.params["vcal_lo"]}
        ceilings = (IB_TRIM_CEILING, HOLE_IB_TRIM_CEILING)
        if self.params["ib_trim"] == ceilings[not holes]:
            changes["ib_trim"] = ceilings[bool(holes)]
        references = (DEFAULTS["vref_krum"], HOLE_VREF_KRUM)
        if self.params["vref_krum"] == references[not holes]:
            changes["vref_krum"] = references[bool(holes)]
        self.set(**changes)

    def operating_point(self):
        """Node voltages of the present circuit as .nodeset lines.

        Without them every operating point of the channel needs gmin stepping,
        which takes thirty times as long; they change no solution.
        """
        self.spice.command("save all")
        self.spice.command("op")
        lines = []
        for line in self.spice.command("print all"):
            name, equals, value = line.partition("=")
            name = name.strip()
            if equals and "#" not in name and not name.startswith("@"):
                lines.append(f".nodeset v({name})={float(value):.6g}")
        self.spice.command("save " + " ".join(self.save))
        if not lines:
            raise SystemExit("the operating point printed no node")
        return "\n".join(lines)

    def load(self, **changes):
        """Write the deck with the present parameters and load it as the active circuit."""
        for key, value in changes.items():
            setattr(self, key, value)
        self.calibrated_for = None
        self.idle_out = None
        lines = [f"* {self.title}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT}/cells/{name}" for name in self.cells]
        lines += [f".param {key}={value:.9g}" for key, value in self.params.items()]
        lines += [self.supply, "Rdd vdd_src VDD 1", f".include {ROOT}/benches/fixture/sources.spice"]
        if self.drivers:
            lines.append(f".include {ROOT}/benches/fixture/drivers.spice")
        lines += [f".include {ROOT}/benches/fixture/{self.dut}", self.step, self.extra]
        if self.guess:
            lines.append(self.nodeset)
        # last, because the last definition of a parameter holds
        lines += [f".param {key}={value:.9g}" for key, value in self.budget.items()]
        lines.append(".end")
        self.decks += 1
        deck = os.path.join(self.folder, f"bench{self.decks}.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.spice.load(deck)
        self.spice.command("save " + " ".join(self.save))

    def _alter(self, key, value):
        """The alter command that sets a bench source without a re-parse, or None."""
        edge = STEP_TIME + STEP_EDGE
        if key in SOURCES:
            source, scaled, driver = SOURCES[key]
            if driver and not self.drivers:
                return None
            return f"alter {source} = {value * (self.vdd if scaled else 1):.9g}"
        if key == "qstep" and self.step == self.default_step:
            return f"alter @vq[pwl] = [ 0 1.2 {STEP_TIME:g} 1.2 {edge:g} {1.2 + value:.9g} ]"
        if key == "inj_level" and self.drivers:
            return f"alter @vinj[pwl] = [ 0 0 {STEP_TIME:g} 0 {edge:g} {value * self.vdd:.9g} ]"
        return None

    def set(self, **values):
        """Change bench sources in place, and other parameters by re-parsing the circuit."""
        reparse = False
        for key, value in values.items():
            if key not in self.params:
                raise KeyError(key)
            if self.params[key] == value:
                continue
            self.params[key] = value
            if key not in KEEP_CALIBRATION:
                self.calibrated_for = None
                self.idle_out = None
            # the parameter too, so that a later re-parse keeps the altered source
            self.spice.command(f"alterparam {key}={value:.9g}")
            command = self._alter(key, value)
            if command is None:
                reparse = True
            else:
                self.spice.command(command)
        if reparse:
            self.spice.command("reset")

    def transient(self, stop=None, step=MAX_STEP):
        stop = stop or STEP_TIME + SETTLE
        self.spice.command("destroy all")
        began = time.process_time()
        self.spice.command(f"tran {step:g} {stop:g}")
        self.runs += 1
        self.log.write(f"run {self.runs}: tran {step:g} {stop:g} took "
                       f"{time.process_time() - began:.2f} s of CPU\n")
        return {name: self.spice.vector(name) for name in ("time",) + tuple(self.save)}

    # CHARGE

    def injected(self, wave):
        """Charge delivered by the step source, from the integral of its current.

        In electrons, or in holes when the channel collects holes, so it is positive in both.
        The option rshunt puts 2.4 pA through the source at rest, 15 e- over a 1 us record, so
        the standing current before the step is taken off.
        """
        time, current = wave["time"], wave["vq#branch"]
        start = STEP_TIME - STEP_EDGE
        rest = (time >= start / 2) & (time < start)
        if np.count_nonzero(rest) < 2:
            raise measure.MeasureError("the record holds no rest before the step")
        standing = float(np.mean(current[rest]))
        return self.sign * measure.electrons(measure.charge(time, current - standing, start))

    def injected_at(self, wave, step_time, without, end=None):
        """Charge of the step at step_time in a train, without what earlier hits give back.

        without is the record of the same train without that step (see step_charge). The
        window runs from the step's edge to end, by default the end of the record. In
        electrons, or holes when the channel collects holes.
        """
        if "vq#branch" not in wave or "vq#branch" not in without:
            raise measure.MeasureError("a record holds no step source current")
        end = wave["time"][-1] if end is None else end
        coulombs = step_charge(wave["time"], wave["vq#branch"], without["time"],
                               without["vq#branch"], step_time - STEP_EDGE, end)
        return self.sign * measure.electrons(coulombs)

    def calibrate(self, volts=0.016):
        """Electrons per volt of step, from a small step and a long record."""
        self.set(qstep=-self.sign * volts)
        # a fine step, because the integral of the step's current moved 0.9 % at the 2 ns step
        wave = self.transient(stop=STEP_TIME + 1e-6, step=CALIBRATION_STEP)
        self.electrons_per_volt = self.injected(wave) / volts
        if not self.electrons_per_volt > 0:
            raise measure.MeasureError("the step source delivered no charge")

    def hit_at(self, electrons, stop=None, step=MAX_STEP):
        """Set the step for a charge in electrons (holes in hole mode), run, and return the waveforms."""
        if self.electrons_per_volt is None:
            self.calibrate()
        self.set(qstep=-self.sign * electrons / self.electrons_per_volt)
        wave = self.transient(stop=stop, step=step)
        wave["electrons"] = self.injected(wave)
        return wave

    def fired(self, wave):
        after = wave["time"] > STEP_TIME
        return bool(np.max(wave["hit"][after]) > self.vdd / 2)

    def idle_hit(self, wave):
        before = wave["time"] < STEP_TIME
        return bool(np.max(wave["hit"][before]) > self.vdd / 2)

    def fingerprint(self, nodes=FINGERPRINT):
        """Node voltages at the operating point, which tell mismatch draws apart."""
        self.spice.command("destroy all")
        self.spice.command("save " + " ".join(nodes))
        self.spice.command("op")
        values = np.array([self.spice.vector(name)[0] for name in nodes])
        self.spice.command("save " + " ".join(self.save))
        return values

    def mismatch(self, on):
        """Switch the sample's mismatch off for the population's nominal pixel, and back on."""
        self.spice.command(f"alterparam mc_mm_switch={1 if on else 0}")
        self.spice.command("reset")
        self.calibrated_for = None
        self.idle_out = None

    def injection_threshold(self, low=0.005, high=0.25, resolution=2e-5, steps=24):
        """VCAL step in volts at which the on-chip injection starts to fire.

        VCAL_LO lies below VCAL_HI for electrons and above it for holes.
        """
        high_level = self.params["vcal_hi"]

        def fires(volts):
            self.set(vcal_lo=high_level - self.sign * volts, inj_en=1, inj_level=1, qstep=0.0)
            return self.fired(self.transient(stop=STEP_TIME + DECIDE, step=DECIDE_STEP))

        below, above = measure.bisect(fires, low, high, resolution, steps)
        self.set(vcal_lo=high_level - self.sign * 0.065, inj_en=0, inj_level=0)
        return 0.5 * (below + above)

    # THRESHOLD

    def baseline(self):
        """OUT's level at rest, before the step, on the present circuit and settings.

        It sits above VREF_KRUM by n U_T ln((1 - p) / p), p being M1's share of the tail at
        rest: a few mV with electrons and about 40 mV with holes.
        """
        if self.idle_out is None:
            nodes = tuple(self.save) + (() if self.out_node in self.save else (self.out_node,))
            self.spice.command("save " + " ".join(nodes))
            self.spice.command("destroy all")
            self.spice.command(f"tran {MAX_STEP:g} {STEP_TIME - STEP_EDGE:g}")
            self.runs += 1
            time_, out = self.spice.vector("time"), self.spice.vector(self.out_node)
            self.spice.command("save " + " ".join(self.save))
            rest = time_ >= time_[-1] / 2
            if np.count_nonzero(rest) < 2:
                raise measure.MeasureError("the record holds no rest before the step")
            self.idle_out = float(np.mean(out[rest]))
        return self.idle_out

    def tune_threshold(self, target=1000.0, span=(-0.02, 0.15), resolution=2e-5, steps=24,
                       near=None):
        """Highest VTH at which the target charge still fires; the channel is left there.

        In hole mode OUT falls, and it is the lowest VTH. span holds the offsets of VTH from
        OUT's baseline, away from the signal's side and toward it; an end of it that does not
        bracket the threshold is an error. near, a (low, high) range of VTH where it is
        expected, is tried first.
        """
        vref = self.baseline()
        # calibrated once for each charge on a circuit (see KEEP_CALIBRATION)
        if self.calibrated_for != target:
            self.calibrate(target / self.electrons_per_volt if self.electrons_per_volt else 0.016)
            self.calibrated_for = target

        sign = self.sign

        def fires(offset):
            self.set(vth=vref - sign * offset)
            return self.fired(self.hit_at(target, stop=STEP_TIME + DECIDE, step=DECIDE_STEP))

        inner = None if near is None else tuple(sorted(sign * (vref - edge) for edge in near))
        low, high = measure.bisect(fires, -span[1], -span[0], resolution, steps, near=inner)
        self.set(vth=vref - sign * high)
        return vref - sign * high

    def threshold(self, low=200.0, high=4000.0, resolution=1.0, steps=24, near=None):
        """Charge in electrons, as measured at the source, at which the channel starts to fire.

        near, a (low, high) range of charge where it is expected, is tried first.
        """
        record = {}

        def fires(electrons):
            wave = self.hit_at(electrons, stop=STEP_TIME + DECIDE, step=DECIDE_STEP)
            record[electrons] = wave["electrons"]
            return self.fired(wave)

        below, above = measure.bisect(fires, low, high, resolution, steps, near=near)
        return 0.5 * (record[below] + record[above])


# NOISE DENSITIES at the channel's own operating point

NOISE_SWEEP = "dec 20 1k 10g"


def noise_density(channel, output, source):
    spice = channel.spice
    spice.command("destroy all")
    spice.command("save all")
    spice.command(f"noise v({output}) {source} {NOISE_SWEEP}")
    spice.command("setplot noise1")
    frequency = spice.vector("frequency").real
    onoise = np.abs(spice.vector("onoise_spectrum"))
    inoise = np.abs(spice.vector("inoise_spectrum"))
    spice.command("setplot const")
    return frequency, onoise, inoise


def transfers(channel, source, nodes):
    spice = channel.spice
    spice.command("destroy all")
    spice.command("save " + " ".join(nodes))
    spice.command(f"ac {NOISE_SWEEP}")
    found = {node: np.abs(spice.vector(node)) for node in nodes}
    frequency = spice.vector("frequency").real
    spice.command("setplot const")
    return frequency, found


def noise_densities(channel):
    """Input-referred densities at the charge source and at VTH's source, per root hertz.

    The first reproduces .noise's density at OUT. The second is the discriminator's own:
    its first stage's output noise less what the preamplifier sends through OUT, referred to
    VTH. Both sources get a unit ac drive in turn.
    """
    channel.load(step=channel.default_step + " ac 1")
    frequency, out_noise, charge_density = noise_density(channel, "xdut.out", "vq")
    _, stage_noise, _ = noise_density(channel, "xdut.trim_a", "vq")
    _, from_charge = transfers(channel, "vq", ("xdut.out", "xdut.trim_a"))
    channel.spice.command("alter vq acmag = 0")
    channel.spice.command("alter vth acmag = 1")
    grid, from_vth = transfers(channel, "vth", ("xdut.trim_a",))
    if not np.allclose(grid, frequency, rtol=1e-9):
        raise SystemExit("the .ac and .noise sweeps are on different grids")
    through_out = from_charge["xdut.trim_a"] * charge_density
    own = np.sqrt(np.maximum(stage_noise ** 2 - through_out ** 2, 0.0))
    vth_density = own / from_vth["xdut.trim_a"]
    channel.load(step=channel.default_step)
    return {"frequency": frequency, "out": out_noise, "charge": charge_density,
            "vth": vth_density, "charge_to_out": from_charge["xdut.out"],
            "charge_to_stage": from_charge["xdut.trim_a"],
            "vth_to_stage": from_vth["xdut.trim_a"]}


def code_shifts(channel, codes, target=1000.0, slope_charge=1500.0):
    """Threshold shift in electrons of each trim code on the present pixel.

    A code moves the comparator's trip point, so each code's shift is read as the VTH that
    keeps the target firing, converted with the threshold's own slope in volts per electron.
    The channel is left at the last code. Returns the slope and the shifts.
    """
    vth = {0: channel.tune_threshold(target, span=DAC_SPAN)}
    slope = (channel.tune_threshold(slope_charge, span=DAC_SPAN) - vth[0]) / (slope_charge - target)
    if not channel.sign * slope > 0:
        raise SystemExit("VTH did not move with charge toward the signal's side")
    for code in codes:
        if code:
            channel.set(**trim_levels(code))
            vth[code] = channel.tune_threshold(target, span=DAC_SPAN, near=mirrored(vth, code))
    return slope, {code: (vth[0] - vth[code]) / slope for code in codes}


def mirrored(vth, code, half=MIRROR_HALF):
    """The VTH range where a code is expected from code 0 and the opposite code, or None."""
    if 0 not in vth or -code not in vth or not code:
        return None
    guess = 2 * vth[0] - vth[-code]
    return guess - half, guess + half


def code_name(code):
    return f"code_m{-code}" if code < 0 else f"code_{code}"


def at_each_code(channel, figure, codes=EXTREME_CODES, target=1000.0):
    """figure(channel) at each trim code, with VTH tuned again for the target at that code.

    Returns {code: (threshold in electrons, figure)}; the channel is left at code 0.
    """
    found, vth = {}, {}
    for code in codes:
        channel.set(**trim_levels(code))
        vth[code] = channel.tune_threshold(target, span=DAC_SPAN, near=mirrored(vth, code))
        threshold = channel.threshold(near=(target - THRESHOLD_HALF, target + THRESHOLD_HALF))
        found[code] = (threshold, figure(channel))
    channel.set(**trim_levels(0))
    return found


def emit_worst(name, found, target=1000.0):
    """The largest figure over the codes, each code's figure, and the threshold furthest off target."""
    for code, (threshold, value) in sorted(found.items()):
        emit(f"{name}_{code_name(code)}", value)
        emit(f"threshold_{code_name(code)}_e", threshold)
    emit(name, max(value for _, value in found.values()))
    emit("threshold_e", max((threshold for threshold, _ in found.values()), key=lambda t: abs(t - target)))


FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def read_figures(log):
    """The "name = number" figures that a bench printed into its log."""
    found = {}
    for line in open(log):
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def emit(name, value):
    """One figure for signoff, as 'name = number'."""
    if value is None or not np.isfinite(value):
        raise SystemExit(f"figure {name} could not be measured")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
