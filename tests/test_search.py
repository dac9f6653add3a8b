import numpy as np
import pytest

from egrix import search
from egrix.bench import trim_levels
from egrix.measure import MeasureError

VDD = 1.8
SPACING = 22e-6
FIRST = 3e-6


def synthetic_search(fires_up_to, logic_error=None, held_below=None, fires_lowered=False,
                     hit_delay=50e-9, hit_width=70e-9, stray_delay=None, check_injections=None,
                     final=None, out_of_range=None, wrong_trial=None):
    """Waveforms of a search on a pixel that fires at the search charge for k <= fires_up_to.

    held_below holds HIT high for every k below it, as a pixel trimmed under its baseline
    does; logic_error names a decision whose kept bit the logic gets wrong, and wrong_trial
    one at which it drives the wrong code. A search that reaches k = 31 makes one injection
    with the charge one LSB lower (check_injections sets another count at any k), which
    fires if fires_lowered. stray_delay adds a pulse that long after every injection that
    does not fire. final and out_of_range override what the logic drives at the end.
    """
    time = np.arange(0.0, 7 * SPACING + 10e-6, 10e-9)
    wave = {name: np.zeros(time.shape) for name in search.OUTPUTS + ("hit",)}
    wave["time"] = time

    def inject(start, trial, fired, driven=None):
        during = (time >= start - 2e-6) & (time < start + SPACING - 2e-6)
        drive(wave, during, trial if driven is None else driven)
        wave["inject_l"][(time >= start) & (time < start + 1e-6)] = VDD
        if held_below is not None and trial < held_below:
            wave["hit"][during] = VDD
            return True
        if fired:
            wave["hit"][(time >= start + hit_delay) & (time < start + hit_delay + hit_width)] = VDD
        elif stray_delay is not None:
            wave["hit"][(time >= start + stray_delay) & (time < start + stray_delay + 70e-9)] = VDD
        return fired

    # idle at code 0 after reset
    idle = time < FIRST - 2e-6
    drive(wave, idle, 16)
    if held_below is not None and 16 < held_below:
        wave["hit"][idle] = VDD

    # decisions
    k = 0
    for step in range(5):
        trial = k | (1 << (4 - step))
        driven = trial ^ 1 if wrong_trial == step else None
        fired = inject(FIRST + step * SPACING, trial, trial <= fires_up_to, driven)
        if fired != (logic_error == step):
            k = trial

    # end check at k = 31
    end = FIRST + 5 * SPACING
    oor = k == 0
    if check_injections is None:
        check_injections = 1 if k == 31 else 0
    for _ in range(check_injections):
        start = end
        wave["check"][(time >= start - 2e-6) & (time < start + SPACING - 2e-6)] = VDD
        oor = inject(start, k, fires_lowered)
        end += SPACING

    drive(wave, time >= end - 2e-6, max(k, 1) if final is None else final)
    wave["done"][time >= end] = VDD
    wave["oor"][time >= end] = VDD * (oor if out_of_range is None else out_of_range)
    return wave


def drive(wave, mask, k):
    sign, magnitude = (1, k - 16) if k >= 16 else (0, 16 - k)
    wave["sign"][mask] = VDD * sign
    for bit in range(4):
        wave[f"mag{bit}"][mask] = VDD * ((magnitude >> bit) & 1)


def review(wave):
    errors, k, notes = search.review(wave, VDD)
    return errors, k


# CLEAN SEARCHES

@pytest.mark.parametrize("fires_up_to", [1, 3, 11, 16, 17, 25, 30])
def test_clean_search_has_no_error(fires_up_to):
    errors, k, notes = search.review(synthetic_search(fires_up_to), VDD)
    assert errors == 0, notes
    assert k == fires_up_to


def test_never_firing_is_out_of_range():
    errors, k, notes = search.review(synthetic_search(0), VDD)
    assert errors == 0, notes
    assert k == 1


def test_code_read_from_sign_and_magnitude():
    time = np.array([0.0, 1e-6])
    for k in (1, 10, 15, 16, 17, 21, 31):
        wave = {name: np.zeros(2) for name in search.OUTPUTS}
        wave["time"] = time
        drive(wave, np.ones(2, bool), k)
        assert search.code_at(wave, 0.5e-6, VDD) == k


# LOGIC ERRORS

def test_wrong_kept_bit_is_counted():
    for step in range(5):
        errors, k = review(synthetic_search(21, logic_error=step))
        assert errors >= 1
        assert k != 21


def test_wrong_trial_code_is_counted():
    for step in range(5):
        assert review(synthetic_search(21, wrong_trial=step)) == (1, 21)


