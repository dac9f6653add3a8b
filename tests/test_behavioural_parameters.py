import dataclasses
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "records"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import behavioural_parameters as generator  # noqa: E402
from test_model import record  # noqa: E402

from egrix import model  # noqa: E402


def write_record(folder, corner, holes_changes=None, **changes):
    entries = {}
    for holes in (False, True):
        values = record(corner=corner, holes=holes, **changes)
        if holes:
            values.update(holes_changes or {})
        parameters = model.Parameters(**values)
        prefix = model.record_prefix(holes)
        entries.update({prefix + field.name: np.asarray(getattr(parameters, field.name))
                        for field in dataclasses.fields(parameters)})
    path = generator.record_path(folder, corner)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    np.savez(path, netlist="extracted layout", **entries)
    return path


@pytest.fixture
def records(tmp_path):
    for index, corner in enumerate(generator.CORNERS):
        write_record(tmp_path, corner, holes_changes={"lag_charge_e": 100.0},
                     discharge_slope_v_per_s=1.5e6 * (1 + 0.1 * index))
    return tmp_path


def entries(text, name):
    """Key to value of one generated function's case."""
    body = re.search(rf"function automatic \w+ {name}\(.*?endfunction", text, re.DOTALL)
    assert body, f"no function {name}"
    return {int(key): value for key, value in
            re.findall(r"^\s+(\d+): return ([^;]+);", body.group(0), re.MULTILINE)}


def generate(records, tmp_path):
    out = tmp_path / "egrix_parameters.svh"
    generator.main([str(records), str(out)])
    return out.read_text()


# KNOWN ANSWERS
# tt electrons at code 0: the trip level is 15 uV x 1000 - 5 mV = 10 mV, and 6000 e- stay
# beyond it (6000 - 200 - 0.010 x 7.5e10 / 1.5e6) / 7.5e10 = 70.667 ns. The pulse peaks at
# 160.1 mV, above the rising table's end, so HIT rises 25 ns late and trails by 30 ns.

def test_the_check_values_are_the_models(records, tmp_path):
    text = generate(records, tmp_path)
    codes = {code: index for index, code in enumerate(generator.CHECK_CODES)}
    thresholds = entries(text, "check_threshold_e")
    assert float(thresholds[codes[-15]]) == pytest.approx(1000.0 - 1540.0)
    assert float(thresholds[codes[0]]) == pytest.approx(1000.0)
    assert float(thresholds[codes[15]]) == pytest.approx(1000.0 + 1680.0)
    assert float(thresholds[codes[-4]]) == pytest.approx(1000.0 - 400.0)
    assert float(thresholds[codes[8]]) == pytest.approx(1000.0 + 900.0)
    held = entries(text, "check_held")
    assert held[codes[-15]] == "1'b1" and held[codes[0]] == "1'b0" and held[codes[15]] == "1'b0"

    # tt electrons at code 0, charges 1200, 6000 and 20000
    tot = entries(text, "check_tot_s")
    delay = entries(text, "check_delay_s")
    fires = entries(text, "check_fires")
    zero = 3 * codes[0]
    assert float(tot[zero + 1]) == pytest.approx(70.667e-9 + 30e-9 - 25e-9, rel=1e-4)
    assert float(delay[zero + 1]) == pytest.approx(25e-9, rel=1e-9)
    assert float(delay[zero]) == pytest.approx(40e-9 - 15e-9 * np.log10(2.42529), rel=1e-4)
    assert fires[zero] == fires[zero + 1] == fires[zero + 2] == "1'b1"
    # 1200 e- stay below the threshold at code +15, and code -15 holds HIT high
    top = 3 * codes[15]
    assert fires[top] == "1'b0" and float(tot[top]) == 0.0
    bottom = 3 * codes[-15]
    assert fires[bottom] == fires[bottom + 1] == fires[bottom + 2] == "1'b0"


def test_every_mode_is_keyed_by_corner_and_pol(records, tmp_path):
    text = generate(records, tmp_path)
    slopes = entries(text, "discharge_slope_v_per_s")
    assert sorted(slopes) == list(range(10))
    for index, corner in enumerate(generator.CORNERS):
        assert f'if (corner == "{corner}") return {index};' in text
        assert float(slopes[2 * index]) == float(slopes[2 * index + 1]) == pytest.approx(
            1.5e6 * (1 + 0.1 * index), rel=1e-15)
    lags = entries(text, "lag_charge_e")
    assert float(lags[0]) == 200.0 and float(lags[1]) == 100.0
    # the ToT of hole mode at tt is 100 e- longer: 100 / 7.5e10 s
    tot = entries(text, "check_tot_s")
    zero = 3 * generator.CHECK_CODES.index(0) + 1
    holes = 3 * len(generator.CHECK_CODES) + zero
    assert float(tot[holes]) - float(tot[zero]) == pytest.approx(100 / 7.5e10, rel=1e-6)


