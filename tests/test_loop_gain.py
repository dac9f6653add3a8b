import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "records"))

import loop_gain_plot as generator  # noqa: E402

# a two-pole loop, A / ((1 + jf/P1) (1 + jf/P2)), on the deck's grid of 40 points a decade
A, P1, P2 = 1e4, 1e3, 1e7


def two_pole(frequency):
    loop = A / ((1 + 1j * frequency / P1) * (1 + 1j * frequency / P2))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop))


def exact_crossover():
    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (P1 * P2) ** 2, 1 / P1 ** 2 + 1 / P2 ** 2, 1 - A ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / P1) + math.atan(fc / P2))


FREQUENCY = np.logspace(1, 10, 361)


def write_loop(path, pol="1", frequency=FREQUENCY, rows=None, columns="frequency gain_db phase_deg"):
    if rows is None:
        gain, phase = two_pole(frequency)
        rows = [f" {f:.10e} {g:.10e} {p:.10e}" for f, g, p in zip(frequency, gain, phase)]
    with open(path, "w") as handle:
        handle.write(f"# pol {pol}\n {columns}\n" + "\n".join(rows) + "\n")


def write_run(folder, name, pol, fc_mhz=None, margin=None):
    run = folder / "spec" / "stability" / name
    run.mkdir(parents=True)
    write_loop(run / "csa_loop.txt", pol=pol)
    exact_fc, exact_margin = exact_crossover()
    fc_mhz = exact_fc / 1e6 if fc_mhz is None else fc_mhz
    margin = exact_margin if margin is None else margin
    (run / "run.log").write_text(f"No. of Data Rows : 361\ncsa_fc_mhz = {fc_mhz:.6g}\n"
                                 f"csa_pm_deg = {margin:.6g}\nbooster_pm_deg = 53.2\n")
    return run


# KNOWN LOOP

def test_crossover_of_a_two_pole_loop():
    gain, phase = two_pole(FREQUENCY)
    fc, phase_at, margin = generator.crossover(FREQUENCY, gain, phase)
    exact_fc, exact_margin = exact_crossover()
    assert exact_fc == pytest.approx(7.86e6, rel=1e-3)
    assert exact_margin == pytest.approx(51.83, abs=0.01)
    assert fc == pytest.approx(exact_fc, rel=2e-3)
    assert margin == pytest.approx(exact_margin, abs=0.1)
    assert phase_at == pytest.approx(-(180 - exact_margin), abs=0.1)


def test_last_fall_through_0_db_is_taken():
    # the gain rises through 0 dB at 100 Hz and falls through it at 10 kHz and at 1 MHz
    frequency = np.logspace(1, 8, 281)
    gain = np.interp(np.log10(frequency), [1, 3, 4, 5, 6, 8], [-10, 10, -10, 10, 0, -40])
    fc, _, _ = generator.crossover(frequency, gain, np.full(frequency.shape, -100.0))
    assert fc == pytest.approx(1e6, rel=0.01)


def test_loop_without_crossover_is_refused():
    gain, phase = two_pole(FREQUENCY)
    with pytest.raises(SystemExit, match="0 dB"):
        generator.crossover(FREQUENCY, gain - 200, phase)


def test_file_reads_back(tmp_path):
    write_loop(tmp_path / "csa_loop.txt", pol="0")
    loop = generator.read_loop(str(tmp_path / "csa_loop.txt"))
    gain, phase = two_pole(FREQUENCY)
    assert loop["pol"] == 0
    assert loop["frequency"] == pytest.approx(FREQUENCY, rel=1e-9)
    assert loop["gain_db"] == pytest.approx(gain, rel=1e-9, abs=1e-9)
    assert loop["phase_deg"] == pytest.approx(phase, rel=1e-9, abs=1e-9)


