import pytest

from egrix import mismatch

EVERY = [("egrix_preamp", "xm1", "nfet_01v8", 2.0, 0.5),
         ("egrix_disc", "xm3", "pfet_01v8", 1.0, 4.0)]
TRIP = {("egrix_disc", "xm3"): 2e-3}
BASELINE = {("egrix_preamp", "xm1"): 1e-3}
SIGMAS = [2e-3, 1e-3]


def test_offset_shifts_per_volt_of_each_draw():
    electrons = mismatch.offset_shifts(EVERY, TRIP, BASELINE, SIGMAS, holes=False)
    holes = mismatch.offset_shifts(EVERY, TRIP, BASELINE, SIGMAS, holes=True)
    # a baseline that rises nears VTH for electrons and leaves it for holes
    assert electrons == pytest.approx([-0.5, 2.0])
    assert holes == pytest.approx([0.5, 2.0])


def test_offset_budget_largest_first(capsys):
    mismatch.offset_budget(EVERY, TRIP, BASELINE, SIGMAS, slope=1e-5, total_e=250.0)
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    # the discriminator's device moves the threshold by 200 e-, the input device by 100 e-
    assert [row[2] for row in rows] == ["xm3", "xm1"]
    assert [float(row[-2]) for row in rows] == pytest.approx([200.0, 100.0])
    assert [float(row[-1]) for row in rows] == pytest.approx([64.0, 16.0])


def test_offset_budget_needs_a_sigma_for_every_device():
    with pytest.raises(ZeroDivisionError):
        mismatch.offset_budget(EVERY, TRIP, BASELINE, [0.0, 1e-3], slope=1e-5, total_e=250.0)
