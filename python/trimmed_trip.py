#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trimmed_trip.py    wafer-sort trim search on the whole circuit
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from events import conversion_events, read_waveforms, sampled_input  # noqa: E402
from measure import FULL_SCALE_CELL, MeasurementError, lsb  # noqa: E402
from spice_run import bench_body, environment, run_spice  # noqa: E402
from trim_search import HIGHEST, LOWEST, SORT_CODE, SORT_LEVEL, SearchError, search, trim_word  # noqa: E402
from trip_levels import Search, error_lsb  # noqa: E402

LSB = lsb(FULL_SCALE_CELL)
DECK = ROOT / "benches" / "trimmed_trip.sp"
RECORD = "trimmed_trip.json"
LEVEL_CHECK = 0.1e-3       # V, pin against the requested level
# The trim pins are set at the start of a run. Conversion 0 gives the first
# code after that change, made with the trim register still at its reset 0;
# conversion 1 gives the second, the one the tester reads.
PROBE_READ = 1             # conversions held at the sort level after conversion 0

# ---------------------------------------------------------------- check levels
# 0.25 LSB either side of the transitions into the POR and BOR codes at
# por_sel = 5 and bor_sel = 1, with the code each must read
POR_CODE, BOR_CODE = 137, 155
CHECKS = [
    ("por_below", (POR_CODE - 0.25) * LSB, POR_CODE - 1),
    ("por_above", (POR_CODE + 0.25) * LSB, POR_CODE),
    ("bor_below", (BOR_CODE - 0.25) * LSB, BOR_CODE - 1),
    ("bor_above", (BOR_CODE + 0.25) * LSB, BOR_CODE),
]
THRESHOLDS = {"por": (POR_CODE, 800.0), "bor": (BOR_CODE, 910.0)}
TRIP_RUNS = 8              # runs of one trip-level search


# ---------------------------------------------------------------------------
# one run of the deck
# ---------------------------------------------------------------------------
def deck_body(settings):
    """The deck with its run settings in place of their defaults."""
    body = bench_body(DECK, ROOT)
    for name, value in settings.items():
        pattern = re.compile(rf"(?im)^(\.param\s+{name}\s*=\s*)\S+\s*$")
        body, count = pattern.subn(lambda match: f"{match[1]}{value}", body)
        if count != 1:
            raise MeasurementError(f"{DECK} sets .param {name} {count} times, once expected")
    return body


