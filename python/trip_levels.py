#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trip_levels.py    POR and BOR trip voltages by binary search
# ---------------------------------------------------------------------------
import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from events import conversion_events, read_waveforms, sampled_input  # noqa: E402
from measure import FULL_SCALE_CELL, MeasurementError, lsb  # noqa: E402
from monitor import bor_code, por_code  # noqa: E402

LSB = lsb(FULL_SCALE_CELL)
POR_SELECT, POR_MV = 5, 800.0
BOR_SELECT, BOR_MV = 1, 910.0
RESOLUTION = 0.05          # LSB, final bracket width
MAX_RUNS = 8               # simulations per corner, up to 100 s each on one thread
GOAL = 1.5                 # LSB, worst trip error
LEVEL_CHECK = 0.1e-3       # V, pin against the requested level
FIGURE = re.compile(r"\b(\w+)=(-?[0-9.eE+-]+)")


# ---------------------------------------------------------------------------
# search
# ---------------------------------------------------------------------------
class Search:
    """Bracket of the transition into one code, narrowed one level at a time.

    While the bracket is wider than 1 LSB, the next level is placed from the
    codes read, so an offset of several LSB costs one extra run and not a
    wider bisection.
    """

    def __init__(self, target, resolution=RESOLUTION, step=LSB):
        self.target = target
        self.resolution = resolution
        self.step = step
        self.below = None      # (volts, code), highest level read under target
        self.above = None      # (volts, code), lowest level read at or over target
        self.history = []

    def next_level(self):
        if self.done:
            return self.trip
        if not (self.below or self.above):
            return (self.target + 0.5) * self.step

        # estimates from the codes read nearest the target on each side
        estimates = []
        if self.above:
            volts, code = self.above
            estimates.append((code - self.target, volts - (code - self.target + 0.8) * self.step))
        if self.below:
            volts, code = self.below
            estimates.append((self.target - 1 - code, volts + (self.target - code - 0.2) * self.step))
        level = min(estimates)[1]
        if not (self.below and self.above):
            return level

        width = self.above[0] - self.below[0]
        if width <= self.step:
            return 0.5 * (self.below[0] + self.above[0])
        return min(max(level, self.below[0] + 0.1 * width), self.above[0] - 0.1 * width)

    def record(self, volts, code):
        self.history.append((volts, code))
        if code >= self.target:
            if self.below and volts <= self.below[0]:
                raise MeasurementError(f"code {code} at {volts * 1e3:.3f} mV, under a level that read "
                                       f"{self.below[1]} at {self.below[0] * 1e3:.3f} mV")
            if self.above is None or volts < self.above[0]:
                self.above = (volts, code)
        else:
            if self.above and volts >= self.above[0]:
                raise MeasurementError(f"code {code} at {volts * 1e3:.3f} mV, over a level that read "
                                       f"{self.above[1]} at {self.above[0] * 1e3:.3f} mV")
            if self.below is None or volts > self.below[0]:
                self.below = (volts, code)

    @property
    def done(self):
        return (self.below is not None and self.above is not None
                and self.above[0] - self.below[0] <= self.resolution * self.step * (1 + 1e-9))

    @property
    def trip(self):
        if not self.done:
            raise MeasurementError(f"transition into code {self.target} not bracketed to "
                                   f"{self.resolution} LSB")
        return 0.5 * (self.below[0] + self.above[0])


def error_lsb(trip_volts, programmed_mv):
    return (trip_volts * 1e3 - programmed_mv) / (LSB * 1e3)


# ---------------------------------------------------------------------------
# codes of one run, printed as figures after the deck
# ---------------------------------------------------------------------------
def run_codes(path):
    columns = read_waveforms(path)
    events = conversion_events(columns)
    if len(events) != 4:
        raise MeasurementError(f"{len(events)} conversions, 4 expected")
    if any(event.channel != 0 for event in events):
        raise MeasurementError("a conversion left the cell channel in test mode")
    sampled = [sampled_input(columns, event) for event in events]
    return {
        "por_code": events[1].code,
        "por_volts": sampled[1],
        "bor_first_code": events[2].code,
        "bor_code": events[3].code,
        "bor_volts": sampled[3],
    }


def print_codes(options):
    path = Path(options.file) if options.file else Path(os.environ.get("SIGNOFF_DIR", ".")) / "trip_levels.txt"
    try:
        figures = run_codes(path)
    except MeasurementError as error:
        print(f"trip_levels: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}" if name.endswith("volts") else f"{name} = {value}")
    return 0


