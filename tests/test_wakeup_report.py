import pytest

from conversions import Conversion
from wakeup_report import wakeup_time
from waves import WaveformError


def conversion(index, good):
    sample = 100e-9 + index * 25e-9
    return Conversion(sample_time=sample, input_lsb=1.5, exact=True, done_time=sample + 8e-9,
                      code=33 if good else 32, flag=1)


def test_first_good_conversion_after_release():
    conversions = [conversion(k, k >= 2) for k in range(6)]
    assert wakeup_time(conversions, 90e-9, 300e-9) == pytest.approx(68e-9)


def test_a_later_bad_conversion_moves_the_time():
    pattern = [True, False, True, True]
    conversions = [conversion(k, good) for k, good in enumerate(pattern)]
    assert wakeup_time(conversions, 90e-9, 300e-9) == pytest.approx(68e-9)
    conversions = [conversion(k, good) for k, good in enumerate(pattern[::-1])]
    assert wakeup_time(conversions, 90e-9, 300e-9) == pytest.approx(93e-9)


def test_no_good_conversion_fails():
    conversions = [conversion(k, False) for k in range(3)]
    with pytest.raises(WaveformError):
        wakeup_time(conversions, 90e-9, 300e-9)
    with pytest.raises(WaveformError):
        wakeup_time(conversions, 400e-9, 500e-9)
