# ---------------------------------------------------------------------------
# test_trim_records.py    trim mismatch and drift tables
# ---------------------------------------------------------------------------
import json

import pytest

from measure import MeasurementError
from trim_records import drift, mismatch


def write(folder, code, untrimmed, trimmed, wrong=0, at_end=0):
    folder.mkdir(parents=True)
    record = {"trim_code": code, "trim_at_end": at_end, "wrong_codes": wrong}
    for state, (por, bor) in (("untrimmed", untrimmed), ("trimmed", trimmed)):
        if por is not None:
            record[state] = {"por": {"from_transition_lsb": por}, "bor": {"from_transition_lsb": bor}}
    (folder / "trimmed_trip.json").write_text(json.dumps(record))


def samples(base, rows):
    for index, row in enumerate(rows, start=1):
        write(base / "spec" / "trim_levels" / f"tt_sample_{index}", *row)


# ---------------------------------------------------------------- mismatch
def test_worst_trimmed_sample_is_found_in_either_order(tmp_path):
    rows = [(2, (-0.3, -0.5), (0.05, -0.1)), (-4, (0.9, 0.7), (-0.21, 0.12))]
    samples(tmp_path / "a", rows)
    samples(tmp_path / "b", rows[::-1])
    for folder in ("a", "b"):
        text, met = mismatch(tmp_path / folder, 2)
        assert "worst untrimmed 0.900 LSB, worst trimmed 0.210 LSB" in text
        assert met


def test_sample_beyond_the_goal_is_a_miss(tmp_path):
    samples(tmp_path, [(2, (-0.3, -0.5), (0.05, -0.26))])
    assert not mismatch(tmp_path, 1)[1]


def test_rejected_sample_is_a_miss(tmp_path):
    samples(tmp_path, [(15, (-2.0, -2.1), (0.05, -0.1), 0, 1)])
    assert not mismatch(tmp_path, 1)[1]


def test_missing_sample_fails(tmp_path):
    samples(tmp_path, [(2, (-0.3, -0.5), (0.05, -0.1))])
    with pytest.raises(MeasurementError):
        mismatch(tmp_path, 10)


def test_unfinished_record_fails(tmp_path):
    samples(tmp_path, [(2, (None, None), (None, None))])
    with pytest.raises(MeasurementError):
        mismatch(tmp_path, 1)


# ---------------------------------------------------------------- drift
def drift_runs(base, cold_bor, cold_code=3):
    write(base / "tt" / "spec" / "trim_levels" / "tt", 3, (-0.2, -0.3), (-0.02, -0.05))
    write(base / "temperature" / "spec" / "trim_levels" / "tt_cold_trim_code_3.0", cold_code, (None, None), (-0.1, cold_bor))
    write(base / "temperature" / "spec" / "trim_levels" / "tt_hot", 3, (None, None), (0.06, 0.04))


def test_move_from_27_c_is_measured(tmp_path):
    drift_runs(tmp_path, -0.20)
    text, met = drift(tmp_path)
    assert "largest move 0.150 LSB" in text
    assert met


def test_move_beyond_the_goal_is_a_miss(tmp_path):
    drift_runs(tmp_path, -0.30)
    assert not drift(tmp_path)[1]


def test_run_at_another_code_fails(tmp_path):
    drift_runs(tmp_path, -0.20, cold_code=4)
    with pytest.raises(MeasurementError):
        drift(tmp_path)
