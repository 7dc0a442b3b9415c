"""Model agreement on a sine"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from conversions import BITS, level, periods
from waves import WaveformError, read_wrdata, value_at, vector

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DECK = ROOT / "bench" / "agreement.sp"
MODEL_SOURCES = ["tb/model_bench.sv", "model/ostra_adc_model.sv", "rtl/ostra_cal.sv"]
CONVERSIONS = 64


class AgreementError(RuntimeError):
    pass


def compose_deck(directory, header, netlist):
    """Write the transistor deck with the corner, the cells and absolute includes."""
    adc = (ROOT / "spice" / "ostra_adc.spice").read_text().replace("$ROOT", str(ROOT))
    (directory / "ostra_adc.spice").write_text(adc)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match.group(1) == "spice/ostra_adc.spice":
            line = f".include {directory / 'ostra_adc.spice'}"
        elif match:
            line = f".include {ROOT / match.group(1)}"
        body.append(line)

    head = [lines[0], f".include {header}", f".include {netlist}", f".include {kit_cells(directory, pdk_root)}"]
    deck = directory / "agreement_run.sp"
    deck.write_text("\n".join(head + body) + "\n")

    # Start ngspice as signoff starts it for a deck. Without ngbehavior=hsa
    # and ng_nomodcheck the kit's netlist took 17 s to expand instead of 2.5
    # s. xtrtol keeps trtol at the configuration's value with the
    # controller's XSPICE devices.
    (directory / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        "set ngbehavior=hsa\nset xtrtol=2\n")
    return deck


def kit_cells(directory, pdk_root):
    """Write the subcircuits of the kit's cells that the macro and the fixture use."""
    used = set()
    for name in ("spice/ostra_adc.spice", "bench/lib/converter.inc"):
        used |= set(re.findall(r"sky130_fd_sc_hd__\w+", (ROOT / name).read_text()))
    library = (Path(pdk_root) / KIT_CELLS).read_text()
    found = {match.group(1): match.group(0) for match in
             re.finditer(r"^\.subckt (\S+).*?^\.ends\b.*?$", library, re.MULTILINE | re.DOTALL)
             if match.group(1) in used}
    missing = sorted(used - set(found))
    if missing:
        raise AgreementError(f"the kit has no subcircuit {', '.join(missing)}")
    path = directory / "kit_cells.spice"
    path.write_text("\n".join(found[name] for name in sorted(found)) + "\n")
    return path


def run_transistors(deck, directory):
    """Run the deck and return the delay code that its search found."""
    log = directory / "agreement_run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise AgreementError(f"ngspice ended with status {result.returncode}, see {log}")
    if "agreement_sine_done = 1" not in text:
        raise AgreementError(f"the searches or the sine did not complete, see {log}")
    codes = re.findall(r"^window_code = (\d+)", text, re.MULTILINE)
    if len(codes) != 1:
        raise AgreementError(f"{log} gives no single delay code")
    return int(codes[0])


def transistor_conversions(waves, vdd):
    """Input in LSB, code, FLAG, FLAG_EARLY and dither bit of each conversion."""
    time = vector(waves, "time")
    results = []
    for sample, done, _ in periods(waves, vdd):
        if done is None:
            raise WaveformError(f"the conversion sampled at {sample * 1e9:.2f} ns gave no DONE")
        read = done + 0.2e-9
        results.append({
            "input_lsb": value_at(time, vector(waves, "v(stair)"), sample),
            "code": sum(level(waves, f"v(dout{bit})", read, vdd) << bit for bit in range(BITS)),
            "flag": level(waves, "v(flag)", read, vdd),
            "flag_early": level(waves, "v(flag_early)", read, vdd),
            "dither": level(waves, "v(xadc.dither_core)", sample, vdd),
        })
    return results


