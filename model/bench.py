# Model bench
"""Extract the model's parameters at one corner, then run the model with the
calibration controller and print its figures.

Run by `signoff sim signoff/ostra.toml model`, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and the corner's variables.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import extract  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/ostra_adc_model.sv", "rtl/ostra_cal.sv", "tb/model_bench.sv"]
LSB_V = 1.0 / 32

# A tone of 83 cycles in the last 1,024 conversions, coherent over the whole
# run too, after 5,120 conversions in which the loop converges from either
# end of the code
RECORD = 1024
RECORD_CYCLES = 83
CONVERSIONS = 6 * RECORD
TONE_DBFS = -1.0

# DC holds over one 4 LSB period of the flag band, about the coarse threshold
# at +8 LSB, each held for two of the controller's windows
IDLE_LEVELS_LSB = [6.0 + 0.25 * step for step in range(16)]
IDLE_HOLD = 128


class ModelError(Exception):
    pass


def compile_bench(directory):
    binary = directory / "model_bench.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run_model(binary, directory, name, parameters, conversions, arguments):
    output = directory / f"{name}.txt"
    command = ["vvp", "-n", str(binary), f"+parameters={parameters}",
               f"+conversions={conversions}", f"+output={output}"] + arguments
    result = subprocess.run(command, capture_output=True, text=True, cwd=directory)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "conversions done" not in result.stdout:
        raise ModelError(f"model run {name} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = np.loadtxt(output, ndmin=2)
    if rows.shape != (conversions, 8):
        raise ModelError(f"model run {name} wrote {rows.shape[0]} of {conversions} conversions")
    return rows


def sndr_db(codes, cycles):
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[cycles]
    noise = np.sum(spectrum[1:]) - signal
    if noise <= 0:
        raise ModelError("the spectrum holds no noise")
    return 10 * np.log10(signal / noise)


def converge(binary, directory, parameters, start_code):
    """Convert the tone from a start code and read the last record."""
    name = f"tone_from_{start_code}"
    print(f"model: -1 dBFS tone from code {start_code}, {CONVERSIONS} conversions", flush=True)
    rows = run_model(binary, directory, name, parameters, CONVERSIONS, [
        f"+tone_dbfs={TONE_DBFS}", f"+tone_cycles={RECORD_CYCLES * CONVERSIONS // RECORD}",
        f"+start_code={start_code}", "+cal_en=1", "+dither_en=1"])
    record = rows[-RECORD:]
    codes = record[:, 5]

    # Take the flag rate over the conversions whose input lies in the codes
    # that the controller counts, those whose bits 5 to 2 are neither all 0
    # nor all 1. The tone's peaks of 28.5 LSB sit on the 28 LSB threshold of
    # comparison 4, so the outer codes nearly always carry an early flag and
    # almost never a last one. The input, not the output code, selects the
    # conversions, so that a converter whose codes all fall in the outer
    # codes still gives a rate.
    ideal = np.clip(np.floor(record[:, 1] / LSB_V) + 32, 0, 63).astype(int) >> 2
    counted = (ideal != 0) & (ideal != 15)
    if not counted.any():
        raise ModelError(f"model run {name} holds no input inside the counted codes")
    flag_rate = 100 * np.mean(record[counted, 3])
    flag_rate_all = 100 * np.mean(record[:, 3])
    window = np.mean(record[:, 7])
    sndr = sndr_db(record[:, 2], RECORD_CYCLES)
    print(f"model: from code {start_code} the code settled at {int(codes.min())} to "
          f"{int(codes.max())}, window {window:.3f} LSB", flush=True)
    print(f"flag_rate_all_pct = {flag_rate_all:.2f}", flush=True)
    return flag_rate, sndr, window, int(round(np.median(codes)))


def idle(binary, directory, parameters, code, dither_en):
    """Hold DC over one flag-band period, then apply the tone at once."""
    name = f"idle_dither_{dither_en}"
    tone = np.power(10, TONE_DBFS / 20) * np.sin(2 * np.pi * RECORD_CYCLES * np.arange(RECORD) / RECORD)
    inputs = [level * LSB_V for level in IDLE_LEVELS_LSB for _ in range(IDLE_HOLD)] + list(tone)
    input_file = directory / f"{name}_input.txt"
    input_file.write_text("".join(f"{value:.9f}\n" for value in inputs))
    print(f"model: DC at {len(IDLE_LEVELS_LSB)} levels from code {code}, dither "
          f"{'on' if dither_en else 'off'}, then the tone", flush=True)
    rows = run_model(binary, directory, name, parameters, len(inputs), [
        f"+input={input_file}", f"+start_code={code}", "+cal_en=1", f"+dither_en={dither_en}"])

    # The code is loaded for the first four conversions, so the holds count
    # from the fifth. The tone's conversions are left out, because there the
    # loop moves the code as it does after any convergence.
    codes = rows[4:len(IDLE_LEVELS_LSB) * IDLE_HOLD + 1, 5]
    steps = int(np.max(np.abs(codes - code)))
    sndr = sndr_db(rows[-RECORD:, 2], RECORD_CYCLES)
    print(f"model: dither {'on' if dither_en else 'off'}, the code moved at most {steps} "
          f"from {code}, SNDR {sndr:.2f} dB after the holds", flush=True)
    return steps, sndr


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    parameters = directory / "parameters.txt"

    # Block simulations and parameters
    extract.write_parameters(parameters, directory)

    try:
        binary = compile_bench(directory)

        # Tone from both ends of the code
        windows = []
        converged = 63
        for start_code in (0, 63):
            flag_rate, sndr, window, converged = converge(binary, directory, parameters, start_code)
            windows.append(window)
            print(f"flag_rate_pct = {flag_rate:.2f}", flush=True)
            print(f"sndr_db = {sndr:.2f}", flush=True)
        print(f"window_lsb = {np.mean(windows):.4f}", flush=True)

        # DC holds, then the tone at once
        steps = []
        for dither_en in (1, 0):
            moved, sndr = idle(binary, directory, parameters, converged, dither_en)
            steps.append(moved)
            print(f"sndr_after_idle_db = {sndr:.2f}", flush=True)
        print(f"idle_code_steps = {max(steps)}", flush=True)
    except ModelError as error:
        print(f"model: error: {error}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
