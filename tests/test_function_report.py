import pytest

import function_report
from conversions import decode, ideal_code, ideal_flag, judge
import synthetic


def staircase(**change):
    records = [
        {"input": -31.125, "code": 0, "flag": 0},
        {"input": -30.875, "code": 1, "flag": 1},
        {"input": 0.5, "code": 32, "flag": 0, "exact": True},
        {"input": 1.5, "code": 33, "flag": 1, "exact": True},
        {"input": 29.875, "code": 61, "flag": 1},
        {"input": 30.125, "code": 63, "flag": 0},
    ]
    for index, values in change.items():
        records[int(index[1:])].update(values)
    return records


def run(tmp_path, records, capsys):
    path = synthetic.write(tmp_path / "function.dat", synthetic.converter(records))
    status = function_report.main(["--vdd", "1.8", str(path)])
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    return status, figures


def test_ideal_code_and_flag():
    assert ideal_code(0.5) == 32
    assert ideal_code(-0.5) == 31
    assert ideal_code(-40) == 0
    assert ideal_code(40) == 63
    assert [ideal_flag(code) for code in (32, 33, 34, 35)] == [0, 1, 1, 0]


def test_good_staircase(tmp_path, capsys):
    status, figures = run(tmp_path, staircase(), capsys)
    assert status == 0
    assert figures["bad_conversions"] == "0"
    assert figures["conversions"] == "6"
    assert float(figures["first_transition_lsb"]) == pytest.approx(-31.0)
    assert float(figures["last_transition_lsb"]) == pytest.approx(30.0)


def test_two_lsb_error_is_bad(tmp_path, capsys):
    _, figures = run(tmp_path, staircase(k4={"code": 63}), capsys)
    assert figures["bad_conversions"] == "1"


def test_one_lsb_error_passes_unless_exact(tmp_path, capsys):
    _, figures = run(tmp_path, staircase(k4={"code": 60}), capsys)
    assert figures["bad_conversions"] == "0"
    _, figures = run(tmp_path, staircase(k3={"code": 32}), capsys)
    assert figures["bad_conversions"] == "1"


def test_wrong_flag_on_exact_input(tmp_path, capsys):
    _, figures = run(tmp_path, staircase(k2={"flag": 1}), capsys)
    assert figures["bad_conversions"] == "1"


def test_missing_done_counts(tmp_path, capsys):
    _, figures = run(tmp_path, staircase(k1={"done": False}), capsys)
    assert figures["missing_conversions"] == "1"
    assert figures["bad_conversions"] == "1"


def test_equal_controls_count(tmp_path, capsys):
    _, figures = run(tmp_path, staircase(k2={"equal": 8}), capsys)
    assert figures["equal_controls"] == "1"
    assert figures["bad_conversions"] == "1"


def test_short_sequence_is_bad(tmp_path):
    records = staircase(k2={"comparisons": 4})
    waves = synthetic.converter(records)
    conversions = decode(waves, 1.8)
    assert judge(conversions[2])
    assert not judge(conversions[3])


def test_unbracketed_transition_is_left_out(tmp_path, capsys):
    status, figures = run(tmp_path, staircase(k1={"code": 0}), capsys)
    assert status == 0
    assert figures["bad_conversions"] == "0"
    assert "first_transition_lsb" not in figures
    assert float(figures["last_transition_lsb"]) == pytest.approx(30.0)


def test_garbled_data_fails(tmp_path, capsys):
    path = tmp_path / "function.dat"
    path.write_text(" time v(clk)\n 0 1.8\n 1e-9 oops\n")
    assert function_report.main(["--vdd", "1.8", str(path)]) == 1


def test_codes_alone_without_controls(tmp_path, capsys):
    waves = synthetic.converter(staircase(k4={"code": 63}))
    for name in [name for name in waves if "xadc.xcore" in name]:
        del waves[name]
    path = synthetic.write(tmp_path / "power.dat", waves)
    assert function_report.main(["--vdd", "1.8", str(path)]) == 1
    capsys.readouterr()
    assert function_report.main(["--vdd", "1.8", "--no-controls", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["bad_conversions"] == "1"


def test_max_error_of_two_lsb(tmp_path, capsys):
    _, figures = run(tmp_path, staircase(), capsys)
    assert figures["max_error_lsb"] == "1"
    _, figures = run(tmp_path, staircase(k4={"code": 63}), capsys)
    assert figures["max_error_lsb"] == "2"
    _, figures = run(tmp_path, staircase(k5={"code": 60}), capsys)
    assert figures["max_error_lsb"] == "2"


def test_max_error_picks_the_worst_in_either_order(tmp_path, capsys):
    records = staircase(k0={"code": 3})
    _, figures = run(tmp_path, records, capsys)
    assert figures["max_error_lsb"] == "3"
    _, figures = run(tmp_path, records[::-1], capsys)
    assert figures["max_error_lsb"] == "3"


def test_missing_conversion_leaves_no_max_error(tmp_path, capsys):
    status, figures = run(tmp_path, staircase(k1={"done": False}), capsys)
    assert status == 0
    assert figures["bad_conversions"] == "1"
    assert "max_error_lsb" not in figures
