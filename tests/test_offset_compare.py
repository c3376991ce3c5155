# ---------------------------------------------------------------------------
# test_offset_compare.py    offset sigma of the two comparator views
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasurementError
from offset_compare import compare, main, offsets


def samples(base, values, line="offset_mv = {}"):
    for index, value in enumerate(values, start=1):
        folder = base / "spec" / "cmp_offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"preamp_gain = 13\n{line.format(value)}\ndecision_ns = 0.6\n")


def test_offsets_are_read_in_sample_order(tmp_path):
    values = [0.5, -1.0, 0.25, 2.0, -0.75, 0.1, 0.2, 0.3, 0.4, 0.6, 0.7, 0.8]
    samples(tmp_path, values)
    assert list(offsets(tmp_path, len(values))) == values


def test_sigma_ratio_in_both_orders():
    narrow = np.array([-1.0, 0.0, 1.0])
    wide = 2 * narrow
    assert compare(wide, narrow) == pytest.approx((2.0, 1.0, 1.0))
    assert compare(narrow, wide) == pytest.approx((1.0, 2.0, -0.5))


def test_goal_met_and_missed(tmp_path):
    schematic = [-1.0, 0.0, 1.0, 0.5]
    samples(tmp_path / "plain", schematic)
    samples(tmp_path / "near", [1.1 * value for value in schematic])
    samples(tmp_path / "far", [1.2 * value for value in schematic])
    assert main([str(tmp_path / "near"), str(tmp_path / "plain"), "--samples", "4"]) == 0
    assert main([str(tmp_path / "far"), str(tmp_path / "plain"), "--samples", "4"]) == 1


@pytest.mark.parametrize("values, line", [([0.1, 0.2, 0.3], "offset_mv = {}"),          # a sample short
                                          ([0.1, 0.2, 0.3, 0.4], "offset = {}")])     # garbled line
def test_missing_sample_or_line_fails(tmp_path, values, line):
    samples(tmp_path, values, line)
    with pytest.raises(MeasurementError):
        offsets(tmp_path, 4)