def test_tables_and_weights_keep_their_points(records, tmp_path):
    text = generate(records, tmp_path)
    points = entries(text, "table_points")
    assert points[0] == points[3] == "2"
    abscissae = entries(text, "table_x")
    ordinates = entries(text, "table_y")
    # tt electrons: the rising table is the first, the pulse's peak the third, key table x 16 + point
    assert float(abscissae[0]) == 0.01 and float(abscissae[1]) == 0.1
    assert float(ordinates[0]) == 40e-9 and float(ordinates[1]) == 25e-9
    assert float(abscissae[32]) == 1000.0 and float(ordinates[33]) == 0.2
    assert "localparam int RISE_DELAY_S = 0;" in text and "localparam int PULSE_PEAK_V = 2;" in text
    weights = entries(text, "dac_weight_e")
    assert [float(weights[key]) for key in range(8)] == [100.0, 210.0, 400.0, 830.0,
                                                          110.0, 220.0, 450.0, 900.0]


def test_the_file_says_it_is_generated_and_by_what(records, tmp_path):
    text = generate(records, tmp_path)
    first, second = text.splitlines()[:2]
    assert first.startswith("// Generated by make behavioural (records/behavioural_parameters.py)")
    assert "every corner on the extracted layout" in second


# RECORDS THAT MUST FAIL

def test_a_missing_corner_fails(records, tmp_path):
    os.remove(generator.record_path(records, "ss_hot"))
    with pytest.raises(SystemExit, match="ss_hot"):
        generate(records, tmp_path)
    assert not (tmp_path / "egrix_parameters.svh").exists()


def test_a_garbled_record_fails(records, tmp_path):
    with open(generator.record_path(records, "ff_cold"), "wb") as handle:
        handle.write(b"PK\x03\x04 not a record")
    with pytest.raises(SystemExit, match="ff_cold"):
        generate(records, tmp_path)


def test_a_record_without_the_hole_mode_fails(records, tmp_path):
    path = generator.record_path(records, "tt")
    kept = {key: value for key, value in np.load(path).items() if not key.startswith("holes_")}
    np.savez(path, **kept)
    with pytest.raises(SystemExit, match="holes_parameter_"):
        generate(records, tmp_path)


def test_a_record_of_another_corner_fails(records, tmp_path):
    path = generator.record_path(records, "ss_cold")
    values = dict(np.load(path).items())
    values["parameter_corner"] = np.asarray("tt")
    np.savez(path, **values)
    with pytest.raises(SystemExit, match="corner tt, not ss_cold"):
        generate(records, tmp_path)


def test_a_value_that_is_not_finite_fails(records, tmp_path):
    path = generator.record_path(records, "tt")
    values = dict(np.load(path).items())
    values["holes_parameter_return_e_per_s"] = np.asarray(np.nan)
    np.savez(path, **values)
    with pytest.raises(SystemExit, match="return_e_per_s"):
        generate(records, tmp_path)


def test_a_hit_that_fires_with_no_time_over_threshold_fails(records, tmp_path):
    # At code -4 (600 e-) 1200 e- stay 10.7 ns beyond the 4 mV trip level and trail by 30 ns,
    # and a rising delay of 60 to 100 ns outlasts both.
    write_record(records, "ff_hot", rise_delay_s=np.array([100e-9, 60e-9]))
    with pytest.raises(SystemExit, match="ff_hot electrons: 1200 carriers fire at code -4 with no time"):
        generate(records, tmp_path)


# THE COMMITTED FILE

def test_the_committed_file_agrees_with_its_own_weights():
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "behavioural",
                        "egrix_parameters.svh")
    text = open(path).read()
    assert text.startswith("// Generated by make behavioural (records/behavioural_parameters.py)")
    for index, corner in enumerate(generator.CORNERS):
        assert f'if (corner == "{corner}") return {index};' in text
    weights = entries(text, "dac_weight_e")
    thresholds = entries(text, "check_threshold_e")
    codes = entries(text, "check_code")
    assert [int(codes[key]) for key in sorted(codes)] == list(generator.CHECK_CODES)
    for mode in range(2 * len(generator.CORNERS)):
        table = np.array([float(weights[mode * 8 + key]) for key in range(8)]).reshape(2, 4)
        for index, code in enumerate(generator.CHECK_CODES):
            expected = 1000.0 + model.dac_shift_e(code, table)
            assert float(thresholds[mode * len(generator.CHECK_CODES) + index]) == pytest.approx(
                expected, abs=1e-9)
