import numpy as np
import pytest

import agreement
import synthetic
from waves import WaveformError


def sine_waves(codes, dithers, flag_early=None):
    records = [{"input": 10.0 + index, "code": code, "flag": code & 1} for index, code in enumerate(codes)]
    waves = synthetic.converter(records)
    time = waves["time"]
    samples = [synthetic.FIRST_EDGE + synthetic.PERIOD * k for k in range(len(codes))]
    dither = np.zeros(time.shape)
    early = np.zeros(time.shape)
    for index, sample in enumerate(samples):
        dither[time >= sample - 3e-9] = synthetic.VDD * dithers[index]
        if flag_early is not None:
            early[time >= sample + 7.5e-9] = synthetic.VDD * flag_early[index]
    waves["v(xadc.dither_core)"] = dither
    waves["v(flag_early)"] = early
    return waves


def model_lines(codes, dithers):
    return "".join(f"{index} 0.1 {code} {code & 1} 0 31 {dither} 1.0\n"
                   for index, (code, dither) in enumerate(zip(codes, dithers)))


def test_transistor_conversions_read_inputs_codes_and_dither():
    waves = sine_waves([40, 7, 63], [1, 0, 1], flag_early=[0, 1, 0])
    results = agreement.transistor_conversions(waves, synthetic.VDD)
    assert [item["code"] for item in results] == [40, 7, 63]
    assert [item["dither"] for item in results] == [1, 0, 1]
    assert [item["flag_early"] for item in results] == [0, 1, 0]
    assert [round(item["input_lsb"], 6) for item in results] == [10.0, 11.0, 12.0]


def test_transistor_conversion_without_done_fails():
    records = [{"input": 1.0, "code": 33, "flag": 1}, {"input": 2.0, "code": 34, "flag": 1, "done": False}]
    waves = synthetic.converter(records)
    waves["v(xadc.dither_core)"] = np.zeros(waves["time"].shape)
    waves["v(flag_early)"] = np.zeros(waves["time"].shape)
    with pytest.raises(WaveformError):
        agreement.transistor_conversions(waves, synthetic.VDD)


def test_missing_dither_vector_fails():
    waves = sine_waves([40], [1])
    del waves["v(xadc.dither_core)"]
    with pytest.raises(WaveformError):
        agreement.transistor_conversions(waves, synthetic.VDD)


def test_model_output_is_read(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("# index input dout flag flag_early code dither window\n" + model_lines([5, 60], [0, 1]))
    results = agreement.read_model_output(path, 2)
    assert [item["code"] for item in results] == [5, 60]
    assert [item["dither"] for item in results] == [0, 1]


@pytest.mark.parametrize("text", ["0 0.1 5 1 0 31 0 1.0\n", "0 0.1 five 1 0 31 0 1.0\n1 0.1 6 0 0 31 1 1.0\n",
                                  "1 0.1 5 1 0 31 0 1.0\n0 0.1 6 0 0 31 1 1.0\n",
                                  "0 0.1 64 1 0 31 0 1.0\n1 0.1 6 0 0 31 1 1.0\n"])
def test_short_garbled_or_disordered_model_output_fails(tmp_path, text):
    path = tmp_path / "model.txt"
    path.write_text(text)
    with pytest.raises(agreement.AgreementError):
        agreement.read_model_output(path, 2)


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.read_model_output(tmp_path / "absent.txt", 2)


def transistor_records(codes, dithers):
    return [{"input_lsb": 0.0, "code": code, "flag": 0, "flag_early": 0, "dither": dither}
            for code, dither in zip(codes, dithers)]


def model_records(codes, dithers):
    return [{"code": code, "flag": 0, "flag_early": 0, "dither": dither} for code, dither in zip(codes, dithers)]


def test_compare_finds_the_largest_difference_in_either_order():
    dithers = [0, 1, 1, 0]
    assert agreement.compare(transistor_records([10, 20, 30, 40], dithers),
                             model_records([10, 22, 29, 40], dithers)) == 2
    assert agreement.compare(transistor_records([40, 30, 20, 10], dithers),
                             model_records([40, 29, 22, 10], dithers)) == 2
    assert agreement.compare(transistor_records([12, 20], [0, 0]), model_records([10, 20], [0, 0])) == 2
    assert agreement.compare(transistor_records([10, 20], [0, 0]), model_records([12, 20], [0, 0])) == 2


def test_compare_fails_on_a_different_dither_sequence():
    with pytest.raises(agreement.AgreementError):
        agreement.compare(transistor_records([10, 20], [0, 1]), model_records([10, 20], [0, 0]))


def test_compare_fails_on_a_different_count():
    with pytest.raises(agreement.AgreementError):
        agreement.compare(transistor_records([10, 20], [0, 1]), model_records([10], [0]))
