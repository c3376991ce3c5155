#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_records.py    tables of the trim mismatch and drift records
# ---------------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402
from trimmed_trip import RECORD  # noqa: E402

MISMATCH_GOAL = 0.25       # LSB from the ideal transition, every trimmed sample
DRIFT_GOAL = 0.2           # LSB of trimmed trip movement from 27 C
THRESHOLDS = ("por", "bor")


def read_record(folder):
    path = Path(folder) / RECORD
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    record = json.loads(path.read_text())
    for key in ("trim_code", "trim_at_end", "wrong_codes"):
        if key not in record:
            raise MeasurementError(f"{path} holds no {key}; the run did not finish")
    return record


def trips(record, state, path="the record"):
    found = record.get(state)
    if not found or any(name not in found for name in THRESHOLDS):
        raise MeasurementError(f"{path} holds no {state} trip levels")
    return found


def runs_of(folder, bench="trim_levels"):
    """{run name: folder} of one bench under a signoff sim output folder."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise MeasurementError(f"{base} is missing")
    return {path.name: path for path in sorted(base.iterdir()) if path.is_dir()}


# ---------------------------------------------------------------------------
# mismatch samples
# ---------------------------------------------------------------------------
def mismatch(folder, expected=None):
    runs = {name: path for name, path in runs_of(folder).items() if re.search(r"sample_\d+$", name)}
    if not runs or (expected and len(runs) != expected):
        raise MeasurementError(f"{len(runs)} samples under {folder}, {expected or 'some'} expected")
    lines = ["sample  code  end  wrong  untrimmed POR  BOR   trimmed POR  BOR   (LSB from the transition)"]
    worst = {"untrimmed": 0.0, "trimmed": 0.0}
    rejected = wrong = 0
    ordered = sorted(runs.items(), key=lambda item: int(item[0].rsplit("_", 1)[1]))
    for name, path in ordered:
        record = read_record(path)
        errors = {state: [trips(record, state, path)[threshold]["from_transition_lsb"] for threshold in THRESHOLDS]
                  for state in worst}
        for state, values in errors.items():
            worst[state] = max(worst[state], *(abs(value) for value in values))
        rejected += record["trim_at_end"]
        wrong += record["wrong_codes"]
        lines.append(f"{name.rsplit('_', 1)[1]:>6s}  {record['trim_code']:+4d}  {record['trim_at_end']:3d}  "
                     f"{record['wrong_codes']:5d}  {errors['untrimmed'][0]:+13.3f} {errors['untrimmed'][1]:+6.3f}"
                     f"  {errors['trimmed'][0]:+11.3f} {errors['trimmed'][1]:+6.3f}")
    met = worst["trimmed"] <= MISMATCH_GOAL and not rejected
    lines.append(f"worst untrimmed {worst['untrimmed']:.3f} LSB, worst trimmed {worst['trimmed']:.3f} LSB, "
                 f"{rejected} rejected, {wrong} wrong check codes; goal {MISMATCH_GOAL} LSB: "
                 + ("met" if met else "missed"))
    return "\n".join(lines), met


# ---------------------------------------------------------------------------
# drift over temperature
# ---------------------------------------------------------------------------
def drift(folder):
    folder = Path(folder)
    reference = read_record(runs_of(folder / "tt")["tt"])
    code = reference["trim_code"]
    base = {threshold: trip["from_transition_lsb"] for threshold, trip in trips(reference, "trimmed").items()}
    lines = [f"code found at tt, 27 C: {code:+d}",
             "corner    temp  code   POR LSB   BOR LSB   POR move  BOR move   (from the transition)",
             f"tt          27  {code:+4d}  {base['por']:+8.3f}  {base['bor']:+8.3f}"]
    worst = 0.0
    temperatures = runs_of(folder / "temperature")
    for corner, temperature in (("tt_cold", -20), ("tt_hot", 85)):
        # a run with --at trim_code=N is named after the corner and the code
        found = [path for name, path in temperatures.items() if re.fullmatch(rf"{corner}(_trim_code_[-0-9.]+)?", name)]
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} {corner} runs under {folder / 'temperature'}, 1 expected")
        record = read_record(found[0])
        if record["trim_code"] != code:
            raise MeasurementError(f"{corner} ran at code {record['trim_code']}, not the {code} found at 27 C")
        found = {threshold: trip["from_transition_lsb"] for threshold, trip in trips(record, "trimmed").items()}
        moves = {threshold: found[threshold] - base[threshold] for threshold in THRESHOLDS}
        worst = max(worst, *(abs(move) for move in moves.values()))
        lines.append(f"{corner:8s} {temperature:5d}  {code:+4d}  {found['por']:+8.3f}  {found['bor']:+8.3f}"
                     f"  {moves['por']:+8.3f}  {moves['bor']:+8.3f}")
    met = worst <= DRIFT_GOAL
    lines.append(f"largest move {worst:.3f} LSB, goal {DRIFT_GOAL} LSB: " + ("met" if met else "missed"))
    return "\n".join(lines), met


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["mismatch", "drift", "code"])
    parser.add_argument("folder", help="output folder of the signoff sim run")
    parser.add_argument("--samples", type=int, default=10)
    options = parser.parse_args(argv)
    try:
        if options.record == "code":
            print(read_record(runs_of(options.folder)["tt"])["trim_code"])
            return 0
        if options.record == "mismatch":
            text, met = mismatch(options.folder, options.samples)
        else:
            text, met = drift(options.folder)
    except (MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"trim_records: {error}", file=sys.stderr)
        return 1
    print(text)
    (Path(options.folder) / "summary.txt").write_text(text + "\n")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
