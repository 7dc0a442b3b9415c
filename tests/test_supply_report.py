import numpy as np
import pytest

import supply_report
import synthetic


def supply_waves(vdd_current, vref_current):
    waves = synthetic.converter([{"input": 0.5, "code": 32, "flag": 0} for _ in range(4)])
    time = waves["time"]
    waves = {"time": time, "v(clk)": waves["v(clk)"]}
    waves["i(vdd)"] = -vdd_current(time)
    waves["i(vreference)"] = -vref_current(time)
    return waves


def run(tmp_path, capsys, waves, *options):
    path = synthetic.write(tmp_path / "supply.dat", waves)
    status = supply_report.main(["--vdd", "1.8", "--vref", "1.0", *options, str(path)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return status, figures


def test_power_of_steady_currents(tmp_path, capsys):
    waves = supply_waves(lambda t: np.full(t.shape, 200e-6), lambda t: np.full(t.shape, 50e-6))
    status, figures = run(tmp_path, capsys, waves, "--edges", "0", "2", "--figure", "power")
    assert status == 0
    assert float(figures["active_power_mw"]) == pytest.approx(0.41)
    assert float(figures["vdd_current_ua"]) == pytest.approx(200)


def test_current_sums_both_pins(tmp_path, capsys):
    waves = supply_waves(lambda t: np.full(t.shape, 1.5e-6), lambda t: np.full(t.shape, 0.25e-6))
    _, figures = run(tmp_path, capsys, waves, "--edges", "1", "3", "--figure", "current")
    assert float(figures["pd_current_ua"]) == pytest.approx(1.75)


def test_average_follows_the_window(tmp_path, capsys):
    step = synthetic.FIRST_EDGE + synthetic.PERIOD
    waves = supply_waves(lambda t: np.where(t < step, 1e-3, 1e-6), lambda t: np.zeros(t.shape))
    _, figures = run(tmp_path, capsys, waves, "--edges", "2", "3", "--figure", "current")
    assert float(figures["pd_current_ua"]) == pytest.approx(1.0, rel=1e-3)
    _, figures = run(tmp_path, capsys, waves, "--edges", "0", "1", "--figure", "current")
    assert float(figures["pd_current_ua"]) == pytest.approx(1000, rel=1e-3)


def test_edges_out_of_range_fail(tmp_path, capsys):
    waves = supply_waves(lambda t: np.full(t.shape, 1e-6), lambda t: np.full(t.shape, 1e-6))
    status, figures = run(tmp_path, capsys, waves, "--edges", "2", "9", "--figure", "current")
    assert status == 1
    assert "pd_current_ua" not in figures
