import pathlib
import re

import pytest

import datasheet_plots
from datasheet_plots import (code_error_points, corner_label, corner_vdd, netlist_source, output_timing,
                             read_delays, wakeup_trace)
from waves import WaveformError, read_wrdata
import synthetic

LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "ostra.limits.toml"
CORNERS = {"tt": 1.8, "ss": 1.7, "ff": 1.9}


def delay_log(path, codes=range(64), decision=True):
    lines = ["progress: comparator threshold 1e-05 V"]
    lines += [f"code {code}, delay {200e-12 + code * 1e-12:g} s, VBN {0.9 - code * 0.0025:g} V" for code in codes]
    if decision:
        lines.append("decision_1lsb_ps = 240.5")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


SCHEMATIC_CELLS = """* cells
.subckt comparator INP INN CLK OUTP OUTN RDY VDD VSS
XMINP FN INP TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2
.ends
.subckt cdac TOP VSS
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=3 L=3
C1 TOP VSS 1f
.ends
"""

EXTRACTED_CELLS = SCHEMATIC_CELLS + """.subckt delay_line CLK VBN CLKD VDD VSS
X0 FA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 FA VSS 0.79f
.ends
.subckt flag_latch RDY CLKD READY LATE VDD VSS
X0 LA RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
c5 LA VSS 0.3f
.ends
"""


def cells(folder, text=EXTRACTED_CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text)
    return folder


