import decimal
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, "benches", "fixture", "tester.spice")

SETTINGS = ("ib_pre", "ib_krum", "ib_disc", "ib_trim_ceiling", "vref_krum", "vcal_hi", "vcal_lo",
            "vth")
MODES = ("electrons", "holes")
# a bench sets VREF_KRUM, VCAL and VTH as parameters of its own, so the tester's take a prefix
CHOSEN = {name: name if name.startswith("ib_") else f"tester_{name}" for name in SETTINGS}

EXPONENTS = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[a-z]*)", re.IGNORECASE)
ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
CHOICE = re.compile(r"\{\s*pol\s*>\s*0\.5\s*\?\s*(\w+)\s*:\s*(\w+)\s*\}", re.IGNORECASE)
EXCHANGE_TOLERANCE = 1e-9     # volts


class SettingsError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix, as a float rounded once."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SettingsError(f"{text!r} is not a number")
    mantissa, suffix = match.groups()
    suffix = suffix.lower()
    if suffix and suffix not in EXPONENTS:
        raise SettingsError(f"{text!r} has an unknown suffix {suffix!r}")
    # scaled in decimal, so that 9.5n reads as exactly the float of 9.5e-9
    return float(decimal.Decimal(mantissa).scaleb(EXPONENTS.get(suffix, 0)))


def parse(text):
    """Every .param assignment of the text, {name: float, or an expression's text in braces}.

    Only comments, blank lines and .param lines may stand in the file.
    """
    found = {}
    for count, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        keyword, _, rest = stripped.replace("\t", " ").partition(" ")
        if keyword.lower() != ".param" or not rest.strip():
            raise SettingsError(f"line {count} is not a .param line: {stripped!r}")
        position = 0
        while position < len(rest):
            match = ASSIGNMENT.match(rest, position)
            if not match:
                if rest[position:].strip():
                    raise SettingsError(f"line {count} could not be read from {rest[position:]!r}")
                break
            name, value = match.group(1).lower(), match.group(2)
            if name in found:
                raise SettingsError(f"line {count} sets {name} a second time")
            found[name] = value if value.startswith("{") else number(value)
            position = match.end()
    return found


def check(found):
    """Each setting's value in both modes, {mode: {setting: value}}, from parse's result.

    A setting's choice by pol must take the holes' value when pol is high, and no other name
    or expression may stand in the file.
    """
    modes = {mode: {} for mode in MODES}
    expected = set()
    for setting in SETTINGS:
        for mode in MODES:
            name = f"{setting}_{mode}"
            expected.add(name)
            if name not in found:
                raise SettingsError(f"{name} is missing")
            if isinstance(found[name], str):
                raise SettingsError(f"{name} must be a number, not {found[name]}")
            modes[mode][setting] = found[name]
        chosen = CHOSEN[setting]
        expected.add(chosen)
        if chosen not in found:
            raise SettingsError(f"{chosen}, the choice by pol, is missing")
        choice = CHOICE.fullmatch(str(found[chosen]))
        if not choice or [part.lower() for part in choice.groups()] != [f"{setting}_holes",
                                                                       f"{setting}_electrons"]:
            raise SettingsError(f"{chosen} must be {{pol > 0.5 ? {setting}_holes : "
                                f"{setting}_electrons}}, not {found[chosen]}")
    unknown = sorted(set(found) - expected)
    if unknown:
        raise SettingsError(f"not a tester setting: {', '.join(unknown)}")

    # Channel.polarity mirrors the present VCAL_LO about VCAL_HI, so the file's levels must agree
    electrons, holes = (modes[mode]["vcal_hi"] - modes[mode]["vcal_lo"] for mode in MODES)
    if abs(electrons + holes) > EXCHANGE_TOLERANCE:
        raise SettingsError("vcal_lo_holes must be vcal_lo_electrons exchanged about VCAL_HI")
    return modes


def read(path=None):
    """The tester's settings in both modes, {"electrons": {...}, "holes": {...}}.

    EGRIX_SETTINGS (or path) names another copy, which only the Python side reads (tests).
    """
    path = path or os.environ.get("EGRIX_SETTINGS") or PATH
    with open(path) as handle:
        text = handle.read()
    try:
        return check(parse(text))
    except SettingsError as error:
        raise SettingsError(f"{path}: {error}") from None


def tester(pol, path=None):
    """The settings of one mode: POL low collects electrons, high holes."""
    return read(path)[MODES[1 if pol else 0]]
