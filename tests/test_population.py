import dataclasses
import io

import numpy as np
import pytest

from egrix import population
from egrix.population import PopulationError, Spreads

LSB = 119.0
CLEAN = Spreads(offset_rms_e=0.0, unit_mismatch=0.0, lsb_e=LSB, width_e=0.0)


@pytest.fixture(scope="module")
def harness():
    population.build()


def trim(tmp_path, offset, weights, spreads, jobs=1, name="population.txt"):
    path = tmp_path / name
    population.write_population(path, offset, weights, spreads)
    codes, flags, _ = population.search(str(path), len(offset), jobs, str(tmp_path))
    return codes, flags


def nominal(pixels):
    return np.repeat(population.nominal_weights(LSB)[None], pixels, axis=0)


# EQUATIONS
def test_shift_follows_the_set_bits_and_the_sign():
    weights = np.array([[1.0, 20.0, 300.0, 4000.0], [5.0, 60.0, 700.0, 8000.0]])
    assert population.dac_shift_e(0, weights) == 0.0
    assert population.dac_shift_e(5, weights) == 705.0
    assert population.dac_shift_e(-5, weights) == -301.0
    assert population.dac_shift_e(-10, weights) == -4020.0
    assert population.dac_shift_e(15, weights) == 8765.0
    assert population.threshold_e(-3, 40.0, weights, 1000.0) == 1000.0 + 40.0 - 21.0


def test_shift_on_nominal_weights_is_code_times_lsb():
    codes = np.arange(-15, 16)
    shift = population.dac_shift_e(codes, nominal(codes.size))
    assert np.allclose(shift, codes * LSB)


def test_code_beyond_the_dac_is_refused():
    with pytest.raises(ValueError):
        population.dac_shift_e(16, population.nominal_weights(LSB))


# POPULATION
def test_each_bit_spreads_with_its_unit_count():
    spreads = Spreads(offset_rms_e=400.0, unit_mismatch=0.05, lsb_e=LSB, width_e=0.0)
    offset, weights = population.draw(40000, spreads, seed=3)
    assert np.std(offset) == pytest.approx(400.0, rel=0.02)
    assert np.array_equal(weights[:, 0], weights[:, 1])
    for b in range(4):
        assert np.mean(weights[:, 1, b]) == pytest.approx(2 ** b * LSB, rel=0.002)
        assert np.std(weights[:, 1, b]) == pytest.approx(0.05 * LSB * np.sqrt(2 ** b), rel=0.03)


def test_a_named_seed_draws_the_same_population():
    first = population.draw(50, population.PLACEHOLDER)
    again = population.draw(50, population.PLACEHOLDER)
    other = population.draw(50, population.PLACEHOLDER, seed=population.POPULATION_SEED + 1)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[0], other[0])


# KNOWN ANSWERS
# The search charge is 1059.5 e-, and each code is the highest whose threshold lies strictly
# below it: offset + code x 119 < 59.5.
KNOWN = [  # offset e-, code, out_of_range
    (0.0, 0, False),
    (59.0, 0, False),
    (60.0, -1, False),
    (300.0, -3, False),
    (-300.0, 3, False),
    (1000.0, -8, False),
    (-1200.0, 10, False),      # idles high at code 0
    (1780.0, -15, False),
    (-1780.0, 15, False),
    (1900.0, -15, True),
    (-1900.0, 15, True),
    (3000.0, -15, True),
    (-3000.0, 15, True),       # idles high at every code
]


def test_noise_free_pixels_end_at_the_code_of_the_equations(tmp_path, harness):
    offset = np.array([k[0] for k in KNOWN])
    codes, flags = trim(tmp_path, offset, nominal(offset.size), CLEAN)
    assert codes.tolist() == [k[1] for k in KNOWN]
    assert flags.tolist() == [k[2] for k in KNOWN]

    threshold = population.threshold_e(codes, offset, nominal(offset.size), 1000.0)
    inside = threshold[~flags]
    assert np.all(inside < 1000.0 + LSB / 2) and np.all(inside >= 1000.0 - LSB / 2)


def test_mismatched_pixels_follow_the_search_rule(tmp_path, harness):
    spreads = Spreads(offset_rms_e=600.0, unit_mismatch=0.08, lsb_e=LSB, width_e=0.0)
    offset, weights = population.draw(400, spreads, seed=11)
    codes, flags = trim(tmp_path, offset, weights, spreads)
    expected, expected_flags = population.reference_search(offset, weights, spreads)
    assert np.array_equal(codes, expected)
    assert np.array_equal(flags, expected_flags)
    assert flags.any() and (codes == 15).any() and (codes == -15).any()


