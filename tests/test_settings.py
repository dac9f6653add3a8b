import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from egrix import bench, settings
from egrix.settings import SettingsError

FIXTURE = os.path.join(settings.ROOT, "benches", "fixture")

TEXT = """* a tester of its own
.param ib_pre_electrons=100n ib_pre_holes=110n
.param ib_krum_electrons=20n ib_krum_holes=30n
.param ib_disc_electrons=50n ib_disc_holes=70n
.param ib_trim_ceiling_electrons=8n ib_trim_ceiling_holes=12n
.param vref_krum_electrons=0.7 vref_krum_holes=750m
.param vcal_hi_electrons=1.2 vcal_hi_holes=1.2
.param vcal_lo_electrons=1.1 vcal_lo_holes=1.3
.param vth_electrons=0.71 vth_holes=0.69

.param ib_pre={pol > 0.5 ? ib_pre_holes : ib_pre_electrons}
.param ib_krum={pol > 0.5 ? ib_krum_holes : ib_krum_electrons}
.param ib_disc={pol > 0.5 ? ib_disc_holes : ib_disc_electrons}
.param ib_trim_ceiling={pol > 0.5 ? ib_trim_ceiling_holes : ib_trim_ceiling_electrons}
.param tester_vref_krum={pol > 0.5 ? vref_krum_holes : vref_krum_electrons}
.param tester_vcal_hi={pol > 0.5 ? vcal_hi_holes : vcal_hi_electrons}
.param tester_vcal_lo={pol > 0.5 ? vcal_lo_holes : vcal_lo_electrons}
.param tester_vth={pol > 0.5 ? vth_holes : vth_electrons}
"""


