#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_compare.py    comparator offset sigma, extracted against schematic
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402
from trim_records import runs_of  # noqa: E402

GOAL = 0.15                # extracted sigma within 15 % of the schematic's
OFFSET = re.compile(r"^offset_mv = (\S+)$", re.MULTILINE)


def offsets(folder, expected):
    """Offset of every mismatch sample of one cmp_offset run, in sample order."""
    runs = {name: path for name, path in runs_of(folder, "cmp_offset").items() if re.search(r"sample_\d+$", name)}
    if len(runs) != expected:
        raise MeasurementError(f"{len(runs)} samples under {folder}, {expected} expected")
    values = []
    for name, path in sorted(runs.items(), key=lambda item: int(item[0].rsplit("_", 1)[1])):
        log = path / "run.log"
        found = OFFSET.findall(log.read_text()) if log.is_file() else []
        if len(found) != 1:
            raise MeasurementError(f"{log} holds {len(found)} offset lines, 1 expected")
        values.append(float(found[0]))
    return np.array(values)


def compare(extracted, schematic):
    """(extracted sigma, schematic sigma, relative difference) in mV."""
    drawn = float(np.std(extracted, ddof=1))
    plain = float(np.std(schematic, ddof=1))
    if plain <= 0:
        raise MeasurementError("the schematic samples have no spread")
    return drawn, plain, drawn / plain - 1


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", help="signoff sim output folder of the extracted comparator")
    parser.add_argument("schematic", help="signoff sim output folder of the schematic")
    parser.add_argument("--samples", type=int, default=200)
    options = parser.parse_args(argv)
    try:
        drawn, plain, difference = compare(offsets(options.extracted, options.samples),
                                           offsets(options.schematic, options.samples))
    except (MeasurementError, ValueError, OSError) as error:
        print(f"offset_compare: {error}", file=sys.stderr)
        return 1
    met = abs(difference) <= GOAL
    print(f"offset sigma over {options.samples} samples at tt: extracted {drawn:.3f} mV, "
          f"schematic {plain:.3f} mV, difference {100 * difference:+.1f} %, goal {100 * GOAL:.0f} %: "
          + ("met" if met else "missed"))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