def test_wrong_final_code_is_counted():
    assert review(synthetic_search(21, final=22)) == (1, 22)
    assert review(synthetic_search(21, final=20)) == (1, 20)
    assert review(synthetic_search(0, final=2)) == (1, 2)


def test_wrong_range_flag_is_counted():
    assert review(synthetic_search(21, out_of_range=True)) == (1, 21)
    assert review(synthetic_search(0, out_of_range=False)) == (1, 1)


# END CHECK AT K = 31

def test_end_check_sets_the_range_flag():
    assert review(synthetic_search(31, fires_lowered=False)) == (0, 31)
    assert review(synthetic_search(31, fires_lowered=True)) == (0, 31)
    wave = synthetic_search(31, fires_lowered=True)
    assert search.level(wave, "oor", wave["time"][-1], VDD)


def test_end_check_with_the_flag_inverted_is_counted():
    assert review(synthetic_search(31, fires_lowered=False, out_of_range=True)) == (1, 31)
    assert review(synthetic_search(31, fires_lowered=True, out_of_range=False)) == (1, 31)


def test_end_check_needs_exactly_one_injection():
    for count in (0, 2, 3):
        for fires_lowered in (False, True):
            errors, k = review(synthetic_search(31, fires_lowered=fires_lowered,
                                                check_injections=count))
            assert errors >= 1, (count, fires_lowered)


def test_check_below_k_31_is_counted():
    assert review(synthetic_search(21, check_injections=1, out_of_range=False)) == (1, 21)
    assert review(synthetic_search(30, check_injections=1, out_of_range=False)) == (1, 30)
    wave = synthetic_search(21)
    injections = [FIRST + step * SPACING for step in range(5)]
    wave["check"][(wave["time"] >= injections[4] - 2e-6) & (wave["time"] < injections[4] + 2e-6)] = VDD
    errors, k = review(wave)
    assert errors >= 1


# HIT TIMING

def test_hit_counts_by_its_rising_edge_inside_the_window():
    # a pulse that rises 0.7 us after the injection and falls after the window still counts
    assert review(synthetic_search(21, hit_delay=0.7e-6, hit_width=0.5e-6)) == (0, 21)
    assert review(synthetic_search(21, hit_delay=0.75e-6, hit_width=2e-6)) == (0, 21)


def test_hit_after_the_window_is_not_counted():
    # the logic ignores these, so the replay must too
    assert review(synthetic_search(21, stray_delay=0.85e-6)) == (0, 21)
    assert review(synthetic_search(21, stray_delay=1.3e-6)) == (0, 21)
    assert review(synthetic_search(21, stray_delay=5e-6)) == (0, 21)


def test_hit_inside_the_window_that_the_logic_dropped_is_counted():
    errors, k = review(synthetic_search(21, stray_delay=0.75e-6))
    assert errors >= 1


def test_held_high_counts_as_fired():
    errors, k, notes = search.review(synthetic_search(21, held_below=19), VDD)
    assert errors == 0, notes
    assert k == 21
    wrong = synthetic_search(21, held_below=19)
    wrong["hit"][:] = 0.0
    errors, k, notes = search.review(wrong, VDD)
    assert errors >= 1


def test_held_high_from_the_start():
    # a pixel whose HIT idles high: every code below k = 27 holds it
    assert review(synthetic_search(28, held_below=27)) == (0, 28)
    assert review(synthetic_search(31, held_below=32, fires_lowered=False)) == (0, 31)
    wave = synthetic_search(31, held_below=32)
    assert wave["hit"][0] == VDD
    assert search.level(wave, "oor", wave["time"][-1], VDD)


# MISSING AND GARBLED RECORDS

def test_logic_that_never_ran_fails():
    wave = synthetic_search(21)
    wave["done"][:] = 0.0
    errors, k, notes = search.review(wave, VDD)
    assert errors == 1 and k is None


def test_injection_after_done_is_counted():
    wave = synthetic_search(21)
    late = (wave["time"] >= 6 * SPACING) & (wave["time"] < 6 * SPACING + 1e-6)
    wave["inject_l"][late] = VDD
    errors, k = review(wave)
    assert errors == 1


def test_missing_or_garbled_record_fails():
    for name in ("hit", "mag2", "oor", "time"):
        wave = synthetic_search(21)
        del wave[name]
        with pytest.raises(MeasureError):
            search.review(wave, VDD)
    for name in ("hit", "sign", "mag0", "check"):
        wave = synthetic_search(21)
        wave[name][500] = np.nan
        with pytest.raises(MeasureError):
            search.review(wave, VDD)
    wave = synthetic_search(21)
    wave["mag1"] = wave["mag1"][:-1]
    with pytest.raises(MeasureError):
        search.review(wave, VDD)
    for vdd in (np.nan, 0.0, None):
        with pytest.raises(MeasureError):
            search.review(synthetic_search(21), vdd)


