import dataclasses
import math
import numbers

import numpy as np

from egrix import measure


class ParameterError(ValueError):
    pass


# PARAMETERS OF ONE CORNER

TABLES = (("rise_overdrive_v", "rise_delay_s"), ("fall_slope_v_per_s", "fall_delay_s"),
          ("pulse_charge_e", "pulse_peak_v"), ("pulse_charge_e", "pulse_slope_v_per_s"))
POSITIVE = ("peak_gain_v_per_e", "return_e_per_s", "discharge_slope_v_per_s", "enc_e",
            "offset_sigma_e", "noise_sigma_v", "crossing_hz", "decision_gain_v_per_e")
LEAKAGE_A = 1e-9    # the model bench's leakage, the specification's end of range


@dataclasses.dataclass(frozen=True)
class Parameters:
    """The channel at one corner in one mode, from that corner's block simulations.

    With POL high the channel collects holes: OUT falls from its baseline and drives the
    pair's diode side, and M1 idles at a quarter of the tail instead of half. The pulse, its
    return, the leakage move, the threshold's slope, the DAC's steps, the noise and the
    discriminator's edges are then taken again, as are the baseline's parts of the offset.
    The discriminator's parts of the offset, step_mismatch, gain_sigma and stage_sigma are
    taken with electrons only and serve both modes. Charges are counted in the mode's
    carriers, and levels, peaks, overdrives and slopes are magnitudes of OUT's excursion from
    its baseline toward the signal's side.
    """

    corner: str
    holes: bool                     # the mode, POL high
    peak_gain_v_per_e: float        # growth of the OUT peak per carrier near threshold
    peak_offset_v: float            # OUT peak of the line through the two threshold charges at 0 e-
    return_e_per_s: float           # fitted return beyond a level, carriers a second
    discharge_slope_v_per_s: float  # OUT's return slope, 25 to 75 % of the largest peak
    lag_charge_e: float             # charge at no time beyond a level, the level's own charge removed
    fire_overdrive_v: float         # least peak overdrive that fires on the threshold's pulse
    pulse_charge_e: np.ndarray
    pulse_peak_v: np.ndarray
    pulse_slope_v_per_s: np.ndarray  # slope of OUT where it returns through the trip level
    rise_overdrive_v: np.ndarray
    rise_delay_s: np.ndarray
    fall_slope_v_per_s: np.ndarray
    fall_delay_s: np.ndarray
    dac_weights_e: np.ndarray       # (2, 4) magnitudes: [0] negative codes, [1] positive codes
    step_mismatch: float            # sigma of one DAC unit, a fraction of the unit
    gain_sigma: float               # relative sigma of a pixel's electrons per volt of trip shift
    stage_sigma: float              # relative sigma of a pixel's trip shift per unit of DAC current
    offset_sigma_e: float
    enc_e: float
    leakage_v_per_a: float          # move of the OUT baseline toward VTH per ampere of leakage
    noise_sigma_v: float            # decision noise at OUT through the decision's pole
    crossing_hz: float              # its Rice rate of zero upcrossings
    decision_gain_v_per_e: float    # peak per electron of the threshold's pulse through the pole

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError(f"corner must be a name, not {self.corner!r}")
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is bool:
                if not isinstance(value, (bool, np.bool_)):
                    raise ParameterError(f"{field.name} must be True or False, not {value!r}")
                object.__setattr__(self, field.name, bool(value))
            elif field.type is float:
                if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                        or not math.isfinite(value):
                    raise ParameterError(f"{field.name} must be a finite number, not {value!r}")
                object.__setattr__(self, field.name, float(value))
            elif field.type is np.ndarray:
                try:
                    array = np.array(value, dtype=float)
                except (TypeError, ValueError):
                    raise ParameterError(f"{field.name} is not numeric: {value!r}") from None
                if not np.all(np.isfinite(array)):
                    raise ParameterError(f"{field.name} holds a value that is not finite")
                array.flags.writeable = False
                object.__setattr__(self, field.name, array)
        for name in POSITIVE:
            if not getattr(self, name) > 0:
                raise ParameterError(f"{name} must be positive")
        for name in ("step_mismatch", "gain_sigma", "stage_sigma"):
            if not 0 <= getattr(self, name) < 1:
                raise ParameterError(f"{name} is a fraction, at least 0 and below 1")
        if not self.fire_overdrive_v >= 0:
            raise ParameterError("fire_overdrive_v cannot be negative")
        for abscissa, ordinate in TABLES:
            x, y = getattr(self, abscissa), getattr(self, ordinate)
            if x.ndim != 1 or x.shape != y.shape or x.size < 2:
                raise ParameterError(f"{abscissa} and {ordinate} must be equal 1-D tables")
            if np.any(x <= 0) or np.any(np.diff(x) <= 0):
                raise ParameterError(f"{abscissa} must be positive and rising")
            if np.any(y < 0):
                raise ParameterError(f"{ordinate} cannot be negative")
        check_weights(self.dac_weights_e)

    @classmethod
    def from_mapping(cls, mapping):
        names = {field.name for field in dataclasses.fields(cls)}
        if not isinstance(mapping, dict):
            raise ParameterError(f"a parameter record is a mapping, not {type(mapping).__name__}")
        missing = sorted(names - set(mapping))
        unknown = sorted(set(mapping) - names)
        if missing or unknown:
            raise ParameterError(f"parameter record: missing {missing}, unknown {unknown}")
        return cls(**mapping)

    @classmethod
    def from_record(cls, record, prefix="parameter_"):
        """The parameters that a model bench record holds under their prefixed names."""
        mapping = {}
        for field in dataclasses.fields(cls):
            try:
                value = np.asarray(record[prefix + field.name])
            except KeyError:
                # Records written before the hole mode hold electrons and name no mode.
                if field.name == "holes" and prefix == record_prefix(False):
                    mapping["holes"] = False
                    continue
                raise ParameterError(f"the record holds no {prefix + field.name}") from None
            mapping[field.name] = value.item() if value.ndim == 0 else value
        mapping["corner"] = str(mapping["corner"])
        return cls.from_mapping(mapping)


