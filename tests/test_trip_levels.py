# ---------------------------------------------------------------------------
# test_trip_levels.py    trip search and per-run code reading
# ---------------------------------------------------------------------------
import math

import pytest

from events import BUS
from measure import MeasurementError
from trip_levels import LSB, Search, error_lsb, run_codes

PERIOD = 66.67e-6


def converter(offset_lsb):
    """Ideal 8-bit cell converter whose transitions sit offset_lsb high."""
    return lambda volts: min(255, max(0, math.floor(volts / LSB - offset_lsb)))


def search(target, offset_lsb):
    found = Search(target)
    runs = 0
    while not found.done:
        level = found.next_level()
        found.record(level, converter(offset_lsb)(level))
        runs += 1
    return found.trip, runs


# ---------------------------------------------------------------- search
@pytest.mark.parametrize("offset", [0.0, 0.37, -0.61, 2.7, -4.2])
def test_transition_found_within_resolution(offset):
    trip, runs = search(137, offset)
    assert abs(trip / LSB - (137 + offset)) <= 0.025 + 1e-9
    assert runs <= 8


def test_offsets_of_opposite_sign_give_opposite_trips():
    high, _ = search(155, 1.3)
    low, _ = search(155, -1.3)
    assert high / LSB == pytest.approx(156.3, abs=0.03)
    assert low / LSB == pytest.approx(153.7, abs=0.03)


def test_error_includes_threshold_rounding():
    assert error_lsb(137 * LSB, 800) == pytest.approx(0.4667, abs=1e-3)
    assert error_lsb(155 * LSB, 910) == pytest.approx(-0.3067, abs=1e-3)


def test_non_monotonic_codes_fail():
    found = Search(137)
    found.record(0.800, 136)
    with pytest.raises(MeasurementError, match="under a level"):
        found.record(0.795, 137)


def test_trip_before_bracket_fails():
    found = Search(137)
    found.record(0.805, 137)
    with pytest.raises(MeasurementError, match="not bracketed"):
        _ = found.trip


# ---------------------------------------------------------------- codes of one run
def write(path, codes, levels, channel=0):
    names = ["time", "v(vcell)", "v(eoc)", "v(vc_bat_mux)", "v(soft_rst_n)", "v(cnt_en)"] + [f"v({n})" for n in BUS]
    rows = []
    for index, (code, level) in enumerate(zip(codes, levels)):
        rise = (index + 1) * 12 * PERIOD
        old = rows[-1][6:] if rows else [0.0] * 8
        bits = [1.8 * ((code >> bit) & 1) for bit in range(7, -1, -1)]
        rows.append([rise - 10 * PERIOD, level, 0.0, 1.8 * channel, 0.0, 0.0] + list(old))
        rows.append([rise, level, 0.0, 1.8 * channel, 0.0, 0.0] + list(old))
        rows.append([rise + 20e-9, level, 1.8, 1.8 * channel, 0.0, 0.0] + bits)
        rows.append([rise + PERIOD, level, 1.8, 1.8 * channel, 0.0, 0.0] + bits)
        rows.append([rise + PERIOD + 20e-9, level, 0.0, 1.8 * channel, 0.0, 0.0] + bits)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_codes_read_from_conversions_one_and_three(tmp_path):
    path = write(tmp_path / "w.txt", [0, 137, 154, 155], [0.8027, 0.8027, 0.9111, 0.9111])
    figures = run_codes(path)
    assert (figures["por_code"], figures["bor_first_code"], figures["bor_code"]) == (137, 154, 155)
    assert figures["por_volts"] == pytest.approx(0.8027, abs=1e-6)
    assert figures["bor_volts"] == pytest.approx(0.9111, abs=1e-6)


def test_missing_conversion_fails(tmp_path):
    path = write(tmp_path / "w.txt", [0, 137, 155], [0.8, 0.8, 0.9])
    with pytest.raises(MeasurementError, match="3 conversions"):
        run_codes(path)


def test_potentiometer_channel_fails(tmp_path):
    path = write(tmp_path / "w.txt", [0, 137, 155, 155], [0.8, 0.8, 0.9, 0.9], channel=1)
    with pytest.raises(MeasurementError, match="cell channel"):
        run_codes(path)