def test_noisy_search_lands_within_one_code_and_repeats(tmp_path, harness):
    spreads = Spreads(offset_rms_e=400.0, unit_mismatch=0.04, lsb_e=LSB, width_e=142.0)
    offset, weights = population.draw(300, spreads, seed=12)
    codes, flags = trim(tmp_path, offset, weights, spreads)
    expected, _ = population.reference_search(offset, weights, spreads)
    assert np.all(np.abs(codes - expected) <= 1)
    assert (codes != expected).any()

    sharded, sharded_flags = trim(tmp_path, offset, weights, spreads, jobs=2, name="again.txt")
    assert np.array_equal(codes, sharded) and np.array_equal(flags, sharded_flags)


# FIGURES
def test_figures_from_known_codes():
    offset = np.array([0.0, 300.0, -300.0, 1900.0])
    codes = np.array([0, -3, 3, -15])
    flags = np.array([False, False, False, True])
    result = population.figures(offset, nominal(4), codes, flags, CLEAN)
    trimmed = np.array([1000.0, 943.0, 1057.0])
    assert result["trimmed_mean_e"] == pytest.approx(trimmed.mean())
    assert result["trimmed_rms_e"] == pytest.approx(trimmed.std())
    assert result["trimmed_worst_e"] == pytest.approx(57.0)
    assert result["untrimmed_rms_e"] == pytest.approx(np.std(1000.0 + offset))
    assert result["in_range_percent"] == 75.0
    assert (result["out_of_range"], result["out_of_range_low"], result["out_of_range_high"]) == (1, 1, 0)
    assert (result["code_m3"], result["code_p3"], result["code_0"], result["code_m15"]) == (1, 1, 1, 1)
    assert result["codes_off_noise_free"] == 0


def test_run_prints_every_figure(tmp_path, harness):
    out = io.StringIO()
    result = population.run(population.PLACEHOLDER, pixels=200, work=str(tmp_path), out=out)
    lines = out.getvalue().splitlines()
    assert len(lines) == len(result)
    for line in lines:
        name, value = line.split(" = ")
        assert name in result and np.isfinite(float(value))
    slot = population.SETTLE + population.INJECTIONS * population.SPACING
    assert result["pixels"] == 200 and result["search_cycles"] >= 200 * (6 * slot - 1)


# BAD INPUT
def good_file(tmp_path):
    path = tmp_path / "good.txt"
    population.write_population(path, np.array([0.0, 300.0]), nominal(2), CLEAN)
    return path.read_text().splitlines()


@pytest.mark.parametrize("change", [
    lambda lines: lines[:1] + lines[2:],                                  # no target
    lambda lines: [lines[0].replace("2", "3")] + lines[1:],               # format
    lambda lines: [line.replace("pixels 2", "pixels 3") for line in lines],
    lambda lines: lines[:-1],                                             # cut short
    lambda lines: lines[:-2] + lines[-1:],                                # one pixel missing
    lambda lines: lines[:-1] + [lines[-2]] + lines[-1:],                  # one pixel twice
    lambda lines: [line.replace("300.0", "3OO.0") for line in lines],     # not a number
    lambda lines: [line.replace("300.0", "nan") for line in lines],
    lambda lines: lines[:-2] + [lines[-2].rsplit(" ", 1)[0]] + lines[-1:],  # a weight missing
    lambda lines: lines[:2] + ["gain_e 1.0"] + lines[2:],                 # unknown field
])
def test_garbled_population_fails(tmp_path, harness, change):
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(change(good_file(tmp_path))) + "\n")
    with pytest.raises(PopulationError):
        population.search(str(path), 2, 1, str(tmp_path))


def test_missing_population_fails(tmp_path, harness):
    with pytest.raises(PopulationError):
        population.search(str(tmp_path / "none.txt"), 2, 1, str(tmp_path))


def test_garbled_codes_fail(tmp_path, harness):
    path = tmp_path / "good.txt"
    population.write_population(path, np.array([0.0, 300.0]), nominal(2), CLEAN)
    population.search(str(path), 2, 1, str(tmp_path))
    lines = (tmp_path / "codes_0.txt").read_text().splitlines()
    assert population.read_codes(tmp_path / "codes_0.txt", 0, 2)[0].tolist() == [0, -3]

    count = 5 * population.INJECTIONS
    for bad in (lines[:-1], lines[:-3] + lines[-2:],
                [l.replace(f"1 -3 0 {count}", f"1 -3 x {count}") for l in lines],
                [l.replace(f"1 -3 0 {count}", f"1 -3 0 {count - 1}") for l in lines],
                [l.replace("1 -3 0", "1 -16 0") for l in lines]):
        (tmp_path / "bad.txt").write_text("\n".join(bad) + "\n")
        with pytest.raises(PopulationError):
            population.read_codes(tmp_path / "bad.txt", 0, 2)
    with pytest.raises(PopulationError):
        population.read_codes(tmp_path / "none.txt", 0, 2)
    with pytest.raises(PopulationError):
        population.read_codes(tmp_path / "codes_0.txt", 0, 3)


