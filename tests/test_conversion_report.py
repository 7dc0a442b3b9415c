import numpy as np
import pytest

import conversion_report
from conversion_report import settling_time
import synthetic

LSB = 2.0 / 64


def test_settling_of_an_exponential():
    time = np.linspace(0, 10e-9, 10001)
    values = 10 * np.exp(-time / 1e-9)
    assert settling_time(time, values, 0.0, 10e-9, 0.1) == pytest.approx(np.log(100) * 1e-9, rel=2e-3)
    assert settling_time(time, values, 0.0, 10e-9, 20.0) == 0.0


def waves_with_tracking(tau):
    records = [{"input": 0.5, "code": 32, "flag": 0} for _ in range(3)]
    waves = synthetic.converter(records)
    time = waves["time"]
    difference = np.zeros(time.shape)
    for sample in (synthetic.FIRST_EDGE + k * synthetic.PERIOD for k in range(3)):
        done = sample + 8e-9
        after = time >= done
        difference[after] = 20 * np.exp(-(time[after] - done) / tau)
    waves["v(xadc.xcore.topp)"] = 0.9 + difference * LSB / 2
    waves["v(xadc.xcore.topn)"] = 0.9 - difference * LSB / 2
    return waves


def test_conversion_adds_measured_tracking(tmp_path, capsys):
    path = synthetic.write(tmp_path / "conversion.dat", waves_with_tracking(0.5e-9))
    assert conversion_report.main(["--vdd", "1.8", "--vref", "1.0", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    tracking = 0.5 * np.log(200)
    assert float(figures["clk_to_done_ns"]) == pytest.approx(8.0, abs=0.02)
    assert float(figures["tracking_ns"]) == pytest.approx(tracking, abs=0.02)
    assert float(figures["conv_time_ns"]) == pytest.approx(8.0 + tracking, abs=0.03)


def test_slower_tracking_gives_longer_time(tmp_path, capsys):
    path = synthetic.write(tmp_path / "conversion.dat", waves_with_tracking(1.0e-9))
    conversion_report.main(["--vdd", "1.8", "--vref", "1.0", str(path)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["tracking_ns"]) == pytest.approx(np.log(200), abs=0.02)


def test_missing_done_fails(tmp_path, capsys):
    waves = waves_with_tracking(0.5e-9)
    waves["v(done)"][:] = 1.8
    path = synthetic.write(tmp_path / "conversion.dat", waves)
    assert conversion_report.main(["--vdd", "1.8", "--vref", "1.0", str(path)]) == 1


def test_missing_top_plate_fails(tmp_path):
    waves = waves_with_tracking(0.5e-9)
    del waves["v(xadc.xcore.topn)"]
    path = synthetic.write(tmp_path / "conversion.dat", waves)
    assert conversion_report.main(["--vdd", "1.8", "--vref", "1.0", str(path)]) == 1
