import subprocess
import sys

import pytest

from egrix.bench import ROOT

DIVIDER = "* divider {title}\nV1 a 0 1\nR1 a b {upper}\nR2 b 0 1k\n.end\n"
VOLTAGE = 'print(repr(float(spice.vector("b")[0])))'


def session(folder, *lines):
    """Run the lines in a process of their own, since the library allows one session a process."""
    script = [f"import sys; sys.path.insert(0, {ROOT!r})",
              "from egrix.spice import Session, SpiceError",
              "spice = Session()", *lines]
    done = subprocess.run([sys.executable, "-c", "\n".join(script)], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.split()


@pytest.fixture
def decks(tmp_path):
    (tmp_path / "half.sp").write_text(DIVIDER.format(title="half", upper="1k"))
    (tmp_path / "quarter.sp").write_text(DIVIDER.format(title="quarter", upper="3k"))
    (tmp_path / "garbled.sp").write_text("* garbled\nV1 a 0 1\nR1 a b\nQ9 x\n.end\n")
    return tmp_path


def test_load_keeps_only_the_new_circuit(decks):
    words = session(decks, 'spice.load("half.sp")', 'spice.load("quarter.sp")',
                    'listed = [line for line in spice.command("setcirc") if "divider" in line]',
                    'print(len(listed), listed[0].split()[-1])', 'spice.command("op")', VOLTAGE)
    assert words[:2] == ["1", "quarter"]
    assert float(words[2]) == pytest.approx(0.25, abs=1e-9)


def test_figure_is_the_same_after_another_circuit(decks):
    alone = session(decks, 'spice.load("quarter.sp")', 'spice.command("op")', VOLTAGE)
    after = session(decks, 'spice.load("half.sp")', 'spice.command("op")',
                    'spice.load("quarter.sp")', 'spice.command("op")', VOLTAGE)
    assert alone == after


@pytest.mark.parametrize("name", ["missing.sp", "garbled.sp"])
def test_bad_deck_fails(decks, name):
    words = session(decks, 'spice.load("half.sp")',
                    f'try:\n    spice.load("{name}")\nexcept SpiceError:\n    print("refused")')
    assert words == ["refused"]