def record_prefix(holes):
    """Prefix of one mode's parameters in a model bench record."""
    return "holes_parameter_" if holes else "parameter_"


def polarity_sign(holes):
    """+1 when OUT rises with the collected charge (electrons), -1 when it falls (holes)."""
    return -1 if holes else 1


def check_weights(weights_e):
    weights = np.asarray(weights_e, dtype=float)
    if weights.ndim < 2 or weights.shape[-2:] != (2, 4):
        raise ParameterError(f"DAC weights are (2, 4) or a (2, 4) per pixel, not {weights.shape}")
    if not np.all(np.isfinite(weights)) or np.any(weights < 0):
        raise ParameterError("DAC weights are finite magnitudes in electrons")
    return weights


# THRESHOLD

def trip_level_v(threshold_e, parameters):
    """OUT's excursion from the baseline at which a pixel of this threshold trips.

    The threshold's own pulse must overdrive the static trip level a little to fire,
    so the level sits that overdrive below the pulse's peak.
    """
    peak = parameters.peak_offset_v + parameters.peak_gain_v_per_e * np.asarray(threshold_e, float)
    return peak - parameters.fire_overdrive_v


def dac_shift_e(code, weights_e):
    """Threshold shift in electrons at a signed trim code (-15..+15).

    weights_e[0][b] and weights_e[1][b] are the magnitudes by which bit b lowers the
    threshold for a negative code and raises it for a positive one. A population passes one
    (2, 4) record per pixel, shape (pixels, 2, 4), with one code per pixel.
    """
    weights = check_weights(weights_e)
    codes = np.asarray(code)
    if codes.dtype == bool or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError(f"trim code must be an integer, not {code!r}")
    if np.any(np.abs(codes) > 15):
        raise ValueError(f"trim code {code!r} out of range")
    magnitude = np.abs(codes)
    bits = (magnitude[..., None] >> np.arange(4)) & 1
    shift = np.where(codes < 0, -(bits * weights[..., 0, :]).sum(-1),
                     (bits * weights[..., 1, :]).sum(-1))
    return float(shift) if shift.ndim == 0 else shift


