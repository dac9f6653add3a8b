import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from egrix import measure
from egrix.bench import Channel, emit, environment, falling_steps

PIXELS = 4
RAMP = 20e-6
WAIT = 0.5e-3
# each pixel in turn: (offset from the pixel's slot, electrons)
HITS = [(0.0, 6000.0), (20e-6, 50000.0)]
SLOT = 60e-6
BEFORE = 2e-6           # the baseline of a neighbour's OUT is taken over this time before a hit
HIT_NETS = ["hit"] + [f"hit{pixel}" for pixel in range(1, PIXELS)]
OUT_NETS = [f"xdut.out{pixel}" for pixel in range(PIXELS)]
# the lines that every pixel shares, whose movement during the train is printed
LINES = {"ib_pre": "ib_pre", "ib_krum": "ib_krum", "pb_krum": "xdut.pb_krum", "ib_disc": "ib_disc",
         "ib_trim": "ib_trim", "vth": "vth", "vref_krum": "vref_krum", "vdd": "vdd"}
# A 100 ns maximum step gave the same hits and a disturbance within 3.3 e- of a 20 ns step
# (40.0 against 36.7 e- at tt, schematic island) in less than half the CPU time.
STEP = 100e-9


def train():
    """(time, pixel, electrons) of every hit after the wait."""
    start = RAMP + WAIT
    return [(start + pixel * SLOT + offset, pixel, electrons)
            for pixel in range(PIXELS) for offset, electrons in HITS]


def step_sources(hits, electrons_per_volt, holes=False):
    lines = []
    for pixel in range(PIXELS):
        own = [(when, electrons) for when, who, electrons in hits if who == pixel]
        # holes rise from a low start, as electrons fall from a high one
        line = falling_steps(own, electrons_per_volt, start=0.2 if holes else 1.8, holes=holes)
        if pixel:
            line = line.replace("Vq q_src", f"Vq{pixel} q_src{pixel}", 1)
        lines.append(line)
    return lines


def judge(time_axis, hits_wave, outs, hits, level, sign=1):
    """Missed and extra hits in the pixel hit, hits in its neighbours, and the largest excursion
    of a neighbour's OUT from its own baseline toward its threshold in volts (sign -1 for holes,
    whose pulses fall)."""
    start = RAMP + WAIT
    for wave in list(hits_wave) + list(outs):
        measure.record(time_axis, wave)
    errors = 0
    for pixel, wave in enumerate(hits_wave):
        quiet = (time_axis >= start - 10e-6) & (time_axis < start)
        if np.max(wave[quiet]) > level:
            print(f"pixel {pixel}: HIT is high before the train")
            errors += 1
    edges = [measure.pulses(time_axis[time_axis >= start - 10e-6], wave[time_axis >= start - 10e-6],
                            level) for wave in hits_wave]
    bounds = [when for when, _, _ in hits] + [hits[-1][0] + SLOT - HITS[-1][0]]
    excursion = np.zeros(PIXELS)
    for index, (when, pixel, electrons) in enumerate(hits):
        window = (bounds[index], bounds[index + 1])
        for other in range(PIXELS):
            inside = [rise for rise, _ in edges[other] if window[0] <= rise < window[1]]
            wanted = 1 if other == pixel else 0
            if len(inside) != wanted:
                role = "hit" if other == pixel else "neighbour"
                print(f"{electrons:.0f} e- in pixel {pixel}: {len(inside)} pulses in pixel {other} "
                      f"({role}), expected {wanted}")
                errors += 1
            if other == pixel:
                continue
            before = (time_axis >= when - BEFORE) & (time_axis < when)
            during = (time_axis >= window[0]) & (time_axis < window[1])
            rise = np.max(sign * (outs[other][during] - np.mean(outs[other][before])))
            excursion[other] = max(excursion[other], rise)
    stray = sum(1 for pixel_edges in edges for rise, _ in pixel_edges if rise < bounds[0])
    if stray:
        print(f"{stray} pulses before the first hit")
        errors += stray
    return errors, excursion


def main():
    began = time.time()
    supply = "Vdd vdd_src 0 PWL(0 {vdd*ramp} " f"{RAMP:g}" " {vdd})"
    netlist = open(environment("SIGNOFF_NETLIST")).read().lower()
    # the extracted island comes in the netlist; on the schematic the island's file adds it
    cells = () if ".subckt egrix_island" in netlist else ("egrix_island.spice",)
    quiet_steps = "\n".join(f"Vq{pixel} q_src{pixel} 0 1.8" for pixel in range(1, PIXELS))
    island = Channel("2x2 island from a supply ramp", params={"ramp": 1}, supply=supply,
                     cells=cells, dut="island.spice", extra=quiet_steps,
                     save=("hit", OUT_NETS[0], "vq#branch"), out_node=OUT_NETS[0])
    vth = island.tune_threshold(1000.0)

    hits = train()
    island.params["ramp"] = 0
    island.load(step="\n".join(step_sources(hits, island.electrons_per_volt, island.holes)),
                extra="",
                save=tuple(HIT_NETS + OUT_NETS + list(LINES.values()) + ["vdd#branch", "vdd_src"]),
                guess=False)
    stop = hits[-1][0] + SLOT - HITS[-1][0]
    wave = island.transient(stop=stop, step=STEP)
    time_axis = wave["time"]
    errors, excursion = judge(time_axis, [wave[name] for name in HIT_NETS],
                              [wave[name] for name in OUT_NETS], hits, island.vdd / 2, island.sign)

    # OUT's gain in volts per electron, from each pixel's own 6000 e- peak
    gains = []
    for when, pixel, electrons in hits:
        if electrons != HITS[0][1]:
            continue
        out = wave[OUT_NETS[pixel]]
        before = (time_axis >= when - BEFORE) & (time_axis < when)
        after = (time_axis >= when) & (time_axis < when + 2e-6)
        gains.append(np.max(island.sign * (out[after] - np.mean(out[before]))) / electrons)
    gain = float(np.mean(gains))
    if not gain > 0:
        raise SystemExit("OUT did not move with charge toward its threshold")
    for pixel in range(PIXELS):
        emit(f"disturbance_pixel{pixel}_e", excursion[pixel] / gain)
    emit("disturbance_e", float(np.max(np.abs(excursion))) / gain)
    emit("out_gain_uv_per_e", gain * 1e6)

    idle = (time_axis >= RAMP + WAIT - 50e-6) & (time_axis < RAMP + WAIT)
    train_time = time_axis >= RAMP + WAIT
    for name, node in LINES.items():
        line = wave[node]
        emit(f"line_{name}_mv", float(np.max(np.abs(line[train_time] - np.mean(line[idle])))) * 1e3)
    power = -np.mean(wave["vdd#branch"][idle] * wave["vdd_src"][idle])
    emit("power_uw", power * 1e6)
    emit("power_pixel_uw", power * 1e6 / PIXELS)
    emit("vth_mv", vth * 1e3)
    emit("errors", errors)
    emit("seconds", time.time() - began)


if __name__ == "__main__":
    main()
