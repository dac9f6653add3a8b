import collections
import math
import re

# ngspice's generators of a BSIM4 device and of a resistor
MOS_GENERATORS = ("id", "1overf", "igs", "igd", "igb", "rd", "rs", "rg",
                  "rbps", "rbpd", "rbpb", "rbsb", "rbdb")
RESISTOR_GENERATORS = ("thermal", "1overf")
POWER_TOLERANCE = 1e-6      # relative; ngspice adds these powers exactly
SIZE_TOLERANCE = 0.01       # as LVS compares W and L

REST = "rest"
GROUPS = ("input_channel", "input_flicker", "krum_m1", "krum_m2", "krum_tail", "m_n",
          "loads", "cascode", "booster", REST)
# the input device's channel and flicker noise are reported apart; its resistances and gate
# currents go to the rest
SPLIT = {"input": {"id": "input_channel", "1overf": "input_flicker"}}

# PREAMPLIFIER GROUPS by schematic instance
PREAMP_ROLES = {
    "XMinput": "input",
    "XMcascode": "cascode",
    "XMbooster": "booster",
    "XMbooster_load": "booster",
    **{f"XMload{unit}": "loads" for unit in range(1, 26)},
    "XMload_diode": "loads",
    "XMload_sink": "loads",
    "XCload": "loads",
    "XCf": REST,
    "XCinj": REST,
    "XM1": "krum_m1",
    "XM2": "krum_m2",
    "XMtail_cascode": "krum_tail",
    "XMtail1": "krum_tail",
    "XMtail2": "krum_tail",
    **{f"XMlo_{unit}{n}": REST for unit in "abc" for n in range(1, 5)},
    "XSlo": REST,
    "XMN": "m_n",
    "XClp1": REST,
    "XClp2": REST,
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)

Device = collections.namedtuple("Device", "name nets model params")


class NoiseError(ValueError):
    pass


# NETLISTS

