"""Datasheet plots"""

import argparse
import io
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from code_error_report import TRANSITIONS, code_errors, parse_records
from conversions import decode, edges, ideal_code
from wakeup_report import wakeup_time
from waves import WaveformError, read_wrdata, report, vector

CODES = 64
LARGEST_IMAGE = 100_000
DPI = 100
CORNER_ORDER = ("tt", "ss", "ff")
DELAY_LINE = re.compile(r"^code (\d+), delay (\S+) s, VBN (\S+) V$")
DECISION_LINE = re.compile(r"^decision_1lsb_ps = (\S+)$")
DRAWN_CELLS = ("comparator", "flag_latch", "delay_line")


def corner_folders(run, bench):
    """Corner folders of one bench in a signoff run folder, typical first."""
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        raise WaveformError(f"{folder} is missing: the run holds no {bench} bench")
    folders = [path for path in folder.iterdir() if path.is_dir()]
    if not folders:
        raise WaveformError(f"{folder} holds no corner folder")

    def order(path):
        corner = path.name.split("_")[0]
        rank = CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)
        return rank, path.name

    return sorted(folders, key=order)


def corner_settings(name):
    """Corner and settings of a folder name such as ff_temp_-20 or tt_sample_3."""
    fields = name.split("_")
    settings = dict(zip(fields[1::2], fields[2::2]))
    if len(fields) % 2 == 0:
        raise WaveformError(f"corner folder {name} is not CORNER or CORNER_NAME_VALUE")
    return fields[0], settings


def corner_label(name):
    corner, settings = corner_settings(name)
    words = [corner]
    for key, value in settings.items():
        words.append(f"at {value} C" if key == "temp" else f"{key} {value}")
    return " ".join(words)


def corner_vdd(name, corners):
    corner, settings = corner_settings(name)
    if "vdd" in settings:
        return float(settings["vdd"])
    if corner not in corners:
        raise WaveformError(f"corner {corner} is not in the limits file")
    return corners[corner]


def read_corners(path):
    """Supply voltage of each corner of the limits file."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WaveformError(f"cannot read the corners of {path}: {error}") from error
    return {corner["name"]: float(corner["vdd"]) for corner in limits.get("corner", [])}


def required(path):
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    return path


def extracted_cells(path):
    """Drawn cells whose subcircuit in a run's cells.spice carries extracted wiring capacitors."""
    extracted, cell = set(), None
    with open(required(path)) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) > 1:
                cell = fields[1]
            elif keyword == ".ends":
                cell = None
            elif cell in DRAWN_CELLS and keyword.startswith("c"):
                extracted.add(cell)
    return tuple(name for name in DRAWN_CELLS if name in extracted)


def netlist_source(folders):
    """Words that say which netlists the runs of a bench simulated."""
    sources = {extracted_cells(folder / "cells.spice") for folder in folders}
    if len(sources) > 1:
        raise WaveformError(f"the corners of {folders[0].parent} simulated different netlists")
    extracted = sources.pop()
    if not extracted:
        return "every cell from its schematic"
    names = [name.replace("_", " ") for name in extracted]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"{listed} extracted, other cells from schematics"


def read_delays(path):
    """Delay of every code and the decision time at 1 LSB, from a delay_step log."""
    delays, decision = {}, None
    with open(required(path)) as handle:
        for line in handle:
            found = DELAY_LINE.match(line.strip())
            if found:
                delays[int(found[1])] = float(found[2])
            found = DECISION_LINE.match(line.strip())
            if found:
                decision = float(found[1]) * 1e-12
    if not delays:
        raise WaveformError(f"{path} holds no 'code K, delay D s, VBN V V' lines")
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise WaveformError(f"{path} lacks the delays of codes {missing}")
    if decision is None:
        raise WaveformError(f"{path} holds no decision_1lsb_ps line")
    codes = np.arange(CODES)
    return codes, np.array([delays[code] for code in codes]), decision


def code_error_points(records, waves, vdd):
    """Inputs after offset removal, in LSB, and the code error of each conversion."""
    conversions, transitions, _, _ = parse_records(records)
    if 32 not in transitions:
        raise WaveformError(f"{records} holds no transition to code 32, which gives the offset")
    if not conversions:
        raise WaveformError(f"{records} holds no conversion record")
    ramps = decode(waves, vdd, controls=False)
    missing = [c for c in ramps if c.missing]
    if missing:
        raise WaveformError(f"{len(missing)} ramp conversions gave no DONE")

    offset = transitions[32]
    points = [(x, code) for x, code, _ in conversions] + [(c.input_lsb, c.code) for c in ramps]
    inputs = np.array([x - offset for x, _ in points])
    return inputs, np.array(code_errors(points, offset))


