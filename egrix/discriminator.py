import os

import numpy as np

from egrix import measure, model
from egrix.bench import DECIDE_STEP, IB_TRIM_CEILING, ROOT, trim_levels

PULSE_CHARGES = (1000.0, 1500.0, 3000.0, 4500.0, 10000.0)
EDGE_CHARGES = (1500.0, 3000.0, 4500.0, 10000.0)
RETURN_CHARGES = (4500.0, 10000.0)    # the pair switches fully above about 4000 e-
DISC_STEP = 0.5e-9
SHAPE_START = 0.2e-6
SHAPE_SPACING = 1e-6


def pwl(name, nodes, points):
    pairs = [f"{t:.9g} {v:.9g}" for t, v in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return f"{name} {nodes} PWL(" + "\n+ ".join(rows) + ")"


def discriminator_deck(folder, name, header, netlist, vth, points, pol=0):
    """benches/disc.sp's circuit, with OUT replaying the given points."""
    lines = [f"* model: discriminator and trim DAC alone, {name}", f".include {header}",
             f".include {netlist}", "Vdd vdd_src 0 {vdd}", "Rdd vdd_src VDD 1",
             f".param pol={pol} ib_trim={IB_TRIM_CEILING:g}",
             f".include {ROOT}/benches/fixture/discriminator.spice", f"Vth VTH 0 {vth:.9g}",
             "Vbase base 0 DC 0.7 ac 1", pwl("Vpulse", "out_src base", points), ".end"]
    path = os.path.join(folder, f"discriminator_{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def replayed_pulses(pulses, sign):
    """OUT's points for the threshold's 1000 e- pulse and then those that give the edge delays,
    each a microsecond after the one before, falling from the baseline for holes."""
    points = [(0.0, 0.0)]
    for index, charge in enumerate((1000.0,) + EDGE_CHARGES):
        shape_time, shape, _ = pulses[charge]
        keep = (shape_time > 0) & (shape_time < 0.8 * SHAPE_SPACING)
        start = SHAPE_START + index * SHAPE_SPACING
        points += list(zip(shape_time[keep] + start, sign * shape[keep]))
        points.append((start + 0.9 * SHAPE_SPACING, 0.0))
    return points


class Discriminator:
    def __init__(self, spice, vdd, sign=1):
        self.spice = spice
        self.vdd = vdd
        self.sign = sign     # the signal's side of OUT: +1 electrons, -1 holes
        self.runs = 0

    def code(self, code):
        levels = trim_levels(code)
        for bit in range(4):
            self.spice.command(f"alter vt{bit} = {levels[f'trim{bit}'] * self.vdd:.6g}")
        self.spice.command(f"alter vts = {levels['trim_sign'] * self.vdd:.6g}")

    def trip(self, center, half, step):
        """OUT level at which HIT rises in a slow sweep toward the signal's side, the window
        widened if it misses."""
        for attempt in range(3):
            start, stop = center - self.sign * half, center + self.sign * half
            self.spice.command("destroy all")
            self.spice.command("save hit")
            self.spice.command(f"dc vbase {start:.9g} {stop:.9g} {self.sign * step:.6g}")
            self.runs += 1
            level, hit = self.spice.vector("v-sweep"), self.spice.vector("hit")
            if hit[0] < self.vdd / 2 < hit[-1]:
                break
            half, step = 4 * half, 4 * step
        else:
            raise SystemExit(f"HIT did not rise across {start:.4f} to {stop:.4f} V")
        found = measure.crossings(self.sign * level, hit, self.vdd / 2, 1)
        if len(found) != 1:
            raise SystemExit(f"HIT crossed VDD/2 {len(found)} times in the sweep")
        return self.sign * float(found[0])

    def transient(self, base, stop, step=DISC_STEP):
        self.spice.command(f"alter vbase dc = {base:.9g}")
        self.spice.command("destroy all")
        self.spice.command("save hit out")
        self.spice.command(f"tran {step:g} {stop:g}")
        self.runs += 1
        return self.spice.vector("time"), self.spice.vector("out"), self.spice.vector("hit")

    def fires(self, base, stop):
        time, out, hit = self.transient(base, stop, DECIDE_STEP)
        return bool(np.max(hit) > self.vdd / 2)


def dac_weights(disc, trip, threshold_slope):
    """Each bit's threshold shift, one bit at a time, each against code 0 on the same sweep.

    A set code raises the threshold in either mode, so the trip point moves toward the signal's
    side for a positive code.
    """
    weights = np.zeros((2, 4))
    base = disc.trip(trip, 0.04, 5e-5)
    for bit in range(4):
        for side, sign in ((0, -1), (1, 1)):
            disc.code(sign * (1 << bit))
            shift = disc.trip(trip, 0.04, 5e-5) - base
            if not sign * disc.sign * shift > 0:
                raise SystemExit(f"code {sign * (1 << bit)} moved the trip point the wrong way")
            weights[side, bit] = abs(shift) / threshold_slope
    return weights


def least_overdrive(disc, trip, low_peak):
    """Least overdrive that fires on the threshold's own pulse; OUT must be driven stiffly."""

    def fires(overdrive):
        return disc.fires(trip + disc.sign * overdrive - disc.sign * low_peak,
                          SHAPE_START + 0.8 * SHAPE_SPACING)

    below, above = measure.bisect(fires, 0.0, 0.5 * low_peak, 2e-5, 16)
    return 0.5 * (below + above)


def falling_slope(time, value, level):
    """Slope where a pulse falls through a level, from the points either side of it."""
    crossing = measure.crossings(time, value, level, -1)
    if len(crossing) != 1:
        raise SystemExit(f"the pulse fell through {level * 1e3:.2f} mV {len(crossing)} times")
    index = int(np.searchsorted(time, crossing[0]))
    window = slice(max(index - 3, 0), index + 3)
    slope, _ = np.polyfit(time[window], value[window], 1)
    return -slope, float(crossing[0])


def edges(time, out, hit, level, half, start, end):
    """Rising and trailing delays, peak overdrive and falling slope of one pulse."""
    window = (time >= start) & (time <= end)
    t, v, h = time[window], out[window], hit[window]
    rises = measure.crossings(t, v, level, 1)
    fired = measure.crossings(t, h, half, 1)
    released = measure.crossings(t, h, half, -1)
    if not (len(rises) == len(fired) == len(released) == 1):
        raise SystemExit(f"the pulse at {start * 1e6:.2f} us did not give one clean hit")
    slope, fall = falling_slope(t, v, level)
    return fired[0] - rises[0], released[0] - fall, float(np.max(v)) - level, slope


def edge_tables(disc, trip, level):
    """Rising delay against peak overdrive and trailing delay against slope, on the replayed
    pulses, each sorted; OUT is taken as its excursion toward the signal's side."""
    stop = SHAPE_START + (len(EDGE_CHARGES) + 1) * SHAPE_SPACING
    time, out, hit = disc.transient(trip - disc.sign * level, stop)
    rise_table, fall_table = [], []
    for index in range(1, len(EDGE_CHARGES) + 1):
        start = SHAPE_START + index * SHAPE_SPACING
        rise, fall, overdrive, slope = edges(time, disc.sign * out, hit, disc.sign * trip,
                                             disc.vdd / 2, start - 0.1e-6,
                                             start + 0.9 * SHAPE_SPACING)
        rise_table.append((overdrive, rise))
        fall_table.append((slope, fall))
    return sorted(rise_table), sorted(fall_table)


def return_tables(pulses, level):
    """Peak and crossing slope of each pulse, and the return current and lag charge from the
    time OUT spends beyond the trip level."""
    charges, over, peak_table, slope_table = [], [], [], []
    for charge in PULSE_CHARGES:
        shape_time, shape, electrons = pulses[charge]
        slope, fall = falling_slope(shape_time, shape, level)
        peak_table.append(float(np.max(shape)))
        slope_table.append(slope)
        charges.append(electrons)
        if charge in RETURN_CHARGES:
            over.append(fall - measure.crossings(shape_time, shape, level, 1)[0])
    time_large, shape_large, _ = pulses[RETURN_CHARGES[-1]]
    after = time_large > time_large[np.argmax(shape_large)]
    linear = after & (shape_large < 0.75 * shape_large.max()) & (shape_large > 0.25 * shape_large.max())
    discharge_slope = -np.polyfit(time_large[linear], shape_large[linear], 1)[0]
    return_rate, lag_charge = model.discharge_from_pulses(
        [pulses[charge][2] for charge in RETURN_CHARGES], over, level, discharge_slope)
    return {"pulse_charge_e": np.array(charges), "pulse_peak_v": np.array(peak_table),
            "pulse_slope_v_per_s": np.array(slope_table), "discharge_slope_v_per_s": discharge_slope,
            "return_e_per_s": return_rate, "lag_charge_e": lag_charge}


def decision(frequency, density, noise, fire_overdrive, rise_table, pulses):
    """OUT's and the discriminator's own noise through the decision's pole, and the threshold's
    own pulse through the same pole: density, pole, sigma, RMS slope and filtered gain."""
    decision_density = model.decision_density(frequency, density, noise["vth"],
                                              noise["vth_to_stage"], noise["charge_to_stage"],
                                              noise["charge_to_out"])
    pole = model.decision_pole_hz(fire_overdrive, [x for x, _ in rise_table],
                                  [y for _, y in rise_table])
    threshold_time, threshold_shape, threshold_charge = pulses[1000.0]
    sigma, slope, gain = model.decision_noise(
        frequency, decision_density, threshold_time, threshold_shape / threshold_charge, pole)
    return decision_density, pole, sigma, slope, gain