def test_runs_sorted_by_mode(tmp_path):
    write_run(tmp_path, "ff_hot_pol_1.0", "1")
    write_run(tmp_path, "ff_hot_pol_0.0", "0")
    write_run(tmp_path, "ff_hotter", "0")
    write_run(tmp_path, "tt", "0")
    curves = generator.runs(str(tmp_path), "ff_hot")
    assert sorted(curves) == [0, 1]
    assert curves[1][1] == pytest.approx(exact_crossover()[0], rel=1e-5)
    assert curves[0][2] == pytest.approx(exact_crossover()[1], abs=1e-4)


# REFUSED INPUT

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        generator.read_loop(str(tmp_path / "csa_loop.txt"))


@pytest.mark.parametrize("change", [
    {"pol": "0.5"}, {"pol": "high"}, {"columns": "frequency gain phase"},
    {"rows": [" 1e3 100 0"] * 5},
    {"rows": [" 1e3 100"] * 30},
    {"rows": [" 1e3 100 0 7"] * 30},
    {"rows": [f" {f:.4e} 1.0e+02 nan" for f in FREQUENCY]},
    {"rows": [f" {f:.4e} 1.0e+02 x" for f in FREQUENCY]},
    {"rows": [f" {f:.4e} 1.0e+02 0" for f in FREQUENCY[::-1]]},
])
def test_garbled_file_is_refused(tmp_path, change):
    write_loop(tmp_path / "csa_loop.txt", **change)
    with pytest.raises(SystemExit):
        generator.read_loop(str(tmp_path / "csa_loop.txt"))


def test_file_without_header_is_refused(tmp_path):
    write_loop(tmp_path / "csa_loop.txt")
    lines = (tmp_path / "csa_loop.txt").read_text().splitlines()
    (tmp_path / "csa_loop.txt").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(SystemExit, match="pol"):
        generator.read_loop(str(tmp_path / "csa_loop.txt"))


def test_a_missing_mode_is_refused(tmp_path):
    write_run(tmp_path, "ff_hot_pol_0.0", "0")
    with pytest.raises(SystemExit, match="holes"):
        generator.runs(str(tmp_path), "ff_hot")


def test_two_runs_of_one_mode_are_refused(tmp_path):
    write_run(tmp_path, "ff_hot_pol_0.0", "0")
    write_run(tmp_path, "ff_hot_pol_1.0", "0")
    with pytest.raises(SystemExit, match="two runs"):
        generator.runs(str(tmp_path), "ff_hot")


@pytest.mark.parametrize("printed", [{"fc_mhz": 2 * exact_crossover()[0] / 1e6},
                                     {"margin": exact_crossover()[1] + 2}])
def test_file_that_disagrees_with_the_printed_figures_is_refused(tmp_path, printed):
    write_run(tmp_path, "ff_hot_pol_0.0", "0", **printed)
    write_run(tmp_path, "ff_hot_pol_1.0", "1")
    with pytest.raises(SystemExit, match="printed"):
        generator.runs(str(tmp_path), "ff_hot")


def test_run_without_its_figures_is_refused(tmp_path):
    write_run(tmp_path, "ff_hot_pol_1.0", "1")
    run = write_run(tmp_path, "ff_hot_pol_0.0", "0")
    (run / "run.log").write_text("csa_pm_deg = 60\n")
    with pytest.raises(SystemExit, match="csa_fc_mhz"):
        generator.runs(str(tmp_path), "ff_hot")


def test_netlist_view(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    with pytest.raises(SystemExit):
        generator.netlist_view(str(tmp_path))
    (netlists / "egrix_preamp.schematic.spice").write_text("")
    assert generator.netlist_view(str(tmp_path)) == "schematic"
    (netlists / "egrix_preamp.spice").write_text("")
    with pytest.raises(SystemExit):
        generator.netlist_view(str(tmp_path))
    (netlists / "egrix_preamp.schematic.spice").unlink()
    assert generator.netlist_view(str(tmp_path)) == "every drawn block extracted"
