import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import STEP_TIME, Channel, emit, environment, polarity_parameter

CHARGE = 6000.0
RECORD = 1e-6
HIGH, LOW = 0.8, 0.2     # of the peak: the straight part of the return, clear of the rounded top
PREAMP = "egrix_preamp"
INSTANCE = "xdut.xpixel.xpreamp"
TAIL = "tail"

# NETS AROUND THE TAIL
# FB is OUT one level up, so both follow OUT through the return. The fixed nets are supplies,
# bias and reference lines, the virtual ground and the nodes that the booster regulates, the
# slow loop behind C_LP, the injection line, and the tail stack's inner node, which the upper
# tail device holds from its own drain. Those next to the tail moved less than 2 % of OUT's fall
# between 80 % and 20 % of the peak at tt, BO the most. The tail cascode's source is taken as
# fixed too, with no measurement of its own movement. A net in neither list stops the bench.
MOVING = {"out", "fb"}
FIXED = {"vdd", "vss", "vref_krum", "nb_krum", "nb_load", "pb_krum", "pb_load", "in",
         "input_drain", "bi", "bo", "lo", "li", "half_1", "half_2", "half_3", "cal",
         "tail_stack", "tail_cascode"}

TERMINALS = "dgsb"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


# NETLIST

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise measure.MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuit(text, name=PREAMP):
    """Devices and capacitors of one subcircuit of a netlist.

    Returns (devices, capacitors): devices as (name, nets, model, parameters) with the nets
    lowercased, capacitors as (name, net, net, farads).
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise measure.MeasureError(f"the netlist holds {len(starts)} subcircuits {name}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise measure.MeasureError(f"subcircuit {name} has no .ends")

    devices, capacitors = [], []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise measure.MeasureError(f"device line without nets: {line}")
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices.append((words[0].lower(), [net.lower() for net in positional[:-1]],
                            positional[-1].lower(), parameters))
        elif kind == "c":
            if len(words) < 4:
                raise measure.MeasureError(f"capacitor line without a value: {line}")
            capacitors.append((words[0].lower(), words[1].lower(), words[2].lower(),
                               spice_number(words[3])))
    return devices, capacitors


def net_class(net):
    if net == TAIL:
        return "tail"
    if net in MOVING:
        return "moving"
    if net in FIXED:
        return "fixed"
    raise measure.MeasureError(f"net {net} touches the tail and is neither moving nor fixed")


def tail_devices(devices):
    """The tail's devices by their role: the tail device's fingers, M1, M2 and the dummies."""
    roles = {"tail": [], "m1": [], "m2": [], "dummy": []}
    for device in devices:
        name, nets, model, parameters = device
        if TAIL not in nets:
            continue
        if len(nets) != 4:
            raise measure.MeasureError(f"{name} ({model}) on the tail is not a transistor")
        if any(spice_number(parameters.get(key, "1")) != 1 for key in ("m", "mult", "nf")):
            raise measure.MeasureError(f"{name} on the tail is a multiplied device")
        drain, gate, source, body = nets
        for net in nets:
            net_class(net)
        if drain == gate == source == TAIL:
            roles["dummy"].append(device)
        elif TAIL not in (drain, source) or TAIL in (gate, body) or drain == source:
            raise measure.MeasureError(f"{name} has the tail on {nets}, not one channel end")
        elif gate == "nb_krum":
            roles["tail"].append(device)
        elif gate == "vref_krum":
            roles["m1"].append(device)
        elif gate in MOVING:
            roles["m2"].append(device)
        else:
            raise measure.MeasureError(f"{name} on the tail has its gate on {gate}")
    if not roles["tail"]:
        raise measure.MeasureError("no tail device on the tail")
    for role in ("m1", "m2"):
        if len(roles[role]) != 1:
            raise measure.MeasureError(f"{len(roles[role])} candidates for {role} on the tail")
    return roles


def wiring(capacitors):
    """Wiring capacitance from the tail to fixed nets and to the nets that move with OUT."""
    fixed = moving = 0.0
    found = 0
    for name, first, second, farads in capacitors:
        if TAIL not in (first, second) or first == second:
            continue
        if not farads >= 0:
            raise measure.MeasureError(f"{name} is {farads} F")
        found += 1
        other = second if first == TAIL else first
        if net_class(other) == "fixed":
            fixed += farads
        else:
            moving += farads
    if not found:
        raise measure.MeasureError("no wiring on the tail: the preamplifier is not extracted")
    return fixed, moving


# CAPACITANCE OF ONE DEVICE

def device_capacitance(nets, matrix, reversed_mode, junctions, overlaps):
    """Charge per volt that a device draws from the tail while the tail and OUT move together.

    matrix holds BSIM4's printed entries (cgg, cgd, ... css, signed) on the simulator's own
    drain and source, which are the instance's exchanged when its vds is negative. junctions
    and overlaps hold the junction and gate overlap capacitances of the instance's own drain
    and source. Returns the intrinsic, overlap and junction parts of the moving capacitance,
    and the coupling capacitance from the moving nets into the tail.

    BSIM4's capacitances are not reciprocal, so the charge drawn from the tail is read from
    the rows of its own terminals (csg, csd, css, csb for a source), not from the gate's and
    body's (cgs, cbs). The signed entries are summed, because a row holds positive
    off-diagonal terms too. cbd and cbs belong to the channel; the junctions are capbd and capbs.
    """
    classes = {terminal: net_class(net) for terminal, net in zip(TERMINALS, nets)}
    role = {"d": "s", "s": "d", "g": "g", "b": "b"} if reversed_mode else {t: t for t in TERMINALS}
    entry = {}
    for row in TERMINALS:
        for column in TERMINALS:
            key = "c" + role[row] + role[column]
            if key not in matrix:
                raise measure.MeasureError(f"no {key} in the capacitance matrix")
            measure.finite(**{key: matrix[key]})
            entry[row, column] = matrix[key]

    result = {"intrinsic": 0.0, "overlap": 0.0, "junction": 0.0, "coupling": 0.0}
    for row in TERMINALS:
        if classes[row] != "tail":
            continue
        scale = max(abs(entry[row, column]) for column in TERMINALS)
        if abs(sum(entry[row, column] for column in TERMINALS)) > 1e-3 * scale + 1e-20:
            raise measure.MeasureError(f"the matrix row {row} does not sum to zero")
        for column in TERMINALS:
            if classes[column] in ("tail", "moving"):
                result["intrinsic"] += entry[row, column]
            if classes[column] == "moving":
                result["coupling"] -= entry[row, column]

    # two-terminal parts: junctions to the body, overlaps to the gate
    for side in "ds":
        for part, other, farads in (("junction", "b", junctions[side]),
                                    ("overlap", "g", overlaps[side])):
            measure.finite(**{part: farads})
            if farads < 0:
                raise measure.MeasureError(f"{part} capacitance {farads} F is negative")
            ends = {classes[side], classes[other]}
            if ends == {"tail", "fixed"}:
                result[part] += farads
            elif ends == {"tail", "moving"}:
                result["coupling"] += farads
    if not result["intrinsic"] > 0:
        raise measure.MeasureError(f"intrinsic moving capacitance of {result['intrinsic']} F")
    return result


# FIGURES

def slew_ratio(capacitance, slope, current):
    """Current that the tail's moving capacitance needs at OUT's slope, over the tail current."""
    measure.finite(capacitance=capacitance, slope=slope, current=current)
    if not (capacitance > 0 and slope > 0 and current > 0):
        raise measure.MeasureError("capacitance, slope and current must be positive")
    return capacitance * slope / current


def coupling(coupled, capacitance):
    """Capacitive divider from OUT to the tail node."""
    measure.finite(coupled=coupled, capacitance=capacitance)
    if not (coupled > 0 and capacitance > 0):
        raise measure.MeasureError("both capacitances must be positive")
    return coupled / (coupled + capacitance)


def return_slope(time, out, start=STEP_TIME, high=HIGH, low=LOW):
    """Mean falling slope of OUT between high and low fractions of its peak above the baseline.

    Returns the slope in V/s (positive for a fall), the peak and the two crossing times.
    """
    time, out = measure.record(time, out)
    measure.finite(start=start, high=high, low=low)
    if not 0 < low < high < 1:
        raise measure.MeasureError("the fractions must lie in (0, 1), high above low")
    rest = (time >= start / 2) & (time < start)
    if np.count_nonzero(rest) < 2:
        raise measure.MeasureError("the record holds no rest before the step")
    baseline = float(np.mean(out[rest]))
    after = time > start
    if np.count_nonzero(after) < 3:
        raise measure.MeasureError("the record ends at the step")
    time, signal = time[after], out[after] - baseline
    top = int(np.argmax(signal))
    peak = float(signal[top])
    if not peak > 0:
        raise measure.MeasureError("OUT did not rise after the charge")
    falling = [measure.crossings(time[top:], signal[top:], fraction * peak, -1)
               for fraction in (high, low)]
    if not (len(falling[0]) and len(falling[1])):
        raise measure.MeasureError(f"OUT did not return to {low:.0%} of its peak")
    upper, lower = float(falling[0][0]), float(falling[1][0])
    return (high - low) * peak / (lower - upper), peak, upper, lower


# SIMULATION

def printed(spice, vector):
    lines = [line for line in spice.command(f"print {vector}") if "=" in line]
    if len(lines) != 1:
        raise SystemExit(f"print {vector} gave {lines}")
    return float(lines[0].split("=")[-1])


def model_parameters(spice, instance, names):
    found = {}
    for line in spice.command(f"showmod {instance} : " + " ".join(names)):
        words = line.split()
        if len(words) == 2 and words[0] in names:
            found[words[0]] = float(words[1])
    if set(found) != set(names):
        raise SystemExit(f"showmod {instance} gave {sorted(found)}, not {names}")
    return found


def read_device(spice, device):
    """Capacitance parts of one extracted device at the present operating point."""
    name, nets, model, _ = device
    instance = f"m.{INSTANCE}.{name}.m{model}"
    value = {key: printed(spice, f"@{instance}[{key}]")
             for key in ["vds", "id", "w", "capbd", "capbs"]
             + ["c" + row + column for row in TERMINALS for column in TERMINALS]}
    # BSIM4's printed matrix leaves out the gate overlaps, so they come from the model
    overlap = model_parameters(spice, instance, ["cgso", "cgdo", "cf"])
    overlaps = {"d": (overlap["cgdo"] + overlap["cf"]) * value["w"],
                "s": (overlap["cgso"] + overlap["cf"]) * value["w"]}
    parts = device_capacitance(nets, value, value["vds"] < 0,
                               {"d": value["capbd"], "s": value["capbs"]}, overlaps)
    parts["id"] = value["id"]
    return parts


def main():
    if polarity_parameter() != 0:
        raise SystemExit("the tail bench runs in electron mode only")
    with open(environment("SIGNOFF_NETLIST")) as handle:
        devices, capacitors = subcircuit(handle.read())
    roles = tail_devices(devices)
    wiring_fixed, wiring_moving = wiring(capacitors)

    tail_node = f"{INSTANCE}.{TAIL}"
    channel = Channel("Krummenacher tail against OUT's return",
                      save=("hit", "xdut.out", "vq#branch", tail_node))

    # OPERATING POINT
    channel.spice.command("op")
    parts = {role: [read_device(channel.spice, device) for device in found]
             for role, found in roles.items()}
    for role, found in roles.items():
        for device, part in zip(found, parts[role]):
            print(f"{role}: {device[0]} {' '.join(device[1])}: "
                  f"intrinsic {part['intrinsic'] * 1e15:.2f} fF, overlap {part['overlap'] * 1e15:.2f} fF, "
                  f"junction {part['junction'] * 1e15:.2f} fF, to OUT {part['coupling'] * 1e15:.2f} fF")

    def device_sum(role, key=("intrinsic", "overlap")):
        return sum(part[name] for part in parts[role] for name in key)

    figures = {"c_tail_device_ff": device_sum("tail"), "c_m1_ff": device_sum("m1"),
               "c_m2_ff": device_sum("m2"), "c_dummy_ff": device_sum("dummy"),
               "c_junctions_ff": sum(device_sum(role, ("junction",)) for role in parts),
               "c_wiring_ff": wiring_fixed}
    # a sensitivity-budget run's capacitor on the tail lies outside the extracted subcircuit
    if channel.budget.get("extra_tail"):
        figures["c_added_ff"] = channel.budget["extra_tail"]
    moving = sum(figures.values())
    gate_source = device_sum("m2", ("coupling",))
    # the cascode's fingers carry the tail current between them
    current = sum(abs(part["id"]) for part in parts["tail"])
    for name, farads in figures.items():
        emit(name, farads * 1e15)
    emit("c_moving_ff", moving * 1e15)
    emit("c_gs2_ff", gate_source * 1e15)
    emit("c_wiring_out_ff", wiring_moving * 1e15)
    emit("tail_current_na", current * 1e9)

    # RETURN AFTER 6000 e-
    currents = {role: f"@m.{INSTANCE}.{found[0][0]}.m{found[0][2]}[id]"
                for role, found in roles.items() if role not in ("dummy", "tail")}
    channel.spice.command("save " + " ".join(currents.values()))
    wave = channel.hit_at(CHARGE, stop=STEP_TIME + RECORD)
    for role, vector in currents.items():
        # a name with @ reads the device's present value, so the record is copied by let
        channel.spice.command(f"let {role}_id = {vector}")
        wave[f"{role}_id"] = channel.spice.vector(f"{role}_id").real
    slope, peak, upper, lower = return_slope(wave["time"], wave["xdut.out"])
    print(f"{wave['electrons']:.0f} e-: peak {peak * 1e3:.1f} mV, {HIGH:.0%} at "
          f"{(upper - STEP_TIME) * 1e9:.1f} ns and {LOW:.0%} at {(lower - STEP_TIME) * 1e9:.1f} ns")
    np.savez(os.path.join(environment("SIGNOFF_DIR"), "tail_wave.npz"), time=wave["time"],
             out=wave["xdut.out"], tail=wave[tail_node], hit=wave["hit"],
             **{f"{role}_id": wave[f"{role}_id"] for role in currents})
    emit("out_return_slope_mv_per_ns", slope * 1e-6)
    emit("slew_ratio", slew_ratio(moving, slope, current))
    emit("coupling", coupling(gate_source + wiring_moving, moving))


if __name__ == "__main__":
    main()