def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NoiseError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def subcircuit(text, name):
    """The devices of one .subckt, with continuation lines joined and comments dropped.

    Capacitor elements (the extracted wiring) are left out. Any other element that is not a
    subcircuit or MOS instance is refused, because its noise could not be placed.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    body = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if body is not None:
                raise NoiseError(f"subcircuit {name} is defined twice")
            end = next((later for later in range(index + 1, len(lines))
                        if lines[later].split()[0].lower() == ".ends"), None)
            if end is None:
                raise NoiseError(f"subcircuit {name} has no .ends")
            body = lines[index + 1:end]
    if body is None:
        raise NoiseError(f"no subcircuit {name}")

    devices = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            continue
        if kind not in "xm":
            raise NoiseError(f"no rule for the element '{line}' in {name}")
        positional = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                params[key.lower()] = number(value)
        if len(positional) < 2:
            raise NoiseError(f"'{line}' has no nets")
        devices.append(Device(words[0], tuple(net.lower() for net in positional[:-1]),
                              positional[-1].lower(), params))
    return devices


def is_mos(device):
    return "fet" in device.model and len(device.nets) == 4


def is_dummy(device):
    return is_mos(device) and device.nets[0] == device.nets[1] == device.nets[2]


INNER = "inner"


def signature(device, named=None):
    """Model and nets, with drain and source in either order for a MOS.

    A net outside named, when it is given, stands as INNER: the inner nodes of equal series
    stacks in parallel have no name in the extracted netlist, because LVS cannot tell one stack
    from the other.
    """
    nets = device.nets if named is None else tuple(net if net in named else INNER for net in device.nets)
    if is_mos(device):
        drain, gate, source, body = nets
        return device.model, gate, frozenset((drain, source)), body
    return (device.model,) + nets


def size(device):
    """Width of a MOS, area of any other device, times its multiplier."""
    params = device.params
    if "w" not in params:
        raise NoiseError(f"{device.name} has no W")
    area = params["w"] if is_mos(device) else params["w"] * params.get("l", 1.0)
    return area * params.get("m", 1.0)


def length(device):
    if is_mos(device) and "l" not in device.params:
        raise NoiseError(f"{device.name} has no L")
    return device.params.get("l") if is_mos(device) else None


def describe(device):
    return f"{device.name} {' '.join(device.nets)} {device.model}"


def close(first, second, tolerance=SIZE_TOLERANCE):
    return abs(first - second) <= tolerance * max(abs(first), abs(second))


def map_roles(schematic, drawn, roles, dummy=REST):
    """{drawn instance: group}, each drawn device matched to the schematic device it came from.

    A device drawn as fingers matches one schematic device by the sum of its widths, and
    identical schematic devices (the load units) match as a set. Nets that only one of the two
    netlists names are inner nets, so the devices of equal stacks match as a set too. A drawn MOS
    with gate, drain and source on one net that matches nothing is a dummy.
    """
    names = {name.lower(): group for name, group in roles.items()}
    named = {net for device in schematic for net in device.nets} & {net for device in drawn for net in device.nets}
    wanted = {}
    for device in schematic:
        group = names.pop(device.name.lower(), None)
        if group is None:
            raise NoiseError(f"schematic device {device.name} is in no group")
        entry = wanted.setdefault(signature(device, named), {"group": group, "size": 0.0, "drawn": 0.0,
                                                     "length": length(device), "names": []})
        if entry["group"] != group:
            raise NoiseError(f"{device.name} and {entry['names'][0]} share their nets but not their group")
        if entry["length"] is not None and not close(entry["length"], length(device)):
            raise NoiseError(f"{device.name} and {entry['names'][0]} share their nets but not their L")
        entry["size"] += size(device)
        entry["names"].append(device.name)
    if names:
        raise NoiseError(f"the groups name devices that the schematic lacks: {', '.join(sorted(names))}")

    groups = {}
    for device in drawn:
        name = device.name.lower()
        if name in groups:
            raise NoiseError(f"drawn device {device.name} appears twice")
        entry = wanted.get(signature(device, named))
        if entry is None:
            if not is_dummy(device):
                raise NoiseError(f"drawn device {describe(device)} matches no schematic device")
            groups[name] = dummy
            continue
        if entry["length"] is not None and not close(entry["length"], length(device)):
            raise NoiseError(f"drawn device {describe(device)} has L {length(device):g}, "
                             f"{entry['names'][0]} {entry['length']:g}")
        entry["drawn"] += size(device)
        groups[name] = entry["group"]

    for entry in wanted.values():
        if not close(entry["size"], entry["drawn"]):
            raise NoiseError(f"{', '.join(entry['names'])} come to {entry['size']:g} in the schematic "
                             f"and {entry['drawn']:g} as drawn")
    return groups


# NOISE SUMMARY

def read_raw(path):
    """{vector: value} of an ASCII rawfile that holds one real point, as the noise2 plot does."""
    with open(path) as handle:
        text = handle.read()
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise NoiseError(f"{path} holds no values")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", head))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path} has no count of variables and points") from None
    if points != 1 or "real" not in fields.get("Flags", ""):
        raise NoiseError(f"{path} is not a single real point")
    listed = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+\s*$", head.partition("\nVariables:\n")[2])
    values = body.split()
    if len(listed) != count or len(values) != count + 1 or values[0] != "0":
        raise NoiseError(f"{path} lists {len(listed)} names and {len(values) - 1} values for {count}")
    vectors = {}
    for (index, name), value in zip(listed, values[1:]):
        inner = re.fullmatch(r"v\((.*)\)", name)
        vectors[inner.group(1) if inner else name] = float(value)
    return vectors


def device_noise(vectors):
    """Each device's integrated output noise and the total, in volts rms.

    Returns ({device: {"total": volts, generator: volts}}, total). The generators of every
    device must add in power to its total, and the devices to the total.
    """
    if "onoise_total" not in vectors:
        raise NoiseError("the summary holds no onoise_total")
    total = vectors["onoise_total"]
    devices = collections.defaultdict(dict)
    for name, value in vectors.items():
        if not name.startswith("onoise_total") or name == "onoise_total":
            continue
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} is {value}")
        if name.startswith("onoise_total."):
            separator, generators = ".", MOS_GENERATORS
        elif name.startswith("onoise_total_"):
            separator, generators = "_", RESISTOR_GENERATORS
        else:
            raise NoiseError(f"no rule for the noise vector {name}")
        base, _, last = name.rpartition(separator)
        if last in generators and base in vectors:
            devices[base[len("onoise_total") + 1:]][last] = value
        else:
            devices[name[len("onoise_total") + 1:]]["total"] = value

    power = 0.0
    for device, noise in devices.items():
        if "total" not in noise:
            raise NoiseError(f"device {device} has generators and no total")
        parts = sum(value ** 2 for key, value in noise.items() if key != "total")
        if len(noise) > 1 and not math.isclose(parts, noise["total"] ** 2, rel_tol=POWER_TOLERANCE,
                                                abs_tol=POWER_TOLERANCE * total ** 2):
            raise NoiseError(f"the generators of {device} do not add up to its total")
        power += noise["total"] ** 2
    if not math.isclose(power, total ** 2, rel_tol=POWER_TOLERANCE):
        raise NoiseError(f"the devices add up to {math.sqrt(power):.6g} V, the total is {total:.6g} V")
    return dict(devices), total


def instance(device, block):
    """The instance inside block that a noise summary's device path names, or None."""
    parts = device.lower().split(".")
    path = block.lower().split(".")
    for start in range(len(parts) - len(path)):
        if parts[start:start + len(path)] == path:
            return parts[start + len(path)]
    return None


def shares(devices, total, block, groups, required=(), split=SPLIT, order=GROUPS, rest=REST):
    """Percent of the output noise power in each group, in the order given.

    The devices of block take their groups from groups, by instance name, and every other
    noise source goes to the rest. Each instance in required must be in the summary.
    """
    power = collections.defaultdict(float)
    seen = set()
    for device, noise in devices.items():
        name = instance(device, block)
        if name is None:
            power[rest] += noise["total"] ** 2
            continue
        if name not in groups:
            raise NoiseError(f"{device} is in {block} and in no group")
        seen.add(name)
        group = groups[name]
        if group not in split:
            power[group] += noise["total"] ** 2
            continue
        remainder = noise["total"] ** 2
        for generator, part in split[group].items():
            if generator not in noise:
                raise NoiseError(f"{device} has no {generator} generator")
            power[part] += noise[generator] ** 2
            remainder -= noise[generator] ** 2
        power[rest] += remainder

    missing = sorted({name.lower() for name in required} - seen)
    if missing:
        raise NoiseError(f"the summary holds no noise of {block}.{', '.join(missing)}")
    unknown = set(power) - set(order)
    if unknown:
        raise NoiseError(f"groups outside the order: {', '.join(sorted(unknown))}")
    if not total > 0:
        raise NoiseError("the total output noise is not positive")
    return {group: 100.0 * power[group] / total ** 2 for group in order}
