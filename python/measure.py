# ---------------------------------------------------------------------------
# measure.py    code error and FFT SNDR of converter records
# ---------------------------------------------------------------------------
import math

import numpy as np

FULL_SCALE_CELL = 1.5      # V at the vcell pin, vref 0.9 V over a gain of 0.6
FULL_SCALE_POT = 0.9       # V at the vpot pin, vref
CODES = 256


class MeasurementError(ValueError):
    """Raised for a record that cannot be measured."""


def lsb(full_scale):
    return full_scale / CODES


def code_error(code, volts, lsb_volts):
    """Error of one code in LSB, measured from the code centre."""
    if lsb_volts is None or not lsb_volts > 0:
        raise MeasurementError(f"LSB must be positive, got {lsb_volts!r}")
    if code is None or isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
        raise MeasurementError(f"code must be a whole number from 0 to {CODES - 1}, got {code!r}")
    if volts is None or not math.isfinite(volts):
        raise MeasurementError(f"input voltage must be a finite number, got {volts!r}")
    return code + 0.5 - volts / lsb_volts


def worst_code_error(records):
    """Largest code error by magnitude over (code, volts, lsb) records.

    Returns (magnitude, index) so that a bench can name the level.
    """
    records = list(records)
    if not records:
        raise MeasurementError("no code was given")
    errors = [abs(code_error(code, volts, step)) for code, volts, step in records]
    index = max(range(len(errors)), key=errors.__getitem__)
    return errors[index], index


# ---------------------------------------------------------------------------
# spectrum
# ---------------------------------------------------------------------------
def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def sndr_db(samples, signal_bin=None, leakage_bins=5):
    """SNDR of a record from a Blackman-Harris windowed FFT.

    The window's sidelobes sit near -92 dB, so a tone that is not coherent
    with the record, such as 120 Hz sampled at 1.25 kHz, can be measured.

    The signal is the largest bin (or signal_bin) with leakage_bins on each
    side; everything else but DC and its leakage is noise and distortion.
    """
    data = np.asarray(samples, dtype=float)
    if data.ndim != 1 or data.size < 16:
        raise MeasurementError("a record of at least 16 samples is needed")
    if not np.all(np.isfinite(data)):
        raise MeasurementError("the record holds a value that is not finite")
    data = data - data.mean()
    if not np.any(data):
        raise MeasurementError("the record holds no signal")

    window = blackman_harris(data.size)
    power = np.abs(np.fft.rfft(data * window)) ** 2
    power[: leakage_bins + 1] = 0.0

    peak = int(np.argmax(power)) if signal_bin is None else int(signal_bin)
    if not 0 < peak < power.size:
        raise MeasurementError(f"signal bin {peak} is outside the spectrum")
    low, high = max(peak - leakage_bins, 1), min(peak + leakage_bins + 1, power.size)
    signal = power[low:high].sum()
    noise = power.sum() - signal
    if signal <= 0:
        raise MeasurementError("no signal power at the signal bin")
    if noise <= 0:
        return math.inf
    return 10.0 * math.log10(signal / noise)