def write(tmp_path, text, name="tester.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# NUMBERS

@pytest.mark.parametrize("text, value", [
    ("125n", 125e-9), ("9.5n", 9.5e-9), ("11N", 11e-9), ("0.72", 0.72), ("750m", 0.75),
    ("1M", 1e-3), ("2meg", 2e6), ("1.5k", 1500.0), ("3g", 3e9), ("-4u", -4e-6), ("2p", 2e-12),
    ("5f", 5e-15), ("1e-3", 1e-3), (".5", 0.5)])
def test_number(text, value):
    assert settings.number(text) == value


@pytest.mark.parametrize("text", ["24x", "24nA", "1t", "1mil", "n", "", "1.2.3", "{24n}"])
def test_number_refuses(text):
    with pytest.raises(SettingsError):
        settings.number(text)


# THE READER

def test_known_answers(tmp_path):
    modes = settings.read(write(tmp_path, TEXT))
    assert modes["electrons"] == {"ib_pre": 100e-9, "ib_krum": 20e-9, "ib_disc": 50e-9,
                                  "ib_trim_ceiling": 8e-9, "vref_krum": 0.7, "vcal_hi": 1.2,
                                  "vcal_lo": 1.1, "vth": 0.71}
    assert modes["holes"] == {"ib_pre": 110e-9, "ib_krum": 30e-9, "ib_disc": 70e-9,
                              "ib_trim_ceiling": 12e-9, "vref_krum": 0.75, "vcal_hi": 1.2,
                              "vcal_lo": 1.3, "vth": 0.69}
    assert settings.tester(1, write(tmp_path, TEXT))["ib_krum"] == 30e-9


def test_expressions_are_kept():
    found = settings.parse(".param a=1k b={pol > 0.5 ? c : d}\n.param\tc = 2")
    assert found == {"a": 1000.0, "b": "{pol > 0.5 ? c : d}", "c": 2.0}


@pytest.mark.parametrize("line", [
    ".param spare",
    ".param spare=26n junk",
    ".param spare=26n ; a comment",
    "Ikrum VDD IB_KRUM 26n",
    "+ spare=26n",
    ".include other.spice",
    ".param",
    ".param spare={26n",
])
def test_garbled_line(tmp_path, line):
    number = len(TEXT.splitlines()) + 1
    with pytest.raises(SettingsError, match=f"line {number} "):
        settings.read(write(tmp_path, TEXT + line + "\n"))


@pytest.mark.parametrize("name", ["ib_krum_holes", "vth_electrons", "ib_pre", "tester_vcal_lo"])
def test_missing_setting(tmp_path, name):
    text = re.sub(rf"\b{name}=(\{{[^}}]*\}}|\S+)", "", TEXT)
    text = "\n".join(line for line in text.splitlines() if line.strip() != ".param")
    with pytest.raises(SettingsError, match=name):
        settings.read(write(tmp_path, text))


def test_bad_suffix(tmp_path):
    with pytest.raises(SettingsError, match="suffix"):
        settings.read(write(tmp_path, TEXT.replace("ib_disc_holes=70n", "ib_disc_holes=70x")))


@pytest.mark.parametrize("old, new, says", [
    ("{pol > 0.5 ? ib_krum_holes : ib_krum_electrons}",
     "{pol > 0.5 ? ib_krum_electrons : ib_krum_holes}", "ib_krum must be"),
    ("{pol > 0.5 ? vth_holes : vth_electrons}", "{pol < 0.5 ? vth_holes : vth_electrons}",
     "tester_vth must be"),
    ("ib_disc_holes=70n", "ib_disc_holes={ib_disc_electrons}", "must be a number"),
    ("vcal_lo_holes=1.3", "vcal_lo_holes=1.25", "exchanged"),
    ("ib_pre_holes=110n", "ib_pre_holes=110n ib_pre_electrons=100n", "second time"),
    ("ib_pre_holes=110n", "ib_pre_holes=110n ib_prex=1", "not a tester setting"),
])
def test_refused_files(tmp_path, old, new, says):
    assert old in TEXT
    with pytest.raises(SettingsError, match=says):
        settings.read(write(tmp_path, TEXT.replace(old, new)))


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        settings.read(str(tmp_path / "none.spice"))


def test_bench_takes_the_file():
    modes = settings.read()
    assert bench.DEFAULTS["vref_krum"] == modes["electrons"]["vref_krum"]
    assert bench.DEFAULTS["vcal_lo"] == modes["electrons"]["vcal_lo"]
    assert bench.DEFAULTS["ib_trim"] == modes["electrons"]["ib_trim_ceiling"]
    assert bench.IB_TRIM_CEILING == modes["electrons"]["ib_trim_ceiling"]
    assert bench.HOLE_IB_TRIM_CEILING == modes["holes"]["ib_trim_ceiling"]
    assert bench.HOLE_VREF_KRUM == modes["holes"]["vref_krum"]


# EVERY DECK REACHES THE FILE

def reaches_tester(path, seen=()):
    if os.path.basename(path) == "tester.spice":
        return True
    found = False
    for line in open(path):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            continue
        name = match.group(1).strip('"')
        # a deck's own includes are from the project's root, a fixture's from its folder
        base = settings.ROOT if path.endswith(".sp") else os.path.dirname(path)
        included = os.path.normpath(os.path.join(base, name))
        if included not in seen and os.path.isfile(included):
            found = reaches_tester(included, seen + (included,)) or found
    return found


@pytest.mark.parametrize("deck", ["noise", "power", "preamp_noise", "stability", "zout", "disc",
                                  "disc_idle"])
def test_decks_include_the_file(deck):
    assert reaches_tester(os.path.join(settings.ROOT, "benches", f"{deck}.sp"))


# ONE SETTING CHANGED IN A COPY

PROBE = """* probe of the tester's settings
.param pol={pol}
.param ib_trim={{ib_trim_ceiling}}
Vdd VDD 0 0
.include bench_currents.spice
Rload_pre IB_PRE 0 1meg
Rload_krum IB_KRUM 0 1meg
Rload_disc IB_DISC 0 1meg
Rload_trim IB_TRIM 0 1meg
Vref vref 0 {{tester_vref_krum}}
Vcalhi vcal_hi 0 {{tester_vcal_hi}}
Vcallo vcal_lo 0 {{tester_vcal_lo}}
Vth vth 0 {{tester_vth}}
.control
op
print v(ib_pre) v(ib_krum) v(ib_disc) v(ib_trim) v(vref) v(vcal_hi) v(vcal_lo) v(vth)
.endc
.end
"""
# each node's volts per unit of its setting: the currents into 1 Mohm (in parallel with 10 Gohm)
PROBED = {"ib_pre": 1e6, "ib_krum": 1e6, "ib_disc": 1e6, "ib_trim": 1e6, "vref": 1.0,
          "vcal_hi": 1.0, "vcal_lo": 1.0, "vth": 1.0}
SETTING = {"ib_trim": "ib_trim_ceiling", "vref": "vref_krum"}


def operating_point(folder, pol):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = os.path.join(folder, f"probe_{pol}.sp")
    with open(deck, "w") as handle:
        handle.write(PROBE.format(pol=pol))
    done = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    assert set(found) == set(PROBED), done.stdout
    return {SETTING.get(node, node): float(value) / PROBED[node] for node, value in found.items()}


def python_side(path):
    code = ("import json; from egrix import bench; print(json.dumps({'defaults': bench.DEFAULTS, "
            "'ceiling': bench.IB_TRIM_CEILING, 'hole_ceiling': bench.HOLE_IB_TRIM_CEILING, "
            "'hole_vref': bench.HOLE_VREF_KRUM}))")
    done = subprocess.run([sys.executable, "-c", code], cwd=settings.ROOT, capture_output=True,
                          text=True, timeout=60, env={**os.environ, "EGRIX_SETTINGS": path,
                                                      "PYTHONPATH": settings.ROOT})
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


@pytest.mark.parametrize("old, new, mode, setting, value", [
    ("ib_trim_ceiling_holes=11n", "ib_trim_ceiling_holes=13n", "holes", "ib_trim_ceiling", 13e-9),
    ("vref_krum_electrons=0.87", "vref_krum_electrons=0.85", "electrons", "vref_krum", 0.85),
])
def test_one_setting_changed(tmp_path, old, new, mode, setting, value):
    original = open(os.path.join(FIXTURE, "tester.spice")).read()
    assert original.count(old) == 1
    shutil.copy(os.path.join(FIXTURE, "bench_currents.spice"), tmp_path)
    copy = write(tmp_path, original.replace(old, new))
    before, after = settings.read(), settings.read(copy)
    assert after[mode][setting] == value != before[mode][setting]

    # the deck at both POL levels
    for pol, name in enumerate(settings.MODES):
        seen = operating_point(str(tmp_path), pol)
        for key, expected in after[name].items():
            if key in seen:
                assert seen[key] == pytest.approx(expected, rel=1e-3), (name, key)

    # the Python bench's parameters
    found = python_side(copy)
    expected = {"ceiling": after["electrons"]["ib_trim_ceiling"],
                "hole_ceiling": after["holes"]["ib_trim_ceiling"],
                "hole_vref": after["holes"]["vref_krum"]}
    assert {key: found[key] for key in expected} == expected
    assert found["defaults"]["vref_krum"] == after["electrons"]["vref_krum"]
    assert found["defaults"]["ib_trim"] == after["electrons"]["ib_trim_ceiling"]
