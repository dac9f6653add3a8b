import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "records"))

import budget_record  # noqa: E402
import headroom  # noqa: E402
from egrix import bench, measure  # noqa: E402


# PULSE AND RETURN WINDOWS of the headroom bench

def return_wave(sign):
    time = np.linspace(0, 1.1e-6, 1101)
    after = np.clip(time - bench.STEP_TIME, 0, None)
    # a 100 mV pulse back through the baseline at 300 ns after the step, then 20 mV past it
    shape = np.where(after < 300e-9, 0.1 * np.sin(np.pi * after / 300e-9),
                     -0.02 * np.sin(np.pi * np.clip(after - 300e-9, 0, 400e-9) / 400e-9))
    return time, 0.72 + sign * shape


@pytest.mark.parametrize("sign", (1, -1))
def test_windows_split_at_the_return_through_the_baseline(sign):
    time, out = return_wave(sign)
    pulse, past = headroom.pulse_windows(time, out, sign)
    assert time[pulse].min() > bench.STEP_TIME
    assert time[pulse].max() == pytest.approx(bench.STEP_TIME + 300e-9, abs=2e-9)
    assert time[past].min() == pytest.approx(bench.STEP_TIME + 300e-9, abs=2e-9)
    assert not np.any(pulse & past)
    # the least of a record that dips in the return is found in the return's window only
    margin = 0.2 + sign * (out - 0.72)
    assert float(np.min(margin[past])) == pytest.approx(0.18, abs=1e-4)
    assert float(np.min(margin[pulse])) == pytest.approx(0.2, abs=1e-3)


def test_windows_refuse_a_pulse_of_the_other_sign():
    time, out = return_wave(1)
    with pytest.raises(measure.MeasureError):
        headroom.pulse_windows(time, out, -1)


def test_windows_refuse_a_record_that_never_returns():
    time = np.linspace(0, 1e-6, 1001)
    out = 0.72 + 0.1 * (time > bench.STEP_TIME)
    with pytest.raises(measure.MeasureError):
        headroom.pulse_windows(time, out, 1)