# PIXEL STEP AND THE TRIM RANGE RULE
STEPPED = Spreads(offset_rms_e=394.0, unit_mismatch=0.047, lsb_e=121.0, width_e=0.0,
                  gain_sigma=0.02, stage_sigma=0.09)


def test_each_pixel_scales_all_its_units_alike():
    offset, weights = population.draw(40000, STEPPED, seed=4)
    full = population.dac_shift_e(np.full(offset.size, 15), weights)
    expected = np.sqrt(0.02 ** 2 + 0.09 ** 2 + 0.047 ** 2 / 15)
    assert np.std(full) / np.mean(full) == pytest.approx(expected, rel=0.03)
    # bit 0 and bit 3 share the pixel's scale, so they correlate
    assert np.corrcoef(weights[:, 1, 0], weights[:, 1, 3])[0, 1] > 0.5


def test_without_step_spread_the_draw_is_the_earlier_one():
    plain = Spreads(offset_rms_e=394.0, unit_mismatch=0.047, lsb_e=121.0, width_e=0.0)
    offset, weights = population.draw(100, plain, seed=9)
    rng = np.random.default_rng(9)
    assert np.array_equal(offset, rng.normal(0.0, 394.0, 100))
    units = rng.normal(1.0, 0.047, (100, 15))
    assert np.allclose(weights[:, 1, 0], 121.0 * units[:, 0])


def test_integral_agrees_with_a_drawn_population():
    # a narrow range, so that about 1 % of 200,000 pixels fall out and the count is resolved
    spreads = dataclasses.replace(STEPPED, lsb_e=2.6 * 394.0 / 15)
    offset, weights = population.draw(200000, spreads, seed=21)
    _, flags = population.reference_search(offset, weights, spreads)
    sigma = population.model.full_scale_sigma(0.02, 0.09, 0.047)
    share = population.model.in_range_share(394.0, 15 * spreads.lsb_e, sigma,
                                            margin_e=spreads.lsb_e / 2)
    drawn = 1 - flags.mean()
    error = np.sqrt(share * (1 - share) / offset.size)
    assert abs(drawn - share) < 4 * error + 2e-4


def test_rule_puts_the_goal_within_range():
    rule = population.chip_rule(STEPPED)
    assert rule.share_within == pytest.approx(0.9999, abs=1e-8)
    assert rule.share_in_range > rule.share_within
    assert rule.ib_trim_a == pytest.approx(population.IB_TRIM_CEILING * rule.lsb_e / STEPPED.lsb_e)
    assert 4.1 < rule.k < 4.3


def test_tester_rule_from_scans_agrees_with_the_spreads():
    rule = population.chip_rule(STEPPED)
    scanned = population.draw(100000, STEPPED, seed=22)
    tester = population.tester_rule(*scanned, STEPPED)
    assert tester.ib_trim_a == pytest.approx(rule.ib_trim_a, rel=0.02)


# PRODUCTION TIMING

def test_injections_for_the_added_noise():
    # (pi / 2) (172.8 / 12)^2 = 325.7, so 326; twice the width needs four times the injections
    assert population.injections_needed(172.8) == 326
    assert population.injections_needed(345.6) == pytest.approx(4 * 325.7, abs=2)
    assert population.injections_needed(172.8, added_e=24.0) == 82


def test_search_times_of_a_pixel_an_island_and_a_chip():
    times = population.search_times_ms(330)
    # six slots of 40 us and 330 injections 20 us apart
    assert times["pixel"] == pytest.approx(6 * 6.64, rel=1e-12)
    assert times["island"] == pytest.approx(4 * times["pixel"], rel=1e-12)
    assert times["chip"] == times["island"]
    assert times["islands"] == 16384