class Circuit:
    """Runs of one sample: the same netlist, header and seed every time."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.runs = []

    def codes(self, name, trim, levels):
        """Cell codes of conversions 1 to len(levels), level k held through conversion k."""
        if not 1 <= len(levels) <= 4:
            raise MeasurementError(f"{len(levels)} levels, 1 to 4 expected")
        held = list(levels) + [levels[-1]] * (4 - len(levels))
        settings = {"trim_code": int(trim), "conversions": len(levels)}
        settings.update({f"level{index + 1}": f"{volts:.7f}" for index, volts in enumerate(held)})
        folder = self.folder / name
        run_spice(folder, "run", f"trimmed_trip {name}: trim {trim}", deck_body(settings),
                  self.header, self.netlist)

        columns = read_waveforms(folder / "trimmed_trip.txt")
        events = conversion_events(columns)
        if len(events) != len(levels) + 1:
            raise MeasurementError(f"{name}: {len(events)} conversions, {len(levels) + 1} expected")
        if any(event.channel != 0 for event in events):
            raise MeasurementError(f"{name}: a conversion left the cell channel in test mode")
        codes = []
        for event, volts in zip(events[1:], levels):
            pin = sampled_input(columns, event)
            if abs(pin - volts) > LEVEL_CHECK:
                raise MeasurementError(f"{name}: cell at {pin * 1e3:.3f} mV, {volts * 1e3:.3f} mV requested")
            codes.append(event.code)
        self.runs.append({"run": name, "trim": int(trim), "levels_mv": [round(v * 1e3, 4) for v in levels],
                          "codes": codes})
        return codes


# ---------------------------------------------------------------------------
# tester's search and the four check levels
# ---------------------------------------------------------------------------
def sort_search(circuit):
    """The code found at the sort level, one code a probe.

    A transient is noiseless, so one code stands in for the tester's
    majority of five at the last two probes.
    """
    def probe(code, reads):
        held = [SORT_LEVEL] * PROBE_READ
        return [circuit.codes(f"probe{len(circuit.runs) + 1}_trim{code:+d}", code, held)[-1]] * reads

    return search(probe, target=SORT_CODE, votes=1)


def check_levels(circuit, code):
    codes = circuit.codes(f"check_trim{code:+d}", code, [volts for _, volts, _ in CHECKS])
    return {name: (volts, expected, read) for (name, volts, expected), read in zip(CHECKS, codes)}


# ---------------------------------------------------------------------------
# trip-level search at one trim code
# ---------------------------------------------------------------------------
def trip_search(circuit, code, runs=TRIP_RUNS):
    """POR and BOR trip voltages at a trim code, both searched in each run.

    The POR level is held through conversion 1, the BOR level through
    conversions 2 and 3, which must agree.
    """
    searches = {name: Search(target) for name, (target, _) in THRESHOLDS.items()}
    for _ in range(runs):
        if all(found.done for found in searches.values()):
            break
        por, bor = searches["por"].next_level(), searches["bor"].next_level()
        codes = circuit.codes(f"trip{len(circuit.runs) + 1}_trim{code:+d}", code, [por, bor, bor])
        if codes[1] != codes[2]:
            raise MeasurementError(f"BOR level {bor * 1e3:.3f} mV read {codes[1]}, then {codes[2]}")
        if not searches["por"].done:
            searches["por"].record(por, codes[0])
        if not searches["bor"].done:
            searches["bor"].record(bor, codes[2])
    result = {}
    for name, (target, programmed) in THRESHOLDS.items():
        trip = searches[name].trip
        result[name] = {"trip_mv": trip * 1e3, "error_lsb": error_lsb(trip, programmed),
                        "from_transition_lsb": trip / LSB - target}
    return result


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models and corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--code", type=int, help="apply this code and skip the search "
                        "(default: $SIGNOFF_TRIM_CODE, from signoff's --at trim_code=N, if set)")
    parser.add_argument("--trip-levels", action="store_true",
                        help="also search the trip voltages untrimmed and at the code")
    options = parser.parse_args(argv)
    if options.code is None and os.environ.get("SIGNOFF_TRIM_CODE"):
        options.code = int(float(os.environ["SIGNOFF_TRIM_CODE"]))
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {}
    try:
        folder = Path(options.dir or environment("SIGNOFF_DIR")).resolve()
        circuit = Circuit(folder, Path(options.header or environment("SIGNOFF_HEADER")).resolve(),
                          Path(options.netlist or environment("SIGNOFF_NETLIST")).resolve())
        if options.code is None:
            code, at_end, probes = sort_search(circuit)
            record["probes"] = [[trim, codes[0]] for trim, codes in probes]
        else:
            trim_word(options.code)
            code, at_end = options.code, options.code in (LOWEST, HIGHEST)
        record.update(trim_code=code, trim_at_end=int(at_end))
        checks = check_levels(circuit, code)
        record["checks"] = {name: {"level_mv": volts * 1e3, "expected": expected, "code": read}
                            for name, (volts, expected, read) in checks.items()}
        wrong = sum(read != expected for _, expected, read in checks.values())
        record["wrong_codes"] = wrong
        if options.trip_levels:
            record["untrimmed"] = trip_search(circuit, 0)
            record["trimmed"] = trip_search(circuit, code)
    except (MeasurementError, SearchError, OSError, ValueError) as error:
        print(f"trimmed_trip: {error}", file=sys.stderr)
        return 1
    finally:
        if "circuit" in locals():
            record["runs"] = circuit.runs
            (circuit.folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")

    for trim, code_read in record.get("probes", []):
        print(f"probe trim {trim:+3d}: code {code_read}")
    for name, check in record["checks"].items():
        print(f"check {name:9s} {check['level_mv']:8.3f} mV: code {check['code']}, {check['expected']} expected")
    print(f"trim_code = {record['trim_code']}")
    print(f"trim_at_end = {record['trim_at_end']}")
    print(f"wrong_codes = {record['wrong_codes']}")
    for state in ("untrimmed", "trimmed"):
        trips = record.get(state, {})
        for name, trip in trips.items():
            print(f"{state}_{name}_trip_mv = {trip['trip_mv']:.3f}")
            print(f"{state}_{name}_error_lsb = {trip['error_lsb']:.4f}")
            print(f"{state}_{name}_from_transition_lsb = {trip['from_transition_lsb']:.4f}")
        if trips:
            print(f"{state}_worst_lsb = {max(abs(trip['from_transition_lsb']) for trip in trips.values()):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"runs = {len(record['runs'])}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime - start.ru_utime - start.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