# SWEEP OVER THE CODES

def decisions(highest):
    return {code: code <= highest for code in range(-15, 16)}


def test_sweep_code_is_the_highest_firing_code():
    assert search.sweep_code(decisions(13)) == (13, True)
    assert search.sweep_code(decisions(-15)) == (-15, True)
    assert search.sweep_code(decisions(-16)) == (-15, False)
    assert search.sweep_code(decisions(15), fired_lowered=False) == (15, True)
    assert search.sweep_code(decisions(15), fired_lowered=True) == (15, False)


def test_sweep_refuses_gaps_and_missing_codes():
    fired = decisions(13)
    fired[4] = False
    with pytest.raises(MeasureError, match="monotonic"):
        search.sweep_code(fired)
    fired = decisions(13)
    fired[15] = True
    with pytest.raises(MeasureError, match="monotonic"):
        search.sweep_code(fired)
    fired = decisions(13)
    del fired[0]
    with pytest.raises(MeasureError):
        search.sweep_code(fired)
    fired = decisions(13)
    fired[2] = None
    with pytest.raises(MeasureError):
        search.sweep_code(fired)
    with pytest.raises(MeasureError, match="one LSB lower"):
        search.sweep_code(decisions(15))


# HITS AFTER THE SEARCH

PROBES = [(10e-6, 836.0, False), (20e-6, 1164.0, True)]


def probe_record(pulses, held_until=0.0):
    time = np.arange(0.0, 30e-6, 10e-9)
    hit = np.where(time < held_until, VDD, 0.0)
    for start, width in pulses:
        hit[(time >= start) & (time < start + width)] = VDD
    return time, hit


def test_probes_give_the_expected_hits():
    time, hit = probe_record([(20.05e-6, 40e-9)], held_until=8e-6)
    assert search.probe_errors(time, hit, VDD, PROBES, 30e-6) == (0, [])


def test_probe_that_fires_wrongly_or_twice_is_counted():
    time, hit = probe_record([(10.05e-6, 40e-9), (20.05e-6, 40e-9)])
    assert search.probe_errors(time, hit, VDD, PROBES, 30e-6)[0] == 1
    time, hit = probe_record([])
    assert search.probe_errors(time, hit, VDD, PROBES, 30e-6)[0] == 1
    time, hit = probe_record([(20.05e-6, 40e-9), (20.5e-6, 40e-9)])
    assert search.probe_errors(time, hit, VDD, PROBES, 30e-6)[0] == 1
    time, hit = probe_record([(10.05e-6, 40e-9)])
    assert search.probe_errors(time, hit, VDD, PROBES, 30e-6)[0] == 2


def test_pixel_still_held_high_is_counted():
    time, hit = probe_record([(20.05e-6, 40e-9)], held_until=12e-6)
    errors, notes = search.probe_errors(time, hit, VDD, PROBES, 30e-6)
    assert errors == 1 and "still high" in notes[0]
    time, hit = probe_record([(20.05e-6, 20e-6)])
    errors, notes = search.probe_errors(time, hit, VDD, PROBES, 30e-6)
    assert errors == 1 and "end of the record" in notes[0]


def test_probes_refuse_a_garbled_record():
    time, hit = probe_record([(20.05e-6, 40e-9)])
    hit[1500] = np.nan
    with pytest.raises(MeasureError):
        search.probe_errors(time, hit, VDD, PROBES, 30e-6)
    with pytest.raises(MeasureError):
        search.probe_errors(time[:500], hit[:500], VDD, PROBES, 30e-6)


# TESTER SIDE

def test_missing_logic_fails(tmp_path):
    with pytest.raises(SystemExit):
        search.logic_lines(str(tmp_path))


def test_trim_levels_both_signs():
    assert trim_levels(5) == {"trim0": 1, "trim1": 0, "trim2": 1, "trim3": 0, "trim_sign": 1}
    assert trim_levels(-6) == {"trim0": 0, "trim1": 1, "trim2": 1, "trim3": 0, "trim_sign": 0}
    assert trim_levels(0)["trim_sign"] == 1
    with pytest.raises(ValueError):
        trim_levels(16)
    with pytest.raises(ValueError):
        trim_levels(-16)


# TESTER LEVELS IN BOTH MODES

VOLTS_PER_ELECTRON = 60.5e-6
VCAL_HI = 1.0