# ---------------------------------------------------------------------------
# one corner through signoff
# ---------------------------------------------------------------------------
def simulate(options, corner, por_level, bor_level):
    out = Path(options.out) / corner
    command = ["signoff", "sim", options.config, "trip_levels", "--corner", corner, "-j", "1",
               "--out", str(out), "--at", f"por_level={por_level:.7f}", "--at", f"bor_level={bor_level:.7f}"]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise MeasurementError(f"signoff sim failed at {corner} ({result.returncode}):\n{text}")
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("trip_levels "):
            figures.update({name: float(value) for name, value in FIGURE.findall(line.split(":", 1)[-1])})
    wanted = ["por_code", "por_volts", "bor_first_code", "bor_code", "bor_volts"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MeasurementError(f"signoff sim at {corner} printed no {', '.join(missing)}:\n{text}")
    for name, level in (("por_volts", por_level), ("bor_volts", bor_level)):
        if abs(figures[name] - level) > LEVEL_CHECK:
            raise MeasurementError(f"{corner}: cell at {figures[name] * 1e3:.3f} mV, "
                                   f"{level * 1e3:.3f} mV requested")
    return figures, netlist_of(out)


def netlist_of(out):
    """The extracted cells and a digest of every cell that the run simulated."""
    files = sorted(out.glob("spec/trip_levels/*/cells.spice"))
    if len(files) != 1:
        raise MeasurementError(f"{len(files)} cell netlists under {out}, 1 expected")

    # ngspice 45 keeps the gmin of source stepping on every node through the
    # transient, which drains the floating DAC nodes, so such a run is refused
    log = files[0].with_name("run.log")
    if not log.is_file() or re.search(r"source stepping", log.read_text(), re.IGNORECASE):
        raise MeasurementError(f"{log} is missing or reports source stepping")

    text = files[0].read_text()
    extracted = ", ".join(re.findall(r"^\* (\w+), extracted", text, re.MULTILINE)) or "none"
    return f"extracted {extracted}; cells {hashlib.sha256(text.encode()).hexdigest()[:12]}"


def search_corner(options, corner):
    por = Search(por_code(POR_SELECT))
    bor = Search(bor_code(BOR_SELECT))
    record = {"corner": corner, "config": options.config, "steps": [], "failures": []}
    try:
        for _ in range(options.runs):
            if por.done and bor.done:
                break
            por_level, bor_level = por.next_level(), bor.next_level()
            start = time.perf_counter()
            figures, netlist = simulate(options, corner, por_level, bor_level)
            seconds = time.perf_counter() - start
            step = {"por_level": por_level, "por_code": int(figures["por_code"]),
                    "bor_level": bor_level, "bor_first_code": int(figures["bor_first_code"]),
                    "bor_code": int(figures["bor_code"]), "seconds": round(seconds, 1)}
            record["steps"].append(step)

            # the cells can change under a running search while blocks are being drawn
            if record.setdefault("netlist", netlist) != netlist:
                raise MeasurementError(f"cells changed during the search: {record['netlist']}, then {netlist}")

            print(f"{corner}: POR {por_level * 1e3:8.3f} mV code {step['por_code']:3d}   "
                  f"BOR {bor_level * 1e3:8.3f} mV codes {step['bor_first_code']:3d} {step['bor_code']:3d}   "
                  f"{seconds:5.0f} s", flush=True)
            if step["bor_first_code"] != step["bor_code"]:
                record["failures"].append(f"BOR level {bor_level * 1e3:.3f} mV read {step['bor_first_code']} "
                                          f"after the step and {step['bor_code']} a conversion later")
            if not por.done:
                por.record(por_level, step["por_code"])
            if not bor.done:
                bor.record(bor_level, step["bor_code"])
        for name, search, programmed in (("por", por, POR_MV), ("bor", bor, BOR_MV)):
            record[f"{name}_code"] = search.target
            record[f"{name}_trip_mv"] = search.trip * 1e3
            record[f"{name}_error_lsb"] = error_lsb(search.trip, programmed)
    except MeasurementError as error:
        record["failures"].append(str(error))
        record["error"] = str(error)
    Path(options.out).mkdir(parents=True, exist_ok=True)
    (Path(options.out) / f"{corner}.json").write_text(json.dumps(record, indent=2) + "\n")
    return record


# ---------------------------------------------------------------------------
# summary
# ---------------------------------------------------------------------------
def summary(records):
    lines = [f"{'corner':10s} {'POR trip':>10s} {'error':>8s} {'BOR trip':>10s} {'error':>8s} {'runs':>5s} {'time':>6s}",
             f"{'':10s} {'mV':>10s} {'LSB':>8s} {'mV':>10s} {'LSB':>8s} {'':>5s} {'s':>6s}"]
    worst = 0.0
    for record in records:
        runs = len(record["steps"])
        seconds = sum(step["seconds"] for step in record["steps"])
        if "error" in record:
            lines.append(f"{record['corner']:10s} failed after {runs} runs: {record['error'].splitlines()[0]}")
            continue
        worst = max(worst, abs(record["por_error_lsb"]), abs(record["bor_error_lsb"]))
        lines.append(f"{record['corner']:10s} {record['por_trip_mv']:10.2f} {record['por_error_lsb']:+8.3f} "
                     f"{record['bor_trip_mv']:10.2f} {record['bor_error_lsb']:+8.3f} {runs:5d} {seconds:6.0f}")
    netlists = sorted({record.get("netlist", "") for record in records} - {""})
    lines += [f"netlist: {netlist}" for netlist in netlists]
    failures = [f"{record['corner']}: {failure}" for record in records for failure in record["failures"]]
    lines += [f"failure: {failure}" for failure in failures]
    complete = all("error" not in record for record in records)
    lines.append(f"worst error {worst:.3f} LSB, goal {GOAL} LSB: "
                 + ("met" if complete and worst <= GOAL else "missed" if complete else "incomplete"))
    return "\n".join(lines), complete and not failures and worst <= GOAL


def run_all(options):
    corners = options.corners.split(",")
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        records = list(pool.map(lambda corner: search_corner(options, corner), corners))
    text, passed = summary(records)
    print(text)
    (Path(options.out) / "summary.txt").write_text(text + "\n")
    return 0 if passed else 1


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help="figures of one run, as a bench post script")
    codes.add_argument("--file", help="waveform file (default: $SIGNOFF_DIR/trip_levels.txt)")
    search = commands.add_parser("search", help="trip voltages at each corner")
    search.add_argument("--config", default="runs/trip_levels.toml")
    search.add_argument("--corners", default="tt,ss_cold,ff_hot")
    search.add_argument("--jobs", type=int, default=3)
    search.add_argument("--runs", type=int, default=MAX_RUNS)
    search.add_argument("--out", default="build/trip_levels")
    options = parser.parse_args(argv)
    return print_codes(options) if options.command == "codes" else run_all(options)


if __name__ == "__main__":
    sys.exit(main())
