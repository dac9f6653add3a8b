import math
import re


def kit_files(header):
    paths = re.findall(r'^\s*\.include\s+"?([^"\s]+)', open(header).read(), re.MULTILINE)
    found = {}
    for name in ("models_fet.spice", "models_global.spice"):
        matches = [path for path in paths if path.endswith(name)]
        if len(matches) != 1:
            raise SystemExit(f"the header includes {len(matches)} copies of {name}")
        found[name] = matches[0]
    return found


class Mismatch:
    """Vth sigma of one device, from the kit's own delvto expression and constants."""

    def __init__(self, header):
        files = kit_files(header)
        constants = dict(re.findall(r"(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)",
                                    open(files["models_global.spice"]).read()))
        text = "\n".join(line for line in open(files["models_fet.spice"])
                         if not line.lstrip().startswith("*"))
        self.constants = {name: float(value) for name, value in constants.items()}
        self.expressions = {}
        for kind in ("nfet_01v8", "pfet_01v8"):
            body = re.search(rf"\.subckt\s+sky130_fd_pr__{kind}\s+d\s+g\s+s\s+b.*?\.ends", text,
                             re.DOTALL | re.IGNORECASE)
            if body is None:
                raise SystemExit(f"no subcircuit sky130_fd_pr__{kind} in the kit")
            found = dict(re.findall(r"(swx_vth|delvto)\s*=\s*\{([^}]*)\}", body.group(0)))
            if "delvto" not in found:
                raise SystemExit(f"sky130_fd_pr__{kind} sets no delvto")
            self.expressions[kind] = found

    def _evaluate(self, expression, names):
        expression = re.sub(r"AGAUSS\s*\(\s*0\s*,\s*1(\.0)?\s*,\s*1\s*\)", "draw", expression)
        for name in set(re.findall(r"[A-Za-z_]\w*", expression)) - set(names) - {"sqrt"}:
            if name.startswith("sw_vth0_"):
                names[name] = 0.0      # corner shift, common to every device
            elif name in self.constants:
                names[name] = self.constants[name]
            else:
                raise SystemExit(f"unknown name {name} in the kit's mismatch expression")
        return eval(expression, {"__builtins__": {}, "sqrt": math.sqrt}, names)

    def sigma(self, kind, width, length):
        values = []
        for draw in (0.0, 1.0):
            names = {"draw": draw, "w": width, "l": length, "mult": 1.0, "mismatch_factor": 1.0,
                     "MC_MM_SWITCH": 1.0}
            found = self.expressions[kind]
            if "swx_vth" in found:
                names["swx_vth"] = self._evaluate(found["swx_vth"], dict(names))
            values.append(self._evaluate(found["delvto"], names))
        return values[1] - values[0]


def instance_lines(netlist):
    """(block, words) of every instance line inside a subcircuit, lowercased, comments cut."""
    block = None
    for line in open(netlist):
        words = re.split(r"[$;]", line, maxsplit=1)[0].lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            block = words[1]
        elif words[0] == ".ends":
            block = None
        elif block is not None and words[0].startswith("x"):
            yield block, words


def devices(netlist, blocks):
    """MOS instances of the listed blocks: (block, instance, kind, W, L)."""
    found = []
    for block, words in instance_lines(netlist):
        if block not in blocks:
            continue
        kinds = [word[len("sky130_fd_pr__"):] for word in words
                 if word in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")]
        if kinds:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            found.append((block, words[0], kinds[0], float(sizes["w"]), float(sizes["l"])))
    for block in blocks:
        if not any(entry[0] == block for entry in found):
            raise SystemExit(f"no MOS of {block} in the netlist")
    return found


def bit0_unit(netlist):
    """The DAC's bit-0 unit, by its nodes: its schematic and extracted names differ."""
    found = [words[0] for block, words in instance_lines(netlist)
             if block == "egrix_trimdac" and words[1:3] == ["bit0", "nb_trim"]]
    if len(found) != 1:
        raise SystemExit(f"{len(found)} bit-0 units in the trim DAC")
    return found[0]


def dac_units(netlist):
    """The DAC's units and their dummies, every device whose gate is NB_TRIM.

    The unit mismatch covers the units, and a dummy's drain, gate and source are one net.
    """
    found = {(words[0], words[1]) for block, words in instance_lines(netlist)
             if block == "egrix_trimdac" and words[2] == "nb_trim"}
    units = [name for name, drain in found if drain.startswith("bit")]
    if len(units) != 15 or any(drain != "nb_trim" for name, drain in found if name not in units):
        raise SystemExit(f"{len(units)} units in the trim DAC, not 15, or a device of another kind")
    return {name for name, _ in found}


def gates(netlist, block):
    """Instance name to gate net of every device of one block."""
    return {words[0]: words[2] for current, words in instance_lines(netlist)
            if current == block and len(words) > 3}


def instances(path):
    """Block name to instance name in a subcircuit file of the channel."""
    found = {}
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[-1]] = words[0].lower()
    return found


def netlist_kind(netlist):
    """Whether the cells are the schematic or the extracted layout, from signoff's cell headers."""
    cells = re.findall(r"^\* (egrix_\w+)(, extracted by \w+)?\s*$", open(netlist).read(), re.MULTILINE)
    extracted = [cell for cell, note in cells if note]
    drawn = [cell for cell, note in cells if not note]
    if not cells:
        raise SystemExit("the netlist names none of the channel's cells")
    if not extracted:
        return "schematic"
    if not drawn:
        return "extracted layout"
    return f"extracted layout of {', '.join(extracted)} and schematic of {', '.join(drawn)}"


class Shift:
    """Adds a gate shift to one device for the duration of a block."""

    def __init__(self, spice, path, volts):
        self.spice, self.name, self.volts = spice, f"@{path}[delvto]", volts

    def __enter__(self):
        line = self.spice.command(f"print {self.name}")[-1]
        self.base = float(line.split("=")[-1])
        self.spice.command(f"alter {self.name} = {self.base + self.volts:.9g}")

    def __exit__(self, *exception):
        self.spice.command(f"alter {self.name} = {self.base:.9g}")


def mos_path(prefix, instance, kind):
    return f"m.{prefix}{instance}.msky130_fd_pr__{kind}"