def test_windows_refuse_a_record_without_rest():
    time = np.linspace(bench.STEP_TIME, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        headroom.pulse_windows(time, np.full(time.size, 0.72), 1)


# BUDGET SETTINGS from the run's parameters

def test_budget_settings_come_from_the_parameters(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DELTA_IB_KRUM", "2e-09")
    monkeypatch.setenv("SIGNOFF_EXTRA_TAIL", "5e-15")
    assert bench.budget_parameters() == {"delta_ib_krum": 2e-9, "extra_tail": 5e-15}


@pytest.mark.parametrize("name, value", (("SIGNOFF_DELTA_IB_PRE", "ten"),
                                         ("SIGNOFF_EXTRA_CF", "-1e-15"),
                                         ("SIGNOFF_DELTA_IB_DISC", "nan")))
def test_budget_settings_refuse_a_garbled_value(monkeypatch, name, value):
    monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit):
        bench.budget_parameters()


# BUDGET RECORD from run folders

def write_log(folder, case, group, bench_name, run, lines):
    path = os.path.join(folder, case, group, "spec", bench_name, run)
    os.makedirs(path)
    with open(os.path.join(path, "command.log"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_sensitivity_is_the_change_per_unit_of_each_step(tmp_path, monkeypatch):
    folder = str(tmp_path)
    rows = (("ToT", "tot", "ss_hot", "tot_ns_code_m15", "ns", 1),)
    monkeypatch.setattr(budget_record, "FIGURES", rows)
    cases = (("IB_KRUM", "delta_ib_krum", 2e-9, "nA"), ("Cf", "extra_cf", 1e-15, "fF"))
    monkeypatch.setattr(budget_record, "CASES", cases)
    values = {"base": (180.0, 190.0), "delta_ib_krum": (176.0, 185.0), "extra_cf": (182.0, 193.0)}
    for case, (electrons, holes) in values.items():
        setting = "" if case == "base" else "_" + case + "_1"
        write_log(folder, case, "slow_hot", "tot", "ss_hot" + setting, [f"tot_ns_code_m15 = {electrons}"])
        write_log(folder, case, "slow_hot", "tot", "ss_hot" + setting + "_pol_1",
                  [f"tot_ns_code_m15 = {holes}"])
    found = budget_record.budget(folder)
    _, base, slopes = found[False]
    assert base["ToT"] == 180.0
    assert slopes["IB_KRUM"]["ToT"] == pytest.approx(-2.0)
    assert slopes["Cf"]["ToT"] == pytest.approx(2.0)
    _, base, slopes = found[True]
    assert base["ToT"] == 190.0
    assert slopes["IB_KRUM"]["ToT"] == pytest.approx(-2.5)
    assert slopes["Cf"]["ToT"] == pytest.approx(3.0)


def test_a_missing_run_or_figure_fails(tmp_path):
    folder = str(tmp_path)
    with pytest.raises(SystemExit):
        budget_record.run_figures(folder, "base", "tot", "ss_hot", False)
    write_log(folder, "base", "slow_hot", "tot", "ss_hot", ["tot_ns = 180"])
    with pytest.raises(SystemExit):
        budget_record.figure(folder, "base", False, ("ToT", "tot", "ss_hot", "tot_ns_code_m15", "ns", 1))


def test_two_runs_of_one_mode_are_refused(tmp_path):
    folder = str(tmp_path)
    write_log(folder, "base", "slow_hot", "tot", "ss_hot", ["tot_ns_code_m15 = 180"])
    write_log(folder, "base", "other", "tot", "ss_hot", ["tot_ns_code_m15 = 181"])
    with pytest.raises(SystemExit):
        budget_record.run_figures(folder, "base", "tot", "ss_hot", False)


def test_every_case_runs_each_group_once_with_its_setting():
    commands = budget_record.commands("build/budget")
    assert len(commands) == len(budget_record.case_names()) * len(budget_record.RUNS)
    krum = [arguments for out, arguments in commands if "/delta_ib_krum/" in out]
    assert all("delta_ib_krum=2e-09" in arguments for arguments in krum)
    base = [arguments for out, arguments in commands if "/base/" in out]
    assert not any(argument.startswith("delta_") or argument.startswith("extra_")
                   for arguments in base for argument in arguments)


# TARGET POINT from the slopes

def known_budget():
    base = {"CSA phase margin, ff_hot": 62.0, "ToT, code -15, ss_hot": 194.0, "ENC, ss_hot": 178.0,
            "CSA phase margin, ff_cold": 63.0}
    slopes = {"Cf": {"CSA phase margin, ff_hot": 10.0, "ToT, code -15, ss_hot": 12.0,
                     "ENC, ss_hot": 1.0, "CSA phase margin, ff_cold": 9.0},
              "IB_KRUM": {"CSA phase margin, ff_hot": -2.0, "ToT, code -15, ss_hot": -5.0,
                          "ENC, ss_hot": 1.5, "CSA phase margin, ff_cold": -2.0}}
    return base, slopes


def test_the_target_point_meets_both_targets_by_the_slopes():
    base, slopes = known_budget()
    moves, figures = budget_record.target_point(base, slopes)
    # 10 c - 2 k = 1 and 12 c - 5 k = -4 give c = 0.5 and k = 2 by hand
    assert moves["Cf"] == pytest.approx(0.5)
    assert moves["IB_KRUM"] == pytest.approx(2.0)
    assert figures["CSA phase margin, ff_hot"] == pytest.approx(63.0)
    assert figures["ToT, code -15, ss_hot"] == pytest.approx(190.0)
    assert figures["ENC, ss_hot"] == pytest.approx(178.0 + 0.5 + 3.0)
    assert figures["CSA phase margin, ff_cold"] == pytest.approx(63.0 + 4.5 - 4.0)


def test_settings_that_move_both_figures_in_proportion_give_no_point():
    base, slopes = known_budget()
    slopes["IB_KRUM"] = {label: 2 * value for label, value in slopes["Cf"].items()}
    assert budget_record.target_point(base, slopes) is None
