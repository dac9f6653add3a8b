import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dispersion_record  # noqa: E402

FIGURES = {"ib_trim_na": 8.79, "lsb_e": 114.08, "untrimmed_e": 1140.9, "code": -1,
           "threshold_e": 1023.7, "out_of_range": 0, "decision_errors": 0}


def write_sample(root, number, lines):
    folder = os.path.join(root, "spec", "trim_mc", f"tt_sample_{number}")
    os.makedirs(folder)
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def figure_lines():
    return [f"{name} = {value}" for name, value in FIGURES.items()]


def test_a_sample_with_an_error_line_is_voided_even_with_its_figures(tmp_path):
    for number in range(1, 31):
        write_sample(tmp_path, 202610000 + number, figure_lines())
    write_sample(tmp_path, 202610031, ["vth_mv = 728.7", "Error: time reversal in Icarus Shim VPI!"]
                 + figure_lines())
    found, voided = dispersion_record.samples(str(tmp_path))
    assert len(found) == 30
    assert voided == [(202610031, "Error: time reversal in Icarus Shim VPI!")]


def test_a_sample_without_figures_or_error_fails(tmp_path):
    for number in range(1, 31):
        write_sample(tmp_path, 202610000 + number, figure_lines())
    write_sample(tmp_path, 202610031, ["vth_mv = 728.7"])
    with pytest.raises(SystemExit):
        dispersion_record.samples(str(tmp_path))
