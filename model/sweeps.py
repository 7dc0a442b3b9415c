# Model sweeps
"""Transfer curve, spectrum and calibration of the model at each parameter set.

Each argument is NAME=FILE, a run name and its parameter file. The script
writes its runs and a summary under the output folder, and two plots into
doc/.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402

LSB_V = bench.LSB_V

# Ramp of 32 steps a code from -33 to +33 LSB, with the code held
RAMP_STEPS_PER_LSB = 32
RAMP_LSB = 33

# Calibration from each end, with the tone, read in the controller's windows
CALIBRATION_CONVERSIONS = 4096
WINDOW = 64


def transfer(binary, directory, parameters, code):
    """INL and DNL from a slow ramp with dither off and the code held."""
    inputs = np.arange(-RAMP_LSB * RAMP_STEPS_PER_LSB, RAMP_LSB * RAMP_STEPS_PER_LSB + 1) / RAMP_STEPS_PER_LSB
    input_file = directory / "ramp_input.txt"
    input_file.write_text("".join(f"{value * LSB_V:.9f}\n" for value in inputs))
    rows = bench.run_model(binary, directory, "ramp", parameters, len(inputs), [
        f"+input={input_file}", f"+load_code={code}", "+cal_en=0", "+dither_en=0"])
    codes = rows[:, 2].astype(int)

    # Each code's width from the inputs that gave it
    counts = np.bincount(codes, minlength=64)[1:63]
    if np.any(counts == 0):
        missing = [int(index) + 1 for index in np.flatnonzero(counts == 0)]
        print(f"sweeps: missing codes {missing}", flush=True)
    dnl = counts / RAMP_STEPS_PER_LSB - 1
    inl = np.cumsum(dnl)
    inl = inl - np.mean(inl)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def calibration(binary, directory, parameters, start_code):
    """Flag rate and window in each controller window while the loop converges."""
    cycles = bench.RECORD_CYCLES * CALIBRATION_CONVERSIONS // bench.RECORD
    rows = bench.run_model(binary, directory, f"calibration_from_{start_code}", parameters,
                           CALIBRATION_CONVERSIONS, [
                               f"+tone_dbfs={bench.TONE_DBFS}", f"+tone_cycles={cycles}",
                               f"+start_code={start_code}", "+cal_en=1", "+dither_en=1"])
    windows = rows.reshape(-1, WINDOW, 8)
    return {
        "conversions": (np.arange(len(windows)) + 1) * WINDOW,
        "flag_rate": 100 * windows[:, :, 3].mean(axis=1),
        "window": windows[:, :, 7].mean(axis=1),
        "code": windows[:, -1, 5],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="NAME=FILE")
    parser.add_argument("--output", default="build/model_sweeps")
    parser.add_argument("--plot-run", help="run whose spectrum is plotted, the first by default")
    parser.add_argument("--label", default="", help="the commit or run named in the plot titles")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    output = Path(arguments.output).resolve()
    output.mkdir(parents=True, exist_ok=True)
    binary = bench.compile_bench(output)
    summary = ["Model sweeps, from the parameter files of each run", ""]
    summary.append(f"{'Run':<16} {'Code':>5} {'Window':>7} {'Flag %':>7} {'SNDR':>6} "
                   f"{'DNL':>5} {'INL':>5} {'From 0':>7} {'From 63':>8}")
    calibrations = {}
    spectra = {}

    for run in arguments.runs:
        name, parameters = run.split("=", 1)
        directory = output / name
        directory.mkdir(exist_ok=True)
        parameters = str(Path(parameters).resolve())
        print(f"sweeps: {name}", flush=True)

        # Converge with the tone from both ends and keep the last record
        flag_rate, sndr, window, code = bench.converge(binary, directory, parameters, 63)
        record = np.loadtxt(directory / "tone_from_63.txt")[-bench.RECORD:]
        spectra[name] = record[:, 2]

        dnl, inl = transfer(binary, directory, parameters, code)
        calibrations[name] = {start: calibration(binary, directory, parameters, start) for start in (0, 63)}
        settled = {}
        for start, trace in calibrations[name].items():
            near = np.flatnonzero(np.abs(trace["code"] - code) <= 1)
            settled[start] = int(trace["conversions"][near[0]]) if len(near) else -1
        summary.append(f"{name:<16} {code:>5} {window:>7.3f} {flag_rate:>7.1f} {sndr:>6.2f} "
                       f"{dnl:>5.2f} {inl:>5.2f} {settled[0]:>7} {settled[63]:>8}")

    summary += ["", "Code is the median delay code of the last 1,024 conversions of a -1 dBFS tone",
                "from code 63, Window the mean window in LSB and Flag % the rate of flagged last",
                "decisions there, and SNDR in dB comes from those conversions. DNL and INL are the",
                "largest in LSB over codes 1 to 62 of a ramp with dither off at that code. From 0",
                "and From 63 give the conversions after which the code first came within one step",
                "of the settled code, from each end (-1 if never)."]
    (output / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary), flush=True)

    # Spectrum of one run
    plot_run = arguments.plot_run or next(iter(spectra))
    codes = spectra[plot_run]
    spectrum = np.abs(np.fft.rfft((codes - np.mean(codes)) / 32)) ** 2
    spectrum_db = 10 * np.log10(spectrum / spectrum.max() + 1e-20)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=80)
    axes.plot(np.arange(len(spectrum_db)) / len(codes) * 40, spectrum_db, linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dB below the tone")
    axes.set_ylim(-90, 5)
    axes.set_title(f"make model-sweeps {arguments.label}, model, {plot_run}\n"
                   "-1 dBFS tone, 1,024 conversions, dither on", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig("doc/model_spectrum.png")

    # Calibration from both ends
    figure, (rate_axes, window_axes) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=80, sharex=True)
    for name, traces in calibrations.items():
        for start, trace in traces.items():
            style = "-" if start == 0 else "--"
            label = f"{name} from {start}"
            rate_axes.plot(trace["conversions"], trace["flag_rate"], style, linewidth=0.8, label=label)
            window_axes.plot(trace["conversions"], trace["window"], style, linewidth=0.8, label=label)
    rate_axes.set_ylabel("Flag rate (%)")
    window_axes.set_ylabel("Window (LSB)")
    window_axes.set_xlabel("Conversions")
    window_axes.set_yscale("log")
    rate_axes.set_title(f"make model-sweeps {arguments.label}, model, every corner at -20 and 85 C\n"
                        "calibration from codes 0 and 63 on a -1 dBFS tone, rate over each 64 conversions",
                        fontsize=7)
    rate_axes.legend(fontsize=6, ncol=2)
    for axes in (rate_axes, window_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig("doc/model_calibration.png")
    print("sweeps: wrote doc/model_spectrum.png and doc/model_calibration.png", flush=True)


if __name__ == "__main__":
    main()