def run_model(directory, parameters, inputs, delay_code, vref):
    """Convert the same inputs on the model with the same delay code and dither."""
    input_file = directory / "agreement_inputs.txt"
    input_file.write_text("".join(f"{value * vref / 32:.9f}\n" for value in inputs))
    output_file = directory / "agreement_model.txt"
    program = directory / "model_bench.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / name) for name in MODEL_SOURCES]
    if subprocess.run(compile_command).returncode != 0:
        raise AgreementError("the model bench did not compile")
    run_command = ["vvp", "-n", str(program), f"+parameters={parameters}",
                   f"+conversions={len(inputs)}", f"+input={input_file}",
                   f"+load_code={delay_code}", "+cal_en=0", "+dither_en=1",
                   f"+output={output_file}"]
    if subprocess.run(run_command, cwd=directory).returncode != 0:
        raise AgreementError("the model bench failed")
    return read_model_output(output_file, len(inputs))


def read_model_output(path, count):
    """Code, FLAG, FLAG_EARLY and dither bit of each model conversion."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise AgreementError(f"cannot read {path}: {error}") from error
    results = []
    for number, fields in enumerate(lines, start=1):
        try:
            index, _, code, flag, flag_early, _, dither = (float(field) for field in fields[:7])
        except ValueError as error:
            raise AgreementError(f"{path} line {number} is not a conversion") from error
        if int(index) != number - 1 or not 0 <= code <= 63:
            raise AgreementError(f"{path} line {number} is out of order or out of range")
        results.append({"code": int(code), "flag": int(flag), "flag_early": int(flag_early),
                        "dither": int(dither)})
    if len(results) != count:
        raise AgreementError(f"{path} holds {len(results)} conversions, not {count}")
    return results


def compare(transistors, model):
    """Largest code difference, after checking that both saw the same dither."""
    if len(transistors) != len(model):
        raise AgreementError(f"{len(transistors)} transistor conversions against {len(model)} of the model")
    largest = 0
    for index, (measured, modelled) in enumerate(zip(transistors, model)):
        if measured["dither"] != modelled["dither"]:
            raise AgreementError(f"conversion {index} had dither {measured['dither']} on transistors"
                                 f" and {modelled['dither']} on the model")
        difference = abs(measured["code"] - modelled["code"])
        largest = max(largest, difference)
        print(f"conversion {index:2d}: input {measured['input_lsb']:+8.4f} LSB, dither {measured['dither']},"
              f" transistors {measured['code']:2d} flag {measured['flag']},"
              f" model {modelled['code']:2d} flag {modelled['flag']}")
    return largest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistor-run", metavar="DAT",
                        help="compare the model with the waveforms of an earlier transistor run")
    parser.add_argument("--delay-code", type=int, help="delay code of that earlier run")
    arguments = parser.parse_args()

    try:
        directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "1.0"))
    except (KeyError, ValueError) as error:
        print(f"error: the run's variables are missing or wrong: {error}")
        return 1

    try:
        if arguments.transistor_run:
            data, delay_code = Path(arguments.transistor_run), arguments.delay_code
            if delay_code is None:
                raise AgreementError("--transistor-run needs --delay-code")
        else:
            print("searching the offset and delay code and converting the sine on transistors", flush=True)
            deck = compose_deck(directory, header, netlist)
            delay_code = run_transistors(deck, directory)
            data = directory / "agreement.dat"
        print(f"delay code {delay_code}", flush=True)

        print("extracting the model's parameters from block simulations", flush=True)
        parameters = directory / "parameters.txt"
        extract = [sys.executable, str(ROOT / "model" / "extract.py"), "--parameters", str(parameters),
                   "--directory", str(directory)]
        if subprocess.run(extract).returncode != 0:
            raise AgreementError("the parameter extraction failed")

        transistors = transistor_conversions(read_wrdata(data), vdd)
        if len(transistors) != CONVERSIONS:
            raise AgreementError(f"{len(transistors)} conversions on transistors, not {CONVERSIONS}")
        print("converting the same inputs on the model", flush=True)
        model = run_model(directory, parameters, [item["input_lsb"] for item in transistors], delay_code, vref)
        largest = compare(transistors, model)
    except (AgreementError, WaveformError, OSError) as error:
        print(f"error: {error}")
        return 1

    print(f"max_code_difference_lsb = {largest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