def code_error_records(path, offset):
    lines = ["* code error records", f"conversion {offset + 0.01} 32 0", f"conversion {offset - 0.01} 31 1",
             f"conversion {offset + 1.2} 34 0", f"transition 32 {offset}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp():
    return [{"input": -0.25, "code": 31, "flag": 1}, {"input": 0.75, "code": 32, "flag": 0},
            {"input": 1.75, "code": 35, "flag": 0}]


def wakeup_waves():
    """Two conversions, PD over the third, three swallowed edges after release, then two codes."""
    records = [{"input": 0.5, "code": 32, "flag": 0}, {"input": 1.5, "code": 33, "flag": 1},
               {"input": 2.5, "code": 34, "flag": 1}]
    records += [{"input": 3.5, "code": 0, "flag": 0, "done": False} for _ in range(9)]
    records += [{"input": 0.5, "code": 32, "flag": 0}, {"input": 1.5, "code": 33, "flag": 1}]
    waves = synthetic.converter(records)
    sample = [synthetic.FIRST_EDGE + synthetic.PERIOD * k for k in range(len(records))]
    release = sample[9] - 1e-9
    waves["v(pd)"] = synthetic.square(waves["time"], [sample[2] + 3e-9], [release])
    return waves, release, sample[12] + 8e-9 - release


def test_delays_of_every_code(tmp_path):
    codes, delays, decision = read_delays(delay_log(tmp_path / "run.log"))
    assert list(codes) == list(range(64))
    assert delays[0] == pytest.approx(200e-12)
    assert delays[63] == pytest.approx(263e-12)
    assert decision == pytest.approx(240.5e-12)


@pytest.mark.parametrize("codes, decision", [(range(63), True), ([], True), (range(64), False)])
def test_incomplete_delay_log_fails(tmp_path, codes, decision):
    with pytest.raises(WaveformError):
        read_delays(delay_log(tmp_path / "run.log", codes, decision))


def test_corner_folder_names():
    assert corner_label("ff_temp_-20") == "ff at -20 C"
    assert corner_label("tt_sample_3") == "tt sample 3"
    assert corner_label("ss") == "ss"
    assert corner_vdd("ff_temp_85", CORNERS) == 1.9
    with pytest.raises(WaveformError):
        corner_vdd("xx", CORNERS)
    with pytest.raises(WaveformError):
        corner_label("ff_temp")


def test_netlist_source(tmp_path):
    extracted = [cells(tmp_path / corner) for corner in ("tt", "ss")]
    assert netlist_source(extracted) == "flag latch and delay line extracted, other cells from schematics"
    schematic = cells(tmp_path / "ff", SCHEMATIC_CELLS)
    assert netlist_source([schematic]) == "every cell from its schematic"
    with pytest.raises(WaveformError):
        netlist_source(extracted + [schematic])
    with pytest.raises(WaveformError):
        netlist_source([tmp_path / "absent"])


def test_code_errors_after_offset_removal(tmp_path):
    records = code_error_records(tmp_path / "code_error.txt", 0.5)
    inputs, errors = code_error_points(records, synthetic.converter(ramp()), synthetic.VDD)
    assert list(inputs) == pytest.approx([0.01, -0.01, 1.2, -0.75, 0.25, 1.25])
    assert list(errors) == [0, 0, 1, 0, 0, 2]


def test_code_errors_without_offset_fail(tmp_path):
    records = tmp_path / "code_error.txt"
    records.write_text("conversion 0.1 32 0\ntransition 16 -16.0\n")
    with pytest.raises(WaveformError):
        code_error_points(records, synthetic.converter(ramp()), synthetic.VDD)


def test_output_timing():
    done_fall, done_fall_last, settled = output_timing(synthetic.converter(ramp()), synthetic.VDD)
    assert done_fall == pytest.approx(0.3e-9, abs=0.02e-9)
    assert done_fall_last == pytest.approx(0.3e-9, abs=0.02e-9)
    assert settled == pytest.approx(0.5e-9, abs=0.02e-9)


def test_wakeup_from_the_release():
    waves, release, expected = wakeup_waves()
    _, asserts, releases, times = wakeup_trace(waves, synthetic.VDD)
    assert len(asserts) == 1
    assert releases[0] == pytest.approx(release, abs=0.02e-9)
    assert times[0] == pytest.approx(expected, abs=0.02e-9)
    assert expected == pytest.approx(84e-9)


def run_folder(tmp_path):
    run = tmp_path / "ostra"
    for corner in ("ff_temp_-20", "ff_temp_85"):
        delay_log(cells(run / "spec" / "delay_step" / corner) / "run.log")
    for corner in ("tt", "ff"):
        folder = cells(run / "spec" / "code_error" / corner)
        code_error_records(folder / "code_error.txt", 0.0)
        synthetic.write(folder / "code_error.dat", synthetic.converter(ramp()))
    folder = cells(run / "spec" / "wakeup" / "tt")
    synthetic.write(folder / "wakeup.dat", wakeup_waves()[0])
    output = tmp_path / "doc"
    output.mkdir()
    return run, output


def arguments(run, output):
    return [str(run), "--run", "abc1234", "--output", str(output), "--limits", str(LIMITS)]


def test_plots_of_a_run(tmp_path, capsys):
    run, output = run_folder(tmp_path)
    assert datasheet_plots.main(arguments(run, output)) == 0
    for name in ("delay_step", "code_error", "wakeup"):
        image = output / f"{name}.png"
        assert 0 < image.stat().st_size < 100_000
    printed = capsys.readouterr().out
    wakeup = re.search(r"first good code after (\S+) ns", printed)
    assert float(wakeup[1]) == pytest.approx(84.0, abs=0.02)
    assert "largest error 2 LSB" in printed
    assert "wakeup: flag latch and delay line extracted" in printed


@pytest.mark.parametrize("missing", ["spec/code_error/ff/code_error.dat", "spec/wakeup/tt/wakeup.dat",
                                     "spec/delay_step/ff_temp_85/run.log", "spec/code_error/tt/cells.spice"])
def test_missing_file_fails(tmp_path, capsys, missing):
    run, output = run_folder(tmp_path)
    (run / missing).unlink()
    assert datasheet_plots.main(arguments(run, output)) == 1
    assert f"error: {run / missing} is missing" in capsys.readouterr().out
    assert not list(output.iterdir())


def test_missing_bench_fails(tmp_path, capsys):
    run, output = run_folder(tmp_path)
    for path in (run / "spec" / "wakeup" / "tt").iterdir():
        path.unlink()
    (run / "spec" / "wakeup" / "tt").rmdir()
    assert datasheet_plots.main(arguments(run, output)) == 1
    assert "holds no corner folder" in capsys.readouterr().out


def test_synthetic_wakeup_file_reads_back(tmp_path):
    path = synthetic.write(tmp_path / "wakeup.dat", wakeup_waves()[0])
    _, _, _, times = wakeup_trace(read_wrdata(path), synthetic.VDD)
    assert times[0] == pytest.approx(84e-9, abs=0.02e-9)
