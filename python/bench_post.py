#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench_post.py    figures of the whole-circuit benches
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from events import conversion_events, read_waveforms, sampled_input, table  # noqa: E402
from measure import FULL_SCALE_CELL, FULL_SCALE_POT, MeasurementError, code_error, lsb, worst_code_error  # noqa: E402
from monitor import Monitor, bor_code, por_code  # noqa: E402

CODE_LIMIT = 2.0           # LSB, the dc_code_error row
LEVEL_MATCH = 0.2e-3       # V, inputs closer than this are one level


def full_scale(channel):
    return FULL_SCALE_POT if channel else FULL_SCALE_CELL


def ideal_code(volts, channel):
    return min(max(int(volts / lsb(full_scale(channel))), 0), 255)


# ---------------------------------------------------------------------------
# reset and conversion checks
# ---------------------------------------------------------------------------
def reset_errors(columns, events, options, lines):
    monitor = Monitor(por_code(options.por), bor_code(options.bor), options.debounce + 1)
    errors = 0
    for event in events:
        volts = sampled_input(columns, event)
        expected = int(monitor.step(ideal_code(volts, event.channel), event.channel))
        if expected != event.soft_rst_n:
            errors += 1
            lines.append(f"miss: soft_rst_n {event.soft_rst_n} at {event.time * 1e3:.3f} ms, "
                         f"expected {expected} ({'pot' if event.channel else 'cell'} {volts * 1e3:.1f} mV)")
    return errors


def timing_errors(events, options, lines):
    errors = 0
    if len(events) < options.min_events:
        errors += options.min_events - len(events)
        lines.append(f"miss: {len(events)} conversions, at least {options.min_events} expected")
    for before, after in zip(events, events[1:]):
        spacing = (after.time - before.time) / before.period
        if abs(spacing - 12) > 0.1:
            errors += 1
            lines.append(f"miss: eoc spacing {spacing:.2f} periods at {after.time * 1e3:.3f} ms")
        if not options.test and after.channel == before.channel:
            errors += 1
            lines.append(f"miss: mux did not toggle at {after.time * 1e3:.3f} ms")
        if options.test and after.channel != options.test_channel:
            errors += 1
            lines.append(f"miss: test mode left channel {options.test_channel} at {after.time * 1e3:.3f} ms")
    return errors


def volume_errors(columns, events, lines):
    errors = 0
    for event in events[1:]:
        if event.channel != 1:
            continue
        volts = sampled_input(columns, event)
        error = code_error(event.code, volts, lsb(FULL_SCALE_POT))
        if abs(error) > CODE_LIMIT:
            errors += 1
            lines.append(f"miss: volume code {event.code} at {volts * 1e3:.1f} mV is {error:+.2f} LSB")
    return errors


# ---------------------------------------------------------------------------
# DC levels
# ---------------------------------------------------------------------------
def levels(columns, events):
    groups = []
    for event in events[1:]:
        volts = sampled_input(columns, event)
        if groups and groups[-1][0] == event.channel and abs(groups[-1][1] - volts) < LEVEL_MATCH:
            groups[-1][2].append(event)
        else:
            groups.append((event.channel, volts, [event]))
    return groups


def dc_levels(columns, events, options, lines):
    records = []
    for channel, volts, members in levels(columns, events):
        if len(members) < 2:
            continue
        code = members[1].code
        records.append((code, volts, lsb(full_scale(channel))))
        error = code_error(code, volts, lsb(full_scale(channel)))
        lines.append(f"level {'pot ' if channel else 'cell'} {volts * 1e3:7.1f} mV  code {code:3d}  error {error:+.3f} LSB")
    if len(records) != options.levels:
        raise MeasurementError(f"{len(records)} DC levels with two codes, {options.levels} expected")
    worst, _ = worst_code_error(records)
    return worst


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["function", "trip", "dc_levels", "events"])
    parser.add_argument("--file", help="waveform file (default: $SIGNOFF_DIR/BENCH.txt)")
    parser.add_argument("--por", type=int, default=5)
    parser.add_argument("--bor", type=int, default=1)
    parser.add_argument("--debounce", type=int, default=1)
    parser.add_argument("--test", action="store_true")
    parser.add_argument("--test-channel", type=int, default=0)
    parser.add_argument("--min-events", type=int, default=1)
    parser.add_argument("--levels", type=int, default=8)
    options = parser.parse_args(argv)

    name = "function" if options.bench == "events" else options.bench
    path = Path(options.file) if options.file else Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.txt"
    try:
        columns = read_waveforms(path)
        events = conversion_events(columns)
        lines = []
        if options.bench == "events":
            print(table(events))
            return 0
        if options.bench == "dc_levels":
            worst = dc_levels(columns, events, options, lines)
            print("\n".join(lines))
            print(f"code_error_lsb = {worst:.4f}")
            return 0
        if options.test:
            options.debounce = 1
        errors = timing_errors(events, options, lines) + reset_errors(columns, events, options, lines)
        if not options.test:
            errors += volume_errors(columns, events, lines)
    except MeasurementError as error:
        print(f"bench_post: {error}", file=sys.stderr)
        return 1

    print(table(events))
    print("\n".join(lines))
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