# HOLE MODE
def bench_parameters(mode, **changes):
    values = dict(
        corner="tt", holes=mode, peak_gain_v_per_e=15e-6, peak_offset_v=0.0,
        return_e_per_s=7.5e10, discharge_slope_v_per_s=1.5e6, lag_charge_e=200.0,
        fire_overdrive_v=5e-3, pulse_charge_e=np.array([1000.0, 10000.0]),
        pulse_peak_v=np.array([0.02, 0.2]), pulse_slope_v_per_s=np.array([2e6, 2e6]),
        rise_overdrive_v=np.array([0.01, 0.1]), rise_delay_s=np.array([40e-9, 25e-9]),
        fall_slope_v_per_s=np.array([0.5e6, 2e6]), fall_delay_s=np.array([50e-9, 30e-9]),
        dac_weights_e=np.array([[100.0, 200.0, 400.0, 800.0]] * 2), step_mismatch=0.037,
        gain_sigma=0.0065, stage_sigma=0.036, offset_sigma_e=395.0, enc_e=140.0,
        leakage_v_per_a=1e6, noise_sigma_v=1.5e-3, crossing_hz=3e6, decision_gain_v_per_e=10e-6)
    values.update(changes)
    return population.model.Parameters(**values)


def bench_record(folder, netlist="schematic", **hole_changes):
    """A record as the model bench writes it, both modes in one file."""
    entries = {"rule_search_lsb_e": 101.0, "holes_rule_search_lsb_e": 109.0, "netlist": netlist}
    for prefix, parameters in (("parameter_", bench_parameters(False)),
                               ("holes_parameter_", bench_parameters(True, **hole_changes))):
        entries.update({f"{prefix}{field.name}": np.asarray(getattr(parameters, field.name))
                        for field in dataclasses.fields(parameters)})
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model_record.npz"
    np.savez(path, **entries)
    return path


def test_each_mode_takes_its_own_spreads_from_the_record(tmp_path):
    path = bench_record(tmp_path, offset_sigma_e=450.0, noise_sigma_v=1.6e-3,
                        dac_weights_e=np.array([[110.0, 220.0, 440.0, 880.0]] * 2))
    electrons, corner = population.spreads_from_record(path)
    holes, _ = population.spreads_from_record(path, holes=True)
    assert corner == "tt"
    assert electrons == population.spreads_of(bench_parameters(False))
    assert (electrons.offset_rms_e, electrons.lsb_e, electrons.width_e) == (395.0, 100.0, 150.0)
    assert (holes.offset_rms_e, holes.lsb_e) == (450.0, 110.0)
    assert holes.width_e == pytest.approx(160.0)
    assert holes.unit_mismatch == electrons.unit_mismatch
    assert population.search_lsb_from_record(path, holes=True) == 109.0
    assert population.chip_rule(holes).ib_trim_a > population.chip_rule(electrons).ib_trim_a


def test_a_record_of_the_wrong_mode_is_refused(tmp_path):
    path = bench_record(tmp_path, holes=False)
    with pytest.raises(PopulationError, match="other mode"):
        population.spreads_from_record(path, holes=True)


def test_the_source_names_the_run_and_its_netlist(tmp_path):
    path = bench_record(tmp_path / "spec" / "model" / "tt")
    source = population.record_source(path)
    assert "at tt on the schematic" in source and "spec/model/tt" in source
    assert "extracted layout" in population.record_source(
        bench_record(tmp_path / "other", netlist="extracted layout"))


def test_hole_rule_figures_carry_the_mode_before_the_unit():
    out = io.StringIO()
    population.print_rule(population.chip_rule(STEPPED), out, holes=True)
    names = [line.split(" = ")[0] for line in out.getvalue().splitlines()]
    assert names == ["rule_ib_trim_holes_na", "rule_lsb_holes_e", "rule_full_scale_holes_e",
                     "rule_k_holes", "rule_scale_sigma_holes_pct", "rule_within_holes_pct",
                     "rule_in_range_holes_pct"]
    out = io.StringIO()
    population.print_rule(population.chip_rule(STEPPED), out)
    assert out.getvalue().splitlines()[0].startswith("rule_ib_trim_na = ")


def test_both_modes_trimmed_and_recorded(tmp_path, harness, monkeypatch):
    path = bench_record(tmp_path / "run", offset_sigma_e=450.0)
    doc = tmp_path / "population.rst"
    monkeypatch.setattr(population, "tree_commit", lambda: "0000000")
    status = population.main(["--pixels", "300", "--record", str(doc), "--spreads-from", str(path)])
    text = doc.read_text()
    assert status == 0
    assert text.count("Electron mode\n-------------") == 1
    assert text.count("Hole mode\n---------") == 1
    assert text.count("Trim range\n~~~~~~~~~~") == 2
    hole = text[text.index("Hole mode\n"):]
    assert "offset rms, 450 h+" in hole and "LSB of the channel's own threshold search there, 109.00 h+" in hole
    assert "trimmed_rms_e" in hole and "(h+)" in hole and "(e-)" not in hole
    assert "on the schematic" in text and "0000000" in text


def test_hole_mode_needs_a_record():
    with pytest.raises(SystemExit):
        population.main(["--mode", "holes"])