def with_levels(wave, sign, check_sign=None):
    """VCAL levels for the search charge, one LSB less while check is high.

    check_sign moves VCAL_LO at the end check the other way when it is -sign, as a tester
    that adds an LSB would.
    """
    check_sign = sign if check_sign is None else check_sign
    search_level = search.vcal_low_level(VCAL_HI, search.TARGET + search.LSB / 2,
                                         VOLTS_PER_ELECTRON, sign)
    checked = wave["check"] > VDD / 2
    wave["vcal_hi"] = np.full(wave["time"].shape, VCAL_HI)
    wave["vcal_lo"] = search_level + checked * check_sign * search.LSB * VOLTS_PER_ELECTRON
    return wave


def test_levels_exchange_about_vcal_hi():
    electrons = search.vcal_low_level(VCAL_HI, 1000.0, VOLTS_PER_ELECTRON, 1)
    holes = search.vcal_low_level(VCAL_HI, 1000.0, VOLTS_PER_ELECTRON, -1)
    assert electrons == pytest.approx(VCAL_HI - 0.0605)
    assert holes == pytest.approx(VCAL_HI + 0.0605)
    for sign in (1, -1):
        lower = search.vcal_low_level(VCAL_HI, 900.0, VOLTS_PER_ELECTRON, sign)
        higher = search.vcal_low_level(VCAL_HI, 1000.0, VOLTS_PER_ELECTRON, sign)
        assert abs(lower - VCAL_HI) < abs(higher - VCAL_HI)


def test_levels_refuse_a_bad_mode_or_scale():
    for sign in (0, 2, True, None):
        with pytest.raises(MeasureError):
            search.vcal_low_level(VCAL_HI, 1000.0, VOLTS_PER_ELECTRON, sign)
    for scale in (0.0, -VOLTS_PER_ELECTRON, np.nan):
        with pytest.raises(MeasureError):
            search.vcal_low_level(VCAL_HI, 1000.0, scale, 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_charges_of_the_search_and_its_end_check(sign):
    wave = with_levels(synthetic_search(31, fires_lowered=False), sign)
    charges = search.injection_charges(wave, VOLTS_PER_ELECTRON, sign, VDD)
    assert [check for _, check in charges] == [False] * 5 + [True]
    assert [charge for charge, _ in charges] == pytest.approx(
        [search.TARGET + search.LSB / 2] * 5 + [search.TARGET - search.LSB / 2])
    assert search.charge_errors(charges) == (0, [])


@pytest.mark.parametrize("sign", [1, -1])
def test_end_check_that_adds_an_lsb_is_counted(sign):
    wave = with_levels(synthetic_search(31, fires_lowered=False), sign, check_sign=-sign)
    charges = search.injection_charges(wave, VOLTS_PER_ELECTRON, sign, VDD)
    assert charges[-1][0] == pytest.approx(search.TARGET + 1.5 * search.LSB)
    errors, notes = search.charge_errors(charges)
    assert errors == 1 and "end check" in notes[0]


def test_levels_of_the_other_mode_are_counted():
    wave = with_levels(synthetic_search(21), 1)
    charges = search.injection_charges(wave, VOLTS_PER_ELECTRON, -1, VDD)
    assert all(charge < 0 for charge, _ in charges)
    assert search.charge_errors(charges)[0] == 5


def test_charge_off_by_more_than_the_tolerance_is_counted():
    charges = [(search.TARGET + search.LSB / 2 + 0.5, False),
               (search.TARGET + search.LSB / 2 - 1.5, False),
               (search.TARGET - search.LSB / 2 + 2.0, True)]
    errors, notes = search.charge_errors(charges)
    assert errors == 2
    assert "search injection 1" in notes[0] and "end check 2" in notes[1]
    assert search.charge_errors(charges, lsb=search.LSB + 10.0)[0] == 3


def test_charges_refuse_missing_or_garbled_levels():
    for name in ("vcal_hi", "vcal_lo", "inject_l"):
        wave = with_levels(synthetic_search(21), 1)
        del wave[name]
        with pytest.raises(MeasureError):
            search.injection_charges(wave, VOLTS_PER_ELECTRON, 1, VDD)
    wave = with_levels(synthetic_search(21), -1)
    wave["vcal_lo"][700] = np.nan
    with pytest.raises(MeasureError):
        search.injection_charges(wave, VOLTS_PER_ELECTRON, -1, VDD)
    wave = with_levels(synthetic_search(21), 1)
    for sign in (0, True):
        with pytest.raises(MeasureError):
            search.injection_charges(wave, VOLTS_PER_ELECTRON, sign, VDD)
    with pytest.raises(MeasureError):
        search.injection_charges(wave, 0.0, 1, VDD)


def test_probe_notes_name_the_carrier():
    time, hit = probe_record([])
    errors, notes = search.probe_errors(time, hit, VDD, PROBES, 30e-6, carrier="holes")
    assert errors == 1 and notes[0] == "1164 holes after the search gave 0 pulses"
