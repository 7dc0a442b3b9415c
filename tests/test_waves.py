import numpy as np
import pytest

from waves import WaveformError, average, crossings, read_wrdata


def test_reads_named_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) i(vdd)\n 0 1 -2\n 1e-9 3 -4\n 2e-9 5 -6\n")
    waves = read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "i(vdd)"]
    assert waves["v(a)"][2] == 5


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n",
    " time v(a)\n 0 1\n 1e-9 2 3\n 2e-9 3\n",
    " time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n",
    " v(a) time\n 0 1\n 1 2\n 2 3\n",
])
def test_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_refuses_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.dat")


def test_crossings_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossings(time, values, 1.0, +1) == pytest.approx([0.5, 2.5])
    assert crossings(time, values, 1.0, -1) == pytest.approx([1.5, 3.5])


def test_average_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert average(time, 2 * time, 2.0, 6.0) == pytest.approx(8.0)
    with pytest.raises(WaveformError):
        average(time, time, 5.0, 11.0)