def pixel_weights_e(lsb_e, units, gain=1.0, stage=1.0):
    """DAC weights (pixels, 2, 4) of pixels built from their own 15 units.

    units holds each unit's current relative to nominal, (pixels, 15), bit b taking the next
    2^b of them. A pixel's gain (electrons per volt of trip shift) and first stage (trip shift
    per unit of current) scale every unit alike, each relative to nominal. Both signs steer
    the same units, so both rows are equal.
    """
    units = np.atleast_2d(np.asarray(units, dtype=float))
    if units.shape[-1] != 15 or units.ndim != 2:
        raise ParameterError(f"units are (pixels, 15), not {units.shape}")
    scale = np.broadcast_to(np.asarray(gain, float) * np.asarray(stage, float), units.shape[:1])
    edges = np.concatenate([[0], np.cumsum(2 ** np.arange(4))])
    magnitude = lsb_e * scale[:, None] * np.stack(
        [units[:, edges[b]:edges[b + 1]].sum(axis=1) for b in range(4)], axis=1)
    return np.stack([magnitude, magnitude], axis=1)


def threshold_e(code, offset_e, weights_e, nominal_e):
    """Threshold of a pixel in electrons, its own offset and trim code included."""
    return nominal_e + offset_e + dac_shift_e(code, weights_e)


def threshold_shift_v(pair_shift_v, baseline_shift_v, holes):
    """A device's shift of the threshold referred to OUT, from its two effects.

    pair_shift_v is its move of the OUT level at which the pair trips with OUT on G1, and
    baseline_shift_v its move of OUT's baseline in the same mode. With the inputs exchanged
    the pair needs the same imbalance to trip, so its part keeps its sign, and the model bench
    takes it with electrons for both modes. A baseline that rises nears VTH for electrons but
    leaves it for holes, whose VTH lies below.
    """
    return pair_shift_v - polarity_sign(holes) * baseline_shift_v


def offset_sigma_e(shift_v, sigma_v, slope_v_per_e):
    """Threshold spread in electrons from each device's trip shift per volt of its own draw.

    shift_v[i] is the trip shift for one volt on device i, and sigma_v[i] that device's
    mismatch sigma; the draws are independent, so they add in power. slope_v_per_e is the
    threshold's slope, the VTH that moves the threshold by one electron.
    """
    shift = np.asarray(shift_v, float)
    sigma = np.asarray(sigma_v, float)
    if shift.shape != sigma.shape or shift.ndim != 1 or shift.size == 0:
        raise measure.MeasureError("one shift and one sigma a device")
    if not (np.all(np.isfinite(shift)) and np.all(np.isfinite(sigma))) or np.any(sigma < 0):
        raise measure.MeasureError("shifts and sigmas must be finite, sigmas not negative")
    return math.sqrt(float(np.sum((shift * sigma) ** 2))) / slope_v_per_e


def relative_sigma(change, reference):
    """Relative sigma of a quantity from its change under each device's one-sigma draw."""
    change = np.asarray(change, float)
    if change.ndim != 1 or change.size == 0 or not np.all(np.isfinite(change)):
        raise measure.MeasureError("one finite change a device")
    if not reference > 0:
        raise measure.MeasureError("the reference must be positive")
    return math.sqrt(float(np.sum(change ** 2))) / reference


# TRIM RANGE RULE
# A pixel is in range when its offset lies within its own full-scale shift. Offsets are
# Gaussian, and the full-scale shift of each pixel is the nominal one times a Gaussian factor:
# its gain and first stage, and its 15 units averaged.

GAUSS_POINTS = 96


def full_scale_sigma(gain_sigma, stage_sigma, unit_mismatch):
    """Relative sigma of a pixel's full-scale shift, all 15 units set."""
    return math.sqrt(gain_sigma ** 2 + stage_sigma ** 2 + unit_mismatch ** 2 / 15)


def in_range_share(offset_sigma_e, full_scale_e, scale_sigma, margin_e=0.0):
    """Share of pixels whose offset lies within their own full-scale shift plus a margin.

    full_scale_e is the nominal shift at code +15 and -15 (one number, or a pair for the
    negative and positive side), and each pixel's factor on both sides is one Gaussian draw.
    """
    measure.finite(offset_sigma_e=offset_sigma_e, scale_sigma=scale_sigma, margin_e=margin_e)
    if not offset_sigma_e > 0 or scale_sigma < 0:
        raise measure.MeasureError("the offset sigma must be positive, the scale sigma not negative")
    below, above = np.broadcast_to(np.asarray(full_scale_e, float), (2,))
    x, w = np.polynomial.hermite_e.hermegauss(GAUSS_POINTS)
    factor = np.maximum(1.0 + scale_sigma * x, 0.0)
    scale = math.sqrt(2.0) * offset_sigma_e
    low = np.array([math.erf(v) for v in (factor * below + margin_e) / scale])
    high = np.array([math.erf(v) for v in (factor * above + margin_e) / scale])
    return float(np.sum(w * (low + high) / 2) / np.sum(w))


