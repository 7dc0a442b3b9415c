"""Synthetic converter waveforms"""

import numpy as np

VDD = 1.8
PERIOD = 25e-9
FIRST_EDGE = 4e-9
STEP = 10e-12
CORE = "v(xadc.xcore."


def square(time, rises, falls, start_high=False):
    """Logic waveform from lists of rising and falling instants."""
    level = np.full(time.shape, VDD if start_high else 0.0)
    for instant, value in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        level[time >= instant] = value
    return level


def converter(records, done_delay=8e-9, tail=24e-9):
    """Waveforms of conversions given as dicts of input, code, flag, exact and options.

    Options: done=False drops DONE, equal=WEIGHT leaves that bit's controls equal,
    comparisons=N gives N comparator clock pulses.
    """
    count = len(records)
    time = np.arange(0, FIRST_EDGE + PERIOD * (count - 1) + tail, STEP)
    samples = [FIRST_EDGE + PERIOD * k for k in range(count)]
    waves = {"time": time}
    waves["v(clk)"] = square(time, [s + PERIOD / 2 for s in samples], samples, start_high=True)

    done_rises, done_falls = [], []
    bits = {bit: ([], []) for bit in range(6)}
    flag_rises, flag_falls = [], []
    clock_rises, clock_falls = [], []
    controls = {f"{side}{w}": ([], []) for side in "pn" for w in (16, 8, 4, 2)}
    stair = np.zeros(time.shape)
    exact = np.zeros(time.shape)

    for sample, record in zip(samples, records):
        stair[time >= sample - 2e-9] = record["input"]
        exact[time >= sample - 2e-9] = 1.0 if record.get("exact") else 0.0
        done_falls.append(sample + 0.3e-9)
        done = sample + done_delay
        if record.get("done", True):
            done_rises.append(done)
        for bit in range(6):
            high = (record["code"] >> bit) & 1
            (bits[bit][0] if high else bits[bit][1]).append(done - 0.5e-9)
        (flag_rises if record["flag"] else flag_falls).append(done - 0.5e-9)

        pulses = record.get("comparisons", 5)
        for index in range(pulses):
            clock_rises.append(sample + 1e-9 + index * 1.2e-9)
            clock_falls.append(sample + 1.6e-9 + index * 1.2e-9)
        for index, weight in enumerate((16, 8, 4, 2)):
            decided = sample + 1.7e-9 + index * 1.2e-9
            above = (record["code"] >> (4 - index)) & 1
            if record.get("equal") == weight:
                continue
            rises = controls[f"p{weight}" if above else f"n{weight}"][0]
            rises.append(decided)
        for rises, falls in controls.values():
            falls.append(done - 0.2e-9)

    waves["v(done)"] = square(time, done_rises, done_falls, start_high=True)
    for bit in range(6):
        waves[f"v(dout{bit})"] = square(time, *bits[bit])
    waves["v(flag)"] = square(time, flag_rises, flag_falls)
    waves["v(stair)"] = stair
    waves["v(exact)"] = exact
    waves[CORE + "clkc)"] = square(time, clock_rises, clock_falls)
    for name, (rises, falls) in controls.items():
        waves[f"{CORE}{name[0]}h{name[1:]})"] = square(time, rises, falls)
    return waves


def write(path, waves):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.8e")
    return path
