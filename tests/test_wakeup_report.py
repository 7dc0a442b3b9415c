import pytest

from conversions import Conversion
from wakeup_report import error_after_release, wakeup_time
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


def coded(index, input_lsb, code, done=True):
    sample = 100e-9 + index * 25e-9
    return Conversion(sample_time=sample, input_lsb=input_lsb, exact=False,
                      done_time=sample + 8e-9 if done else None, code=code if done else None, flag=0)


def test_error_after_release_takes_the_largest():
    conversions = [coded(0, 0.5, 35), coded(1, 1.5, 33), coded(2, 2.5, 32), coded(3, 3.5, 34)]
    assert error_after_release(conversions, [(90e-9, 300e-9)]) == 3
    assert error_after_release(conversions[::-1], [(90e-9, 300e-9)]) == 3


def test_error_after_release_skips_swallowed_edges_and_other_windows():
    conversions = [coded(0, 0.5, 40), coded(1, 1.5, 0, done=False), coded(2, 2.5, 36), coded(3, 3.5, 35)]
    assert error_after_release(conversions, [(140e-9, 200e-9)]) == 2
    assert error_after_release(conversions, [(90e-9, 110e-9), (170e-9, 200e-9)]) == 8


def test_error_after_release_without_a_conversion_fails():
    conversions = [coded(0, 0.5, 32), coded(1, 1.5, 0, done=False)]
    with pytest.raises(WaveformError):
        error_after_release(conversions, [(110e-9, 140e-9)])
