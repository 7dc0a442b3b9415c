import pytest

import code_error_report
from code_error_report import code_errors, decision_errors, largest, read_records
from waves import WaveformError
import synthetic


def records_text(offset=0.0, extra=""):
    lines = ["* code error records"]
    for upper in (32, 16, 34):
        lines.append(f"transition {upper} {upper - 32 + offset}")
    lines.append(f"conversion {offset + 0.01} 32 0")
    lines.append(f"conversion {offset - 0.01} 31 1")
    lines.append(f"edge 1 {offset + 1.25} 0 1")
    lines.append(f"edge 1 {offset + 0.75} 1 1")
    lines.append(f"window_edge 1 {offset + 1.0}")
    lines.append(f"edge 2 {offset - 14.75} 0 1")
    lines.append(f"window_edge 2 {offset - 15.0}")
    return "\n".join(lines) + "\n" + extra


def test_offset_is_removed_before_judging():
    points = [(0.3, 32), (0.2, 31), (1.35, 33)]
    assert code_errors(points, 0.25) == [0, 0, 0]
    assert code_errors(points, 0.0) == [0, -1, 0]
    assert code_errors(points, -0.25) == [0, -1, 0]
    assert code_errors(points, 0.75) == [1, 0, 1]


def test_largest_error_in_either_order():
    assert largest([0, -2, 1]) == 2
    assert largest([1, -2, 0][::-1]) == 2
    assert largest([2, -1]) == 2
    assert largest([-1, 2]) == 2
    with pytest.raises(WaveformError):
        largest([])


def test_records_parse(tmp_path):
    path = tmp_path / "code_error.txt"
    path.write_text(records_text(0.125))
    conversions, transitions, trials, edges = read_records(path)
    assert transitions[32] == pytest.approx(0.125)
    assert conversions[1] == (pytest.approx(0.115), 31, 1)
    assert trials[1] == (1, pytest.approx(0.875), 1, 1)
    assert edges[2] == pytest.approx(-14.875)


def test_double_and_missing_decisions_count():
    trials = [(1, 1.0, 0, 1), (1, 0.9, 1, 2), (2, -15.0, 0, 0), (2, -15.1, 1, 1)]
    assert decision_errors(trials) == 2
    assert decision_errors(trials[:1]) == 0


def test_missing_window_edge_fails(tmp_path):
    path = tmp_path / "code_error.txt"
    text = "\n".join(line for line in records_text(0.0).splitlines() if not line.startswith("window_edge 2"))
    path.write_text(text + "\n")
    with pytest.raises(WaveformError):
        read_records(path)


@pytest.mark.parametrize("extra", ["conversion 1.0 thirty 0\n", "transfer 1 2\n", "conversion 1.0 32\n"])
def test_garbled_records_fail(tmp_path, extra):
    path = tmp_path / "code_error.txt"
    path.write_text(records_text(0.0, extra))
    with pytest.raises(WaveformError):
        read_records(path)


def test_missing_transition_fails(tmp_path):
    path = tmp_path / "code_error.txt"
    path.write_text("transition 32 0.0\nconversion 0.1 32 0\n")
    with pytest.raises(WaveformError):
        read_records(path)


def test_report_with_ramp(tmp_path, capsys):
    records = tmp_path / "code_error.txt"
    records.write_text(records_text(0.5))
    ramp = [{"input": -0.25, "code": 31, "flag": 1}, {"input": 0.75, "code": 32, "flag": 0},
            {"input": 1.75, "code": 35, "flag": 0}]
    data = synthetic.write(tmp_path / "code_error.dat", synthetic.converter(ramp))
    assert code_error_report.main(["--vdd", "1.8", str(records), str(data)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["offset_lsb"]) == pytest.approx(0.5)
    assert figures["max_error_lsb"] == "2"
    assert float(figures["transition34_error_lsb"]) == pytest.approx(0.0)
    assert float(figures["window_edge1_lsb"]) == pytest.approx(1.0)
    assert float(figures["window_edge2_lsb"]) == pytest.approx(1.0)
    assert figures["edge_decision_errors"] == "0"