def output_timing(waves, vdd):
    """Least and greatest delay from CLK falling to DONE falling, and the least time
    from the last change of DOUT or FLAG to DONE rising."""
    clock_falls = edges(waves, "v(clk)", vdd, -1)
    done_falls = edges(waves, "v(done)", vdd, -1)
    done_rises = edges(waves, "v(done)", vdd, +1)
    falls = []
    for clock, following in zip(clock_falls, np.append(clock_falls[1:], np.inf)):
        inside = done_falls[(done_falls > clock) & (done_falls < following)]
        if len(inside):
            falls.append(inside[0] - clock)
    if not falls:
        raise WaveformError("DONE never falls after CLK falls")

    outputs = [f"v(dout{bit})" for bit in range(6)] + ["v(flag)"]
    changes = np.concatenate([edges(waves, name, vdd, direction)
                              for name in outputs for direction in (+1, -1)])
    settled = []
    for rise in done_rises:
        earlier = done_falls[done_falls < rise]
        if not len(earlier):
            continue
        before = changes[(changes < rise) & (changes > earlier.max())]
        if len(before):
            settled.append(rise - before.max())
    if not settled:
        raise WaveformError("no DOUT or FLAG change lies between DONE falling and DONE rising")
    return min(falls), max(falls), min(settled)


def wakeup_trace(waves, vdd):
    """Conversions, release times and wake-up times of a wakeup run."""
    conversions = decode(waves, vdd, controls=False)
    asserts = list(edges(waves, "v(pd)", vdd, +1))
    releases = list(edges(waves, "v(pd)", vdd, -1))
    if not releases or len(asserts) != len(releases):
        raise WaveformError("PD must be asserted and released in turn")
    end = float(vector(waves, "time")[-1])
    times = []
    for index, release in enumerate(releases):
        following = asserts[index + 1] if index + 1 < len(asserts) else end
        times.append(wakeup_time(conversions, release, following))
    return conversions, asserts, releases, times


