# ---------------------------------------------------------------------------
# test_model_records.py    linearity, transitions and trip spread
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
import model_records
from model_records import (CELL_LSB, CONVERSION, EOC_DELAY, FIRST_START, UNIT_CAP_SIGMA, linearity, mismatched,
                           recorded_codes, sample_draws, second_codes, three_sigma, transition_errors, transistor_code,
                           transitions, trimmed_spread, trip_errors, worst_of)

NOMINAL = {"divider_gain": 0.6, "sampling_gain": 0.95, "cmp_offset_mv": 0.0,
           **{f"weight{bit}": 2.0 ** bit for bit in range(8)}}


def ideal_edges(scale=1.0):
    return {k: k * CELL_LSB * scale for k in range(1, 256)}


# ---------------------------------------------------------------- linearity
def test_ideal_edges_give_zero_errors():
    result = linearity(ideal_edges())
    assert np.abs(result["dnl"]).max() == pytest.approx(0.0, abs=1e-9)
    assert np.abs(result["inl"]).max() == pytest.approx(0.0, abs=1e-9)
    assert result["offset_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["gain_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_wide_code_shows_in_dnl_and_inl():
    edges = ideal_edges()
    for k in range(128, 256):
        edges[k] += 0.5 * CELL_LSB
    result = linearity(edges)
    assert result["dnl"][126] == pytest.approx(0.5, abs=1e-6)       # code 127, between edges 127 and 128
    assert np.abs(np.delete(result["dnl"], 126)).max() < 0.01
    assert np.abs(result["inl"]).max() == pytest.approx(0.25, abs=0.01)


def test_gain_of_two_is_a_gain_error_not_nonlinearity():
    result = linearity(ideal_edges(2.0))
    assert result["gain_error_lsb"] == pytest.approx(254.0, abs=1e-6)
    assert result["offset_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert np.abs(result["inl"]).max() == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------- transitions
def test_transition_is_between_the_last_level_below_and_the_first_at_or_above():
    levels = np.array([1.0, 2.0, 3.0, 4.0])
    codes = np.array([9, 9, 10, 11])
    assert transitions(levels, codes, [10, 11]) == {10: 2.5, 11: 3.5}


def test_first_crossing_counts_when_codes_go_back():
    levels = np.array([1.0, 2.0, 3.0, 4.0])
    codes = np.array([9, 10, 9, 10])
    assert transitions(levels, codes, [10])[10] == 1.5


@pytest.mark.parametrize("codes", [[9, 9, 9, 9], [10, 10, 11, 11]])
def test_transition_outside_the_levels_fails(codes):
    with pytest.raises(MeasurementError):
        transitions(np.array([1.0, 2.0, 3.0, 4.0]), np.array(codes), [10])


# ---------------------------------------------------------------- trip errors
def test_trip_error_from_programmed_threshold():
    errors = trip_errors({"por": 0.8 + CELL_LSB, "bor": 0.91 - 2 * CELL_LSB})
    assert errors["por"] == pytest.approx(1.0)
    assert errors["bor"] == pytest.approx(-2.0)


def test_transition_error_leaves_out_the_rounding():
    # the transitions into 137 and 155 lie 0.466 LSB above 800 mV and 0.307 LSB below 910 mV
    ideal = {"por": 137 * CELL_LSB, "bor": 155 * CELL_LSB}
    assert transition_errors(ideal) == {"por": pytest.approx(0.0, abs=1e-12), "bor": pytest.approx(0.0, abs=1e-12)}
    assert trip_errors(ideal)["por"] == pytest.approx(0.46667, abs=1e-5)
    assert trip_errors(ideal)["bor"] == pytest.approx(-0.30667, abs=1e-5)
    moved = transition_errors({"por": 137.25 * CELL_LSB, "bor": 154.5 * CELL_LSB})
    assert moved == {"por": pytest.approx(0.25), "bor": pytest.approx(-0.5)}


def test_three_sigma_takes_the_larger_side_in_either_sign():
    data = [1.0, 2.0, 3.0]
    mean, sigma, worst = three_sigma(data)
    assert (mean, sigma) == (pytest.approx(2.0), pytest.approx(1.0))
    assert worst == pytest.approx(5.0)
    assert three_sigma([-x for x in data])[2] == pytest.approx(5.0)


def test_three_sigma_needs_two_samples():
    with pytest.raises(MeasurementError):
        three_sigma([1.0])


# ---------------------------------------------------------------- trimmed spread
def trimmed_sample(por, bor, rejected=False):
    return {"rejected": rejected, "error_lsb": {"por": por, "bor": bor}}


def test_trimmed_spread_leaves_out_rejected_samples():
    samples = [trimmed_sample(0.1, -0.2), trimmed_sample(0.2, -0.3), trimmed_sample(0.3, -0.1),
               trimmed_sample(5.0, 5.0, rejected=True)]
    spread = trimmed_spread(samples, "error_lsb")
    assert spread["por"] == (pytest.approx(0.2), pytest.approx(0.1), pytest.approx(0.5))
    assert spread["bor"] == (pytest.approx(-0.2), pytest.approx(0.1), pytest.approx(0.5))


def test_worst_of_names_its_record_and_trip():
    records = {"tt": {"spread": {"por": (0.0, 0.1, 0.3), "bor": (0.1, 0.1, 0.4)}},
               "ff_hot": {"spread": {"por": (-0.2, 0.1, 0.5), "bor": (0.0, 0.1, 0.3)}}}
    assert worst_of(records, "spread") == (0.5, "ff_hot", "por")


def test_transistor_code_from_the_trimmed_trip_log(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "TRIMMED_TRIP", tmp_path)
    code, note = transistor_code("tt")
    assert code is None and "make trimmed-trip" in note
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("search done\ntrim_code = -3\nlevel_errors = 0\n")
    assert transistor_code("tt") == (-3, None)
    (tmp_path / "tt" / "command.log").write_text("trim_code = x\n")
    code, note = transistor_code("tt")
    assert code is None and "no trim_code" in note


def test_mismatch_draws_repeat_at_every_corner():
    hot = dict(NOMINAL, cmp_offset_mv=0.5)
    cold, warm = sample_draws(NOMINAL, 5, 0.7), sample_draws(hot, 5, 0.7)
    assert [s["cmp_offset_mv"] + 0.5 for s in cold] == pytest.approx([s["cmp_offset_mv"] for s in warm])
    assert [s["weight7"] for s in cold] == pytest.approx([s["weight7"] for s in warm])


# ---------------------------------------------------------------- record timing
def record_of(count, shift=0.0, channel=0):
    return [(n, FIRST_START + CONVERSION * n + EOC_DELAY + shift, channel, n % 256) for n in range(count)]


def test_second_code_of_each_level():
    assert list(second_codes(record_of(8), 3)) == [2, 4, 6]


def test_held_codes_from_the_second_conversion():
    assert list(recorded_codes(record_of(6), range(1, 6))) == [1, 2, 3, 4, 5]


@pytest.mark.parametrize("record", [record_of(5), record_of(8, shift=5e-6), record_of(8, channel=1)])
def test_short_shifted_or_wrong_channel_record_fails(record):
    with pytest.raises(MeasurementError):
        second_codes(record, 3)
    with pytest.raises(MeasurementError):
        recorded_codes(record, range(1, 7))


# ---------------------------------------------------------------- mismatch draws
def test_mismatch_spread_follows_unit_counts():
    draw = np.random.default_rng(7)
    samples = [mismatched(NOMINAL, draw, 0.7) for _ in range(3000)]
    weight7 = np.array([s["weight7"] for s in samples]) / 128
    weight3 = np.array([s["weight3"] for s in samples]) / 8
    offset = np.array([s["cmp_offset_mv"] for s in samples])
    gain = np.array([s["divider_gain"] for s in samples]) / 0.6

    # 16 units against the other 16 of the 32 MSB-side units, and 1 against 31
    assert weight7.std() == pytest.approx(UNIT_CAP_SIGMA * np.sqrt(1 / 16 - 1 / 32), rel=0.1)
    assert weight3.std() == pytest.approx(UNIT_CAP_SIGMA * np.sqrt(1 - 1 / 32), rel=0.1)
    assert abs(weight7.mean() - 1) < 1e-4
    assert offset.std() == pytest.approx(0.7, rel=0.1)
    assert gain.std() == pytest.approx(0.00026, rel=0.15)
