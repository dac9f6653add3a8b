"""Headroom of the signal path: |Vds| - |Vdsat| of every device that should be saturated, at the
channel's operating point, with the trim DAC at -15, 0 and +15.

At each code VTH is first tuned so that 1000 e- just fires, so the pixel idles as a trimmed pixel
does, 1000 e- below its threshold, whatever the code.

The devices are named as in the schematic, so the bench runs with `signoff sim ... --schematic`
(`make headroom`, at ss_cold and ff_hot); the extracted preamplifier adds only capacitance, so
the operating point is the same. A design bench, with no row: it prints the table and the
smallest margin of each code.

The same devices are then followed through a 6000 e- pulse at code 0, whose swing takes OUT up
in electron mode and down in hole mode (SIGNOFF_POL=1), and the least margin of each over the
pulse is printed. The pull-up XPU is left out there, because DEC's flip takes it out of
saturation by design. The pulse comes last, because its saves stay with the session. Over the
same pulse the Krummenacher table (M_N's overdrive, M2's Vds and the margins of M2, M1, the
tail and the input cascode) is printed idle, as its least while OUT is on the signal's side of
its baseline, and as its least in the return past the baseline.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from egrix import measure
from egrix.bench import DAC_SPAN, ROOT, STEP_TIME, Channel, emit, trim_levels

CODES = (-15, 0, 15)
AIM_MV = 50.0
TARGET = 1000.0
PULSE = 6000.0

# signal-path devices that carry current at idle and must stay saturated; of a series stack,
# which acts as one long device, the device at its drain end
PREAMP = (["xminput", "xmcascode", "xmbooster", "xmbooster_load", "xm1", "xm2", "xmtail_cascode",
           "xmtail1", "xmlo_a1", "xmlo_b1", "xmn", "xmload_diode", "xmload_sink"]
          + [f"xmload{unit}" for unit in range(1, 26)])
# LO's third load unit carries current only with POL high
HOLE_PREAMP = ["xmlo_c1"]
DISC = ["xm1", "xm2", "xla", "xlb", "xpu", "xpr", "xnb"] + [f"xt{unit}" for unit in range(1, 11)]
# the DAC's units carry current only in the bits that are on, all of them at -15 and +15
DAC = [f"xu{bit}_{unit}" for bit in range(4) for unit in range(1, 2 ** bit + 1)]


def devices(code, holes=False):
    names = [("xpreamp", name) for name in PREAMP + (HOLE_PREAMP if holes else [])]
    names += [("xdisc", name) for name in DISC]
    if code != 0:
        names += [("xtrim", name) for name in DAC]
    return names


def models():
    """Kit model of every device in the three blocks, from the schematics."""
    found = {}
    for block, cell in (("xpreamp", "egrix_preamp"), ("xdisc", "egrix_disc"), ("xtrim", "egrix_trimdac")):
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            for line in handle:
                match = re.match(r"^(X\w+)\s.*?(sky130_fd_pr__[np]fet_01v8)\s", line)
                if match:
                    found[(block, match.group(1).lower())] = match.group(2)
    return found


def device_name(block, name, kinds):
    return f"@m.xdut.xpixel.{block}.{name}.m{kinds[(block, name)]}"


def pulse_windows(time, out, sign):
    """The pulse (OUT on the signal's side of its baseline until it first comes back) and the
    return past the baseline after it, as boolean masks of the record.
    """
    shape = measure.pulse_return(time, out, STEP_TIME, sign)
    idle = (time > 0.5 * STEP_TIME) & (time < STEP_TIME)
    excursion = sign * (out - float(np.mean(out[idle])))
    after = time > STEP_TIME
    peak = np.arange(time.size) >= np.searchsorted(time, STEP_TIME + shape["peak_at"])
    back = np.nonzero(peak & (excursion <= 0))[0]
    if back.size == 0:
        raise measure.MeasureError("OUT did not come back to its baseline within the record")
    pulse = after & (np.arange(time.size) < back[0])
    undershoot = np.arange(time.size) >= back[0]
    return pulse, undershoot


def pulse_records(channel, names, kinds, electrons=PULSE):
    """|Vds| - |Vdsat| of each named device through a pulse, in volts, with the waveforms.

    M_N's overdrive |Vgs| - |Vth| and M2's Vds (LO less the tail) come with them.
    """
    vectors = [f"{device_name(block, name, kinds)}[{parameter}]" for block, name in names
               for parameter in ("vds", "vdsat")]
    m_n = device_name("xpreamp", "xmn", kinds)
    vectors += [f"{m_n}[vgs]", f"{m_n}[vth]"]
    # save adds to the list, and a long command line is cut, so a few devices a line
    channel.spice.command("save " + " ".join(channel.save))
    for start in range(0, len(vectors), 4):
        channel.spice.command("save " + " ".join(vectors[start:start + 4]))
    wave = channel.hit_at(electrons, stop=STEP_TIME + 1e-6)

    def record(name, expression):
        # a name with @ reads the device's present value, so the record is copied by let
        channel.spice.command(f"let {name} = {expression}")
        values = channel.spice.vector(name).real
        if values.shape != wave["time"].shape:
            raise SystemExit(f"{expression}: no record through the pulse")
        return values

    margins = {}
    for index, (block, name) in enumerate(names):
        device = device_name(block, name, kinds)
        margins[(block, name)] = record(f"margin{index}", f"abs({device}[vds]) - abs({device}[vdsat])")
    m2 = device_name("xpreamp", "xm2", kinds)
    extra = {"m_n_overdrive": record("m_n_overdrive", f"abs({m_n}[vgs]) - abs({m_n}[vth])"),
             "m2_vds": record("m2_vds", f"{m2}[vds]")}
    return wave, margins, extra


# rows of the Krummenacher headroom table: (figure, label, record key)
TABLE = (("m_n_overdrive", "M_N overdrive |Vgs| - |Vth|", ("extra", "m_n_overdrive")),
         ("m2_vds", "M2 Vds (LO less the tail)", ("extra", "m2_vds")),
         ("m2_margin", "M2 |Vds| - |Vdsat|", ("margin", ("xpreamp", "xm2"))),
         ("m1_margin", "M1 |Vds| - |Vdsat|", ("margin", ("xpreamp", "xm1"))),
         ("tail_margin", "tail |Vds| - |Vdsat|", ("margin", ("xpreamp", "xmtail1"))),
         ("tail_cascode_margin", "tail cascode |Vds| - |Vdsat|",
          ("margin", ("xpreamp", "xmtail_cascode"))),
         ("cascode_margin", "input cascode |Vds| - |Vdsat|", ("margin", ("xpreamp", "xmcascode"))))


def margins(channel, names, kinds):
    """|Vds| - |Vdsat| in mV of each named device at the operating point."""
    channel.spice.command("op")
    result = {}
    for block, name in names:
        if (block, name) not in kinds:
            raise SystemExit(f"{block}.{name} is not in the schematic")
        device = f"@m.xdut.xpixel.{block}.{name}.m{kinds[(block, name)]}"
        values = {}
        for parameter in ("vds", "vdsat"):
            lines = channel.spice.command(f"print {device}[{parameter}]")
            numbers = [line.split("=")[-1] for line in lines if "=" in line]
            if len(numbers) != 1:
                raise SystemExit(f"no {parameter} for {device}: {lines}")
            values[parameter] = float(numbers[0])
        result[(block, name)] = 1e3 * (abs(values["vds"]) - abs(values["vdsat"]))
    return result


def main():
    channel = Channel("signal-path headroom")
    kinds = models()
    worst = {}
    for code in CODES:
        channel.set(**trim_levels(code))
        vth = channel.tune_threshold(TARGET, span=DAC_SPAN)
        found = margins(channel, devices(code, channel.holes), kinds)
        print(f"code {code:+d}, VTH {vth * 1e3:.1f} mV: |Vds| - |Vdsat| in mV")
        for block, name in devices(code, channel.holes):
            margin = found[(block, name)]
            flag = "" if margin >= AIM_MV else f"  below {AIM_MV:.0f} mV"
            print(f"  {block}.{name:16s} {margin:8.1f}{flag}")
        low = min(devices(code, channel.holes), key=lambda key: found[key])
        worst[code] = found[low]
        print(f"  smallest: {low[0]}.{low[1]} {found[low]:.1f} mV")

    # THROUGH A PULSE at code 0
    channel.set(**trim_levels(0))
    channel.tune_threshold(TARGET, span=DAC_SPAN)
    during = [device for device in devices(0, channel.holes) if device != ("xdisc", "xpu")]
    wave, records, extra = pulse_records(channel, during, kinds)
    time, out = wave["time"].real, wave["xdut.out"].real
    after = time > STEP_TIME
    found = {device: 1e3 * float(np.min(record[after])) for device, record in records.items()}
    swing = 1e3 * float(np.max(np.abs(out[after] - out[0])))
    carrier = "holes" if channel.holes else "e-"
    print(f"{PULSE:.0f} {carrier} at code 0, OUT swings {swing:.1f} mV: least |Vds| - |Vdsat| in mV")
    for block, name in during:
        margin = found[(block, name)]
        flag = "" if margin >= AIM_MV else f"  below {AIM_MV:.0f} mV"
        print(f"  {block}.{name:16s} {margin:8.1f}{flag}")
    low = min(during, key=lambda key: found[key])
    print(f"  smallest: {low[0]}.{low[1]} {found[low]:.1f} mV")

    # KRUMMENACHER TABLE, idle and the least over the pulse and over the return past the baseline
    pulse, undershoot = pulse_windows(time, out, channel.sign)
    emit("vref_krum_mv", channel.params["vref_krum"] * 1e3)
    print(f"Krummenacher headroom in mV, VREF_KRUM {channel.params['vref_krum'] * 1e3:.0f} mV: "
          "idle, least in the pulse, least past the baseline")
    table = {}
    for figure, label, (kind, key) in TABLE:
        values = 1e3 * (extra[key] if kind == "extra" else records[key])
        table[figure] = (float(values[0]), float(np.min(values[pulse])), float(np.min(values[undershoot])))
        print(f"  {label:32s} " + " ".join(f"{value:8.1f}" for value in table[figure]))
    for figure, (idle, in_pulse, past) in table.items():
        emit(f"{figure}_idle_mv", idle)
        emit(f"{figure}_pulse_mv", in_pulse)
        emit(f"{figure}_undershoot_mv", past)
    emit("pulse_swing_mv", swing)
    emit("pulse_margin_mv", found[low])
    emit("margin_minus15_mv", worst[-15])
    emit("margin_0_mv", worst[0])
    emit("margin_plus15_mv", worst[15])


if __name__ == "__main__":
    main()