def rule_full_scale_e(offset_sigma_e, scale_sigma, share):
    """Nominal full-scale shift at which the given share of pixels lies within its own."""
    if not 0.5 < share < 1:
        raise measure.MeasureError("the share in range is a fraction above one half")

    def enough(full_scale):
        return in_range_share(offset_sigma_e, full_scale, scale_sigma) >= share

    low, high = 0.5 * offset_sigma_e, 20.0 * offset_sigma_e
    if not enough(high):
        raise measure.MeasureError(f"no full-scale shift up to {high:.0f} e- holds {share:.6f}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if enough(middle) else (middle, high)
    return high


def percentile_sigma(values):
    """Sigma from the 16th and 84th percentiles, which a tail of a few pixels does not move."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 10 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("ten or more finite values are needed")
    low, high = np.percentile(values, [15.865525, 84.134475])
    return float(high - low) / 2


def leakage_shift_e(leakage_a, parameters):
    """Threshold shift with leakage: the baseline moves toward a fixed VTH.

    Leakage flows out of IN for electrons and raises the baseline, and into IN for holes and
    lowers it, so in either mode it lowers the threshold. The move is linear and taken at
    LEAKAGE_A, so more leakage, or leakage the other way, is refused. It holds only the
    baseline's part: at 1 nA at tt on the extracted channel the leakage bench's shift was
    4.1 e- and 6.8 h+, against 2.8 e- and 5.1 h+ from this function.

    With holes the slow loop meets leakage by lowering M_N's idle current, which is M1's
    quarter of the tail, and the shift grows faster than linear well before that current is
    used up. At tt M_N idled at 6.1 nA, the baseline had moved 5 mV at 6.4 nA, and the
    leakage bench's shift was 130 h+ at 6 nA.
    """
    measure.finite(leakage_a=leakage_a)
    if not 0 <= leakage_a <= LEAKAGE_A:
        raise measure.MeasureError(f"the leakage move is taken from 0 to {LEAKAGE_A * 1e9:g} nA, "
                                   f"not at {leakage_a * 1e9:g} nA")
    return -parameters.leakage_v_per_a * leakage_a / parameters.peak_gain_v_per_e


def enc_e(frequency, density, peak_gain_v_per_e):
    """ENC: the OUT noise in rms volts over the peak gain per electron."""
    return measure.enc(frequency, density, peak_gain_v_per_e)


# TIME OVER THRESHOLD

def over_level_s(charge_e, level_v, parameters):
    """Time OUT spends beyond a level: the charge beyond it returned at the return current.

    For electrons M1 turns off and M_N's idle current, half the tail, returns the charge. For
    holes M1 sinks most of the tail against M_N's idle quarter, so each mode has its own
    return current and lag charge from its own pulses. At tt on the extracted channel, with
    OUT back at three quarters of a 10000-carrier peak, the net return into IN was 11.4 nA
    with electrons and 14.0 nA with holes. With holes M1 then carried 20.1 nA of the tail's
    25.3 nA and M2 1.8 nA, and the remaining 3.5 nA reached the tail node capacitively as OUT
    returned, so holes returned well below the 19.6 nA that the idle currents suggest.

    The pair is not fully switched while OUT moves out and nears the level, so the return
    current is the slope of charge against time beyond the level, and lag_charge_e takes
    up the difference; it comes out negative when the pulse returns faster at first. Between
    4500 and 10000 carriers the model bench fits 15.9 nA for electrons and 23.6 nA for holes
    at tt, above the net currents, with lag charges of -8525 e- and -14809 h+.
    """
    above = charge_e - parameters.lag_charge_e - level_v * (
        parameters.return_e_per_s / parameters.discharge_slope_v_per_s)
    return max(above, 0.0) / parameters.return_e_per_s


def discharge_from_pulses(charges_e, over_s, level_v, slope_v_per_s):
    """Return current and lag charge from OUT's time beyond one level at two or more charges."""
    charges = np.asarray(charges_e, float)
    over = np.asarray(over_s, float)
    if charges.shape != over.shape or charges.size < 2 or np.any(np.diff(charges) <= 0):
        raise measure.MeasureError("one time a charge, at two or more rising charges")
    measure.finite(level_v=level_v, slope_v_per_s=slope_v_per_s)
    per_second, _ = np.polyfit(over, charges, 1)
    if not per_second > 0 or not slope_v_per_s > 0:
        raise measure.MeasureError("time beyond the level does not grow with charge")
    lag = float(np.mean(charges - per_second * over - level_v * per_second / slope_v_per_s))
    return float(per_second), lag


def _table(x, xs, ys):
    return float(np.interp(math.log(x), np.log(xs), ys))


def pulse_peak_v(charge_e, parameters):
    return _table(charge_e, parameters.pulse_charge_e, parameters.pulse_peak_v)


def crossing_slope_v_per_s(charge_e, parameters):
    return _table(charge_e, parameters.pulse_charge_e, parameters.pulse_slope_v_per_s)


def rise_delay_s(overdrive_v, parameters):
    """Discriminator's rising delay at a peak overdrive, held at the table's ends."""
    return _table(overdrive_v, parameters.rise_overdrive_v, parameters.rise_delay_s)


def fall_delay_s(slope_v_per_s, parameters):
    """Discriminator's trailing delay on a returning input, held at the table's ends."""
    return _table(slope_v_per_s, parameters.fall_slope_v_per_s, parameters.fall_delay_s)


def tot_s(charge_e, threshold, parameters):
    """Time over threshold of one hit; a hit that does not reach the trip level gives 0."""
    measure.finite(charge_e=charge_e, threshold=threshold)
    level = float(trip_level_v(threshold, parameters))
    if not level > 0:
        raise measure.MeasureError("the trip level is not on the signal's side of the baseline")
    overdrive = pulse_peak_v(charge_e, parameters) - level
    if overdrive <= 0:
        return 0.0
    trailing = fall_delay_s(crossing_slope_v_per_s(charge_e, parameters), parameters)
    width = over_level_s(charge_e, level, parameters) + trailing - rise_delay_s(overdrive, parameters)
    return max(width, 0.0)


# DECISION NOISE
# The discriminator decides on OUT against VTH, so the noise that moves a decision is OUT's own
# and the discriminator's, referred to OUT. The first stage integrates the overdrive on TRIM_A,
# so the decision follows OUT through a pole set by its rising delay at the least overdrive
# that fires, and the threshold's own pulse passes the same pole. The filtered noise is slow
# against the pulse, so a charge fires when one Gaussian draw lifts the filtered pulse's peak
# to the threshold's: the S-curve is an error function of width sigma over the filtered peak
# gain, with no offset. With no charge, Rice's rate of upcrossings of the threshold's level is
# the noise-hit rate.

def decision_density(frequency, out_density, vth_density, vth_to_stage, charge_to_stage,
                     charge_to_out):
    """Noise density at OUT as the decision sees it, per root hertz.

    The discriminator's own density at VTH is referred to OUT through the first stage's
    response to VTH and to OUT, the latter from the charge source's response at both nodes.
    Above the frequency where the first stage's gain from VTH falls below one its own noise is
    no longer an input noise, and is left out.
    """
    arrays = [np.asarray(value, float) for value in
              (frequency, out_density, vth_density, vth_to_stage, charge_to_stage, charge_to_out)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise measure.MeasureError("densities and responses must share one grid")
    if not all(np.all(np.isfinite(array)) for array in arrays) or np.any(arrays[4] <= 0):
        raise measure.MeasureError("densities and responses must be finite, responses positive")
    f, out, vth, vth_gain, charge_gain, out_gain = arrays
    referred = np.where(f < unity_hz(f, vth_gain), vth * vth_gain * out_gain / charge_gain, 0.0)
    return np.sqrt(out ** 2 + referred ** 2)


def unity_hz(frequency, gain):
    """First frequency at which a response falls below one."""
    below = np.nonzero(np.asarray(gain) < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the first stage's gain does not fall through one on the sweep")
    return float(frequency[below[0]])


def decision_pole_hz(overdrive_v, rise_overdrive_v, rise_delay_s):
    """Pole of the decision: one over 2 pi the rising delay at the least overdrive that fires.

    The delay follows a power law of the overdrive through the table's two smallest entries,
    because the least overdrive lies below the table.
    """
    x, y = measure.record(rise_overdrive_v, rise_delay_s)
    x, y = x[:2], y[:2]
    if not (0 < x[0] < x[1] and y[0] > 0 and y[1] > 0):
        raise measure.MeasureError("the rising-delay table needs two positive, rising overdrives")
    exponent = math.log(y[1] / y[0]) / math.log(x[1] / x[0])
    delay = y[0] * (overdrive_v / x[0]) ** exponent
    if not delay > 0 or not math.isfinite(delay):
        raise measure.MeasureError("no rising delay at the least overdrive")
    return 1.0 / (2 * math.pi * delay)


def decision_moments(frequency, density, pole_hz):
    """RMS voltage and RMS slope (volts per second) of a density through one pole."""
    f, s = measure.record(frequency, density)
    if np.any(f <= 0) or np.any(s < 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError("frequency must rise from above 0 and density not be negative")
    measure.finite(pole_hz=pole_hz)
    if not pole_hz > 0:
        raise measure.MeasureError("the pole must be positive")
    power = s * s / (1 + (f / pole_hz) ** 2)
    zeroth = float(np.trapezoid(power, f))
    second = float(np.trapezoid(power * (2 * math.pi * f) ** 2, f))
    if not zeroth > 0:
        raise measure.MeasureError("the density holds no power")
    return math.sqrt(zeroth), math.sqrt(second)


def filtered_peak(time_s, pulse, pole_hz):
    """Peak of a pulse through one pole, the pulse held at its first value before it starts."""
    t, v = measure.record(time_s, pulse)
    measure.finite(pole_hz=pole_hz)
    tau = 1.0 / (2 * math.pi * pole_hz)
    grid = np.arange(t[0], t[-1], min(tau / 20, float(np.min(np.diff(t)[np.diff(t) > 0]))))
    x = np.interp(grid, t, v)
    decay = math.exp(-(grid[1] - grid[0]) / tau)
    y = np.empty_like(x)
    y[0] = x[0]
    for index in range(1, x.size):
        y[index] = x[index - 1] + (y[index - 1] - x[index - 1]) * decay
    return float(np.max(y))


def decision_noise(frequency, density, pulse_time_s, pulse_v_per_e, pole_hz):
    """Sigma, RMS slope and filtered peak gain of the decision: (volts, volts per second,
    volts per electron)."""
    sigma, slope = decision_moments(frequency, density, pole_hz)
    gain = filtered_peak(pulse_time_s, pulse_v_per_e, pole_hz)
    if not gain > 0:
        raise measure.MeasureError("the filtered pulse does not rise above its baseline")
    return sigma, slope, gain


def crossing_hz(sigma_v, slope_v_per_s):
    """Rice's rate of zero upcrossings from the rms and the rms slope."""
    return slope_v_per_s / (2 * math.pi * sigma_v)


def decision_width_e(parameters):
    """Width of the S-curve, sigma over the filtered peak gain."""
    return parameters.noise_sigma_v / parameters.decision_gain_v_per_e


def decision_offset_e(parameters):
    """50 % point less the noise-free threshold: none, as the filtered noise is slow."""
    return 0.0


def noise_hit_rate_hz(thresholds_e, parameters):
    """Rice's rate of upcrossings of each threshold's level by the decision noise, a pixel."""
    level = np.asarray(thresholds_e, float) * parameters.decision_gain_v_per_e
    if np.any(level <= 0):
        raise measure.MeasureError("a threshold is not above the baseline")
    return parameters.crossing_hz * np.exp(-0.5 * (level / parameters.noise_sigma_v) ** 2)


def threshold_at_rate_e(rate_hz, parameters):
    """Threshold at which the noise-hit rate a pixel falls to the given rate."""
    measure.finite(rate_hz=rate_hz)
    if not 0 < rate_hz < parameters.crossing_hz:
        raise measure.MeasureError("the rate must lie between 0 and the crossing rate")
    return (parameters.noise_sigma_v * math.sqrt(2 * math.log(parameters.crossing_hz / rate_hz))
            / parameters.decision_gain_v_per_e)