def render(figure, name):
    """PNG bytes of a figure, refused when larger than a datasheet image may be."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    image = buffer.getvalue()
    if len(image) > LARGEST_IMAGE:
        raise WaveformError(f"{name} would have {len(image)} bytes, over {LARGEST_IMAGE}")
    return image


def plot_delays(run, label):
    folders = corner_folders(run, "delay_step")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    names = []
    for index, folder in enumerate(folders):
        print(f"reading {folder / 'run.log'}")
        codes, delays, decision = read_delays(folder / "run.log")
        name = corner_label(folder.name)
        names.append(name)
        colour = f"C{index}"
        axes.plot(codes, delays * 1e12, ".-", color=colour, markersize=3, label=f"delay, {name}")
        axes.axhline(decision * 1e12, color=colour, linestyle="--", linewidth=1,
                     label=f"decision at 1 LSB, {name}")
        print(f"delay_step {name}: {delays[0] * 1e12:.1f} to {delays[-1] * 1e12:.1f} ps,"
              f" decision at 1 LSB {decision * 1e12:.1f} ps")
    axes.set_xlabel("delay code")
    axes.set_ylabel("delay (ps)")
    axes.set_xlim(0, CODES - 1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    source = netlist_source(folders)
    print(f"delay_step: {source}")
    axes.set_title(f"delay_step, {', '.join(names)}, run {label}\n{source}", fontsize=9)
    figure.tight_layout()
    return render(figure, "delay_step.png")


def plot_code_error(run, label, corners):
    folders = corner_folders(run, "code_error")
    thresholds = [code - 32 for code in TRANSITIONS]
    figure, grid = plt.subplots(len(folders), len(thresholds), figsize=(7, 1.4 + 1.3 * len(folders)),
                                sharey=True, squeeze=False)
    names = []
    for row, folder in enumerate(folders):
        vdd = corner_vdd(folder.name, corners)
        records, data = required(folder / "code_error.txt"), required(folder / "code_error.dat")
        print(f"reading {records} and {data.name}")
        waves = read_wrdata(data)
        inputs, errors = code_error_points(records, waves, vdd)
        name = corner_label(folder.name)
        names.append(name)
        nearest = np.argmin(np.abs(inputs[:, None] - np.array(thresholds)[None, :]), axis=1)
        for column, threshold in enumerate(thresholds):
            axes = grid[row][column]
            chosen = nearest == column
            axes.plot(inputs[chosen], errors[chosen], "o", markersize=3, color=f"C{row}")
            axes.axhspan(-1, 1, color="0.9", zorder=0)
            axes.set_ylim(-2.5, 2.5)
            axes.set_yticks([-2, -1, 0, 1, 2])
            axes.grid(alpha=0.3)
            if row == 0:
                axes.set_title(f"transition to code {threshold + 32}", fontsize=8)
            if row == len(folders) - 1:
                axes.set_xlabel("input after offset (LSB)", fontsize=8)
            if column == 0:
                axes.set_ylabel(f"{name}\nerror (LSB)", fontsize=8)
            axes.tick_params(labelsize=7)
        print(f"code_error {name}: {len(errors)} conversions, largest error {np.abs(errors).max()} LSB")

        timing = output_timing(waves, vdd)
        print(f"code_error {name}: DONE falls {timing[0] * 1e9:.3f} to {timing[1] * 1e9:.3f} ns after CLK,"
              f" DOUT and FLAG settle {timing[2] * 1e9:.3f} ns or more before DONE rises")
    source = netlist_source(folders)
    print(f"code_error: {source}")
    figure.suptitle(f"code_error, {', '.join(names)}, run {label}\n{source}", fontsize=9)
    figure.tight_layout()
    return render(figure, "code_error.png")


def plot_wakeup(run, label, corners, corner):
    folders = [folder for folder in corner_folders(run, "wakeup") if folder.name == corner]
    if not folders:
        raise WaveformError(f"{pathlib.Path(run) / 'spec' / 'wakeup' / corner} is missing")
    folder = folders[0]
    vdd = corner_vdd(folder.name, corners)
    data = required(folder / "wakeup.dat")
    print(f"reading {data}")
    waves = read_wrdata(data)
    conversions, asserts, releases, times = wakeup_trace(waves, vdd)
    worst = int(np.argmax(times))
    release, wakeup = releases[worst], times[worst]
    print(f"wakeup {corner_label(corner)}: worst release at {release * 1e9:.2f} ns,"
          f" first good code after {wakeup * 1e9:.2f} ns")

    # window from the power-down before the worst release
    time = vector(waves, "time")
    start = max(time[0], asserts[worst] - 30e-9)
    stop = min(time[-1], release + wakeup + 40e-9)
    inside = (time >= start) & (time <= stop)
    figure, axes = plt.subplots(figsize=(7, 3.2))
    lanes = (("PD", "v(pd)"), ("CLK", "v(clk)"), ("DONE", "v(done)"))
    for lane, (name, vector_name) in enumerate(lanes):
        base = 1.5 * (len(lanes) - 1 - lane)
        axes.plot(time[inside] * 1e9, base + vector(waves, vector_name)[inside] / vdd, linewidth=1)
        axes.text(start * 1e9, base + 0.5, f"{name} ", ha="right", va="center", fontsize=8)
    for conversion in conversions:
        if conversion.missing or not start <= conversion.done_time <= stop:
            continue
        expected = ideal_code(conversion.input_lsb)
        colour = "black" if conversion.code == expected else "tab:red"
        axes.text(conversion.done_time * 1e9, 1.15, str(conversion.code), ha="center", fontsize=7,
                  color=colour)
    axes.axvline(release * 1e9, color="0.4", linestyle="--", linewidth=1)
    axes.axvline((release + wakeup) * 1e9, color="0.4", linestyle="--", linewidth=1)
    axes.annotate("", xy=((release + wakeup) * 1e9, 4.1), xytext=(release * 1e9, 4.1),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axes.text((release + wakeup / 2) * 1e9, 4.2, f"{wakeup * 1e9:.1f} ns to the first good code",
              ha="center", fontsize=8)
    axes.set_ylim(-0.3, 4.7)
    axes.set_yticks([])
    axes.set_xlim(start * 1e9, stop * 1e9)
    axes.text(start * 1e9, 1.2, "DOUT ", ha="right", va="center", fontsize=8)
    axes.set_xlabel("time (ns)")
    source = netlist_source([folder])
    print(f"wakeup: {source}")
    axes.set_title(f"wakeup, {corner_label(corner)}, run {label}\n{source}", fontsize=9)
    figure.tight_layout()
    return render(figure, "wakeup.png")


def make_plots(arguments):
    output = pathlib.Path(arguments.output)
    if not output.is_dir():
        raise WaveformError(f"output folder {output} is missing")
    corners = read_corners(arguments.limits)
    images = {
        "delay_step.png": plot_delays(arguments.folder, arguments.run),
        "code_error.png": plot_code_error(arguments.folder, arguments.run, corners),
        "wakeup.png": plot_wakeup(arguments.folder, arguments.run, corners, arguments.wakeup_corner),
    }

    # write only once every plot is made
    for name, image in images.items():
        (output / name).write_bytes(image)
        print(f"wrote {output / name} ({len(image)} bytes)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff run folder of configuration ostra, such as build/signoff/ostra")
    parser.add_argument("--run", required=True, help="label of the run in the titles, such as a commit")
    parser.add_argument("--output", default="doc", help="folder of the images")
    parser.add_argument("--limits", default="signoff/ostra.limits.toml", help="limits file with the corners")
    parser.add_argument("--wakeup-corner", default="tt", help="corner folder of the wake-up trace")
    arguments = parser.parse_args(argv)
    return report(make_plots, arguments)


if __name__ == "__main__":
    sys.exit(main())
