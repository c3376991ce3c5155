# ---------------------------------------------------------------------------
# test_events.py    conversion events from waveform files
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from events import BUS, SAMPLE_TO_EOC, conversion_events, read_waveforms, sampled_input
from measure import MeasurementError

PERIOD = 66.67e-6
NAMES = ["time", "v(eoc)", "v(vc_bat_mux)", "v(soft_rst_n)", "v(cnt_en)"] + [f"v({name})" for name in BUS]


def write(path, rows, names=NAMES):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def record(conversions):
    """Square waves with 20 ns edges: each conversion ends in a one-period eoc pulse."""
    rows = []
    for index, (channel, code, released) in enumerate(conversions):
        start = index * 12 * PERIOD + 100e-9
        rise = index * 12 * PERIOD + 11 * PERIOD
        bits = [1.8 * ((code >> bit) & 1) for bit in range(7, -1, -1)]
        old = rows[-1][5:] if rows else [0.0] * 8
        rows.append([start, 0.0, 1.8 * (1 - channel), 0.0 if index == 0 else rows[-1][3], 0.0] + list(old))
        rows.append([rise, 0.0, 1.8 * (1 - channel), rows[-1][3], 0.0] + list(old))
        rows.append([rise + 20e-9, 1.8, 1.8 * channel, 1.8 * released, 0.0] + bits)
        rows.append([rise + PERIOD, 1.8, 1.8 * channel, 1.8 * released, 0.0] + bits)
        rows.append([rise + PERIOD + 20e-9, 0.0, 1.8 * channel, 1.8 * released, 0.0] + bits)
    return rows


def test_two_conversions_decoded(tmp_path):
    path = write(tmp_path / "w.txt", record([(0, 0x96, 0), (1, 0x3C, 1)]))
    events = conversion_events(read_waveforms(path))
    assert [(e.channel, e.code, e.soft_rst_n) for e in events] == [(0, 0x96, 0), (1, 0x3C, 1)]


def test_event_time_is_the_rising_edge(tmp_path):
    path = write(tmp_path / "w.txt", record([(0, 1, 0), (1, 2, 0)]))
    events = conversion_events(read_waveforms(path))
    assert events[0].time == pytest.approx(11 * PERIOD + 10e-9, abs=1e-9)
    assert events[1].time - events[0].time == pytest.approx(12 * PERIOD, rel=1e-6)
    assert events[0].period == pytest.approx(PERIOD, rel=1e-3)


def test_msb_first(tmp_path):
    path = write(tmp_path / "w.txt", record([(1, 0x80, 0), (1, 0x01, 0)]))
    assert [e.code for e in conversion_events(read_waveforms(path))] == [128, 1]


def test_open_pulse_at_the_end_is_dropped(tmp_path):
    rows = record([(0, 5, 0), (1, 6, 0)])[:-1]
    events = conversion_events(read_waveforms(write(tmp_path / "w.txt", rows)))
    assert [e.code for e in events] == [5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_waveforms(tmp_path / "none.txt")


def test_missing_column_fails(tmp_path):
    rows = [row[:-1] for row in record([(0, 5, 0)])]
    with pytest.raises(MeasurementError, match="o0"):
        read_waveforms(write(tmp_path / "w.txt", rows, NAMES[:-1]))


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path / "w.txt", record([(0, 5, 0)]))
    lines = path.read_text().splitlines()
    lines[2] = "1.0e-4x" + lines[2][lines[2].index(" "):]
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        read_waveforms(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "w.txt", record([(0, 5, 0)]))
    lines = path.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-2])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        read_waveforms(path)


def test_eoc_that_never_rises_fails(tmp_path):
    rows = np.array(record([(0, 5, 0)]))
    rows[:, 1] = 0.0
    with pytest.raises(MeasurementError, match="eoc"):
        conversion_events(read_waveforms(write(tmp_path / "w.txt", rows.tolist())))


def test_sampled_input_reads_the_channel_in_its_sampling_phase(tmp_path):
    path = write(tmp_path / "w.txt", record([(0, 1, 0), (1, 2, 0)]))
    columns = read_waveforms(path)
    # pin ramps, so a wrong channel or a wrong number of periods reads a different value
    columns["vcell"] = 1.0 + columns["time"]
    columns["vpot"] = 2.0 + 3 * columns["time"]
    cell, pot = conversion_events(columns)
    assert sampled_input(columns, cell) == pytest.approx(1.0 + cell.time - SAMPLE_TO_EOC * cell.period, abs=1e-9)
    assert sampled_input(columns, pot) == pytest.approx(2.0 + 3 * (pot.time - SAMPLE_TO_EOC * pot.period), abs=1e-9)


def test_sweep_reads_with_its_own_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep v(vcell) v(vin)\n0.1 0.1 0.06\n0.2 0.2 0.12\n")
    columns = read_waveforms(path, ["vcell", "vin"])
    assert list(columns["vin"]) == [0.06, 0.12]
    with pytest.raises(MeasurementError):
        read_waveforms(path, ["vcell", "vref"])
    path.write_text("v-sweep v(vcell) v(vin)\n0.1 0.1 nan\n0.2 0.2 0.12\n")
    with pytest.raises(MeasurementError):
        read_waveforms(path, ["vcell", "vin"])
