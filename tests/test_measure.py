# ---------------------------------------------------------------------------
# test_measure.py    code error and SNDR against known answers
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import MeasurementError, code_error, lsb, sndr_db, worst_code_error

CELL_LSB = 1.5 / 256
POT_LSB = 0.9 / 256


# ---------------------------------------------------------------- code error
def test_code_centre_gives_zero():
    assert code_error(120, 120.5 * CELL_LSB, CELL_LSB) == pytest.approx(0.0, abs=1e-9)


def test_sign_follows_code_above_input():
    assert code_error(10, 10.0 * POT_LSB, POT_LSB) == pytest.approx(0.5)
    assert code_error(10, 11.0 * POT_LSB, POT_LSB) == pytest.approx(-0.5)


def test_plan_level_706_mv():
    # 706.1 mV at the pin is 120.508 LSB, so code 120 is 0.008 LSB low
    assert code_error(120, 0.7061, lsb(1.5)) == pytest.approx(-0.0077, abs=2e-4)


def test_scale_error_of_two_is_visible():
    # a doubled LSB would give 100.5 - 71.1 = 29.4 instead of -41.7
    assert code_error(100, 0.5, POT_LSB) == pytest.approx(-41.72, abs=0.01)


@pytest.mark.parametrize("code, volts, step", [
    (256, 0.5, POT_LSB), (-1, 0.5, POT_LSB), (1.5, 0.5, POT_LSB), (None, 0.5, POT_LSB),
    (10, None, POT_LSB), (10, math.nan, POT_LSB), (10, 0.5, 0.0), (10, 0.5, None),
])
def test_bad_inputs_fail(code, volts, step):
    with pytest.raises(MeasurementError):
        code_error(code, volts, step)


# ---------------------------------------------------------------- worst of a list
def test_worst_is_largest_magnitude_in_either_order():
    small = (10, 10.3 * POT_LSB, POT_LSB)       # +0.2 LSB
    large = (10, 12.0 * POT_LSB, POT_LSB)       # -1.5 LSB
    assert worst_code_error([small, large]) == (pytest.approx(1.5), 1)
    assert worst_code_error([large, small]) == (pytest.approx(1.5), 0)


def test_worst_takes_positive_over_smaller_negative():
    positive = (12, 10.5 * POT_LSB, POT_LSB)    # +2.0 LSB
    negative = (10, 11.5 * POT_LSB, POT_LSB)    # -1.0 LSB
    assert worst_code_error([negative, positive]) == (pytest.approx(2.0), 1)
    assert worst_code_error([positive, negative]) == (pytest.approx(2.0), 0)


def test_empty_list_fails():
    with pytest.raises(MeasurementError):
        worst_code_error([])


# ---------------------------------------------------------------- SNDR
def sine(count=4096, cycles=127, amplitude=1.0):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return amplitude * np.sin(phase)


def test_ideal_eight_bit_quantizer():
    codes = np.floor((sine(amplitude=0.999) + 1) * 128)
    codes = np.clip(codes, 0, 255)
    assert sndr_db(codes) == pytest.approx(6.02 * 8 + 1.76, abs=0.5)


def test_white_noise_of_known_rms():
    generator = np.random.default_rng(7)
    record = sine() + generator.normal(0, 0.01, 4096)
    # signal rms 0.707 against 0.01 gives 37.0 dB
    assert sndr_db(record) == pytest.approx(36.99, abs=0.3)


def test_second_harmonic_counts_as_distortion():
    record = sine() + 0.01 * sine(cycles=254)
    assert sndr_db(record) == pytest.approx(40.0, abs=0.2)


def test_noncoherent_tone_with_window():
    record = sine(cycles=127.37) + np.random.default_rng(3).normal(0, 0.001, 4096)
    assert sndr_db(record) == pytest.approx(57.0, abs=1.0)


@pytest.mark.parametrize("record", [[1.0] * 8, [0.5] * 64, [0.0, math.nan] * 32, [[1.0, 2.0]] * 20])
def test_bad_records_fail(record):
    with pytest.raises(MeasurementError):
        sndr_db(record)


def test_ideal_quantizer_of_model_sndr_record():
    # 120 Hz at 1250 samples/s repeats every 125 samples, so the quantization
    # error is periodic and the reading depends on the phase. This record
    # starts at phase zero.
    times = np.arange(4096) / 1250.0
    volts = 0.75 + 0.7 * np.sin(2 * np.pi * 120.0 * times)
    codes = np.clip(np.floor(volts / 1.5 * 256), 0, 255)
    assert sndr_db(codes) == pytest.approx(48.6, abs=0.2)
