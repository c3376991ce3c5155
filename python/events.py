# ---------------------------------------------------------------------------
# events.py    conversion events from whole-circuit waveforms
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasurementError

BUS = [f"o{bit}" for bit in range(7, -1, -1)]
REQUIRED = ["time", "eoc", "vc_bat_mux", "soft_rst_n"] + BUS
SAMPLE_TO_EOC = 9          # clock periods from the settled sampling phase to eoc


@dataclass
class Event:
    time: float          # rising edge of eoc, s
    channel: int         # vc_bat_mux, 0 cell, 1 potentiometer
    code: int            # out[7:0]
    soft_rst_n: int
    cnt_en: int
    period: float        # clock period from the eoc pulse, s


def read_waveforms(path, required=REQUIRED):
    """Reads an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"waveform file {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"waveform file {path} holds no data")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0].split()]
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"waveform file {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasurementError(f"waveform file {path}: rows do not match the {len(names)} names")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise MeasurementError(f"waveform file {path} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"waveform file {path} holds a value that is not finite")
    if "time" in columns and np.any(np.diff(columns["time"]) < 0):
        raise MeasurementError(f"waveform file {path}: time runs backwards")
    return columns


def value_at(columns, name, when):
    return float(np.interp(when, columns["time"], columns[name]))


def sampled_input(columns, event):
    """Pin voltage of the event's channel late in its sampling phase."""
    name = "vpot" if event.channel else "vcell"
    return value_at(columns, name, event.time - SAMPLE_TO_EOC * event.period)


def logic_at(columns, name, when, threshold):
    return int(value_at(columns, name, when) > threshold)


def edges(time, signal, threshold, rising=True):
    above = signal > threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in change:
        if above[index + 1] != rising:
            continue
        # crossing by linear interpolation
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def conversion_events(columns, threshold=None):
    """One Event for each complete eoc pulse, read in the middle of the pulse."""
    if threshold is None:
        threshold = 0.5 * float(np.max(columns["eoc"]))
    if threshold <= 0:
        raise MeasurementError("eoc never rises")
    time = columns["time"]
    rises = edges(time, columns["eoc"], threshold, rising=True)
    falls = edges(time, columns["eoc"], threshold, rising=False)
    events = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            break
        fall = later[0]
        middle = 0.5 * (rise + fall)
        code = 0
        for name in BUS:
            code = 2 * code + logic_at(columns, name, middle, threshold)
        cnt_en = logic_at(columns, "cnt_en", middle, threshold) if "cnt_en" in columns else 0
        events.append(Event(rise, logic_at(columns, "vc_bat_mux", middle, threshold), code,
                            logic_at(columns, "soft_rst_n", middle, threshold), cnt_en, fall - rise))
    return events


def table(events):
    lines = ["    time_ms  channel   out  soft_rst_n  cnt_en"]
    for event in events:
        name = "pot " if event.channel else "cell"
        lines.append(f"{event.time * 1e3:11.3f}  {name:7s}  {event.code:4d}  {event.soft_rst_n:10d}  {event.cnt_en:6d}")
    return "\n".join(lines)
