# ---------------------------------------------------------------------------
# test_model_bench.py    model records, levels and code differences
# ---------------------------------------------------------------------------
import pytest

from events import Event
from measure import MeasurementError, sndr_db
from model_bench import compare_levels, ideal_record, model_position, parse_record, worst_difference, write_stimulus

PARAMETERS = {"divider_gain": 0.6, "sampling_gain": 0.95, "top_offset_mv": 0.0, "cmp_offset_mv": 0.0,
              "vref": 0.9, "vref_droop_mv": 0.0}


# ---------------------------------------------------------------- record
def test_parse_record_reads_eoc_lines():
    text = "eoc 0 1033343.333 0 0\nVCD info: nothing\neoc 1 1833343.333 1 241\n"
    assert parse_record(text) == [(0, pytest.approx(1.033343333e-3), 0, 0), (1, pytest.approx(1.833343333e-3), 1, 241)]


@pytest.mark.parametrize("text", ["", "no conversion\n", "eoc 0 1.0 0 256\n", "eoc 0 1.0 0 12\neoc 2 2.0 0 13\n",
                                  "eoc 0 1.0 2 12\n"])
def test_bad_record_fails(text):
    with pytest.raises(MeasurementError):
        parse_record(text)


def test_ideal_record_reads_48_6_db():
    assert sndr_db(ideal_record()) == pytest.approx(48.6, abs=0.2)


# ---------------------------------------------------------------- input-referred position
def test_position_of_ideal_model_is_the_pin_level_in_lsb():
    assert model_position(0.7061, 0, PARAMETERS) == pytest.approx(0.7061 / (1.5 / 256))
    assert model_position(0.3006, 1, PARAMETERS) == pytest.approx(0.3006 / (0.9 / 256))


def test_position_follows_gain_offset_and_droop():
    # a divider of 1.2 doubles the cell position
    assert model_position(0.5, 0, PARAMETERS | {"divider_gain": 1.2}) == pytest.approx(2 * 0.5 / (1.5 / 256))
    # +1 mV of comparator offset at 0.95 of gain is +0.299 LSB, top-node offset the other way
    lsb_top = 0.95 * 0.9 / 256
    assert model_position(0.3, 1, PARAMETERS | {"cmp_offset_mv": 1.0}) == pytest.approx(0.3 / (0.9 / 256) + 1e-3 / lsb_top)
    assert model_position(0.3, 1, PARAMETERS | {"top_offset_mv": 1.0}) == pytest.approx(0.3 / (0.9 / 256) - 1e-3 / lsb_top)
    # 0.9 mV of droop raises every position by 0.1 %
    assert model_position(0.3, 1, PARAMETERS | {"vref_droop_mv": 0.9}) == pytest.approx(0.3 / (0.8991 / 256))


# ---------------------------------------------------------------- levels
def event(time, channel, code):
    return Event(time, channel, code, 0, 0, 66.7e-6)


def test_compare_takes_second_code_and_matching_conversion():
    groups = [(0, 0.7061, [event(1.0e-3, 0, 119), event(1.8e-3, 0, 120)]),
              (1, 0.3006, [event(9.0e-3, 1, 85), event(9.8e-3, 1, 86)])]
    record = [(0, 1.0e-3, 0, 119), (1, 1.8e-3, 0, 121), (2, 9.0e-3, 1, 85), (3, 9.8e-3, 1, 86)]
    rows = compare_levels(groups, record, PARAMETERS)
    assert [(row[2], row[3]) for row in rows] == [(120, 121), (86, 86)]
    assert rows[0][4] == pytest.approx(0.0)
    assert worst_difference(rows) == 1


def test_missing_model_conversion_fails():
    groups = [(0, 0.7061, [event(1.0e-3, 0, 119), event(1.8e-3, 0, 120)])]
    with pytest.raises(MeasurementError):
        compare_levels(groups, [(0, 1.0e-3, 0, 119)], PARAMETERS)
    with pytest.raises(MeasurementError):
        compare_levels(groups, [(0, 1.8e-3, 1, 120)], PARAMETERS)


def test_worst_difference_in_either_order_and_sign():
    small = (0, 0.7, 120, 121, 0.0)
    large = (1, 0.3, 85, 82, 0.0)
    assert worst_difference([small, large]) == 3
    assert worst_difference([large, small]) == 3
    with pytest.raises(MeasurementError):
        worst_difference([])


# ---------------------------------------------------------------- stimulus
def test_stimulus_follows_test_ch_at_half_supply_with_trim_at_zero(tmp_path):
    columns = {"time": [0.0, 1e-3, 2e-3], "vcell": [0.7, 0.9, 0.9], "vpot": [0.1, 0.1, 0.3],
               "test_ch": [0.0, 0.89, 0.91]}
    path = tmp_path / "stimulus.txt"
    write_stimulus(path, columns, 1.8)
    assert [line.split()[3:] for line in path.read_text().splitlines()] == [["0", "0"], ["0", "0"], ["1", "0"]]
    assert path.read_text().splitlines()[1].split()[:2] == ["1000000.000", "0.9000000"]
