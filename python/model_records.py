#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_records.py    transfer curve and trip error of the model
# ---------------------------------------------------------------------------
import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from measure import MeasurementError, lsb  # noqa: E402
from model_bench import compile_model, run_model  # noqa: E402
from model_params import PARAMETER_FILE, figures_of, parameter_lines, read_parameters  # noqa: E402
from trim_search import SORT_LEVEL, search, trim_word  # noqa: E402

CELL_LSB = lsb(1.5)                 # V at the cell pin
RECORDS = ROOT / "build" / "records"
SEARCH = ROOT / "build" / "trip_levels"                           # make trip-levels
TRIMMED_TRIP = ROOT / "build" / "trimmed_trip" / "spec" / "trimmed_trip"  # make trimmed-trip
CORNERS = ["tt", "ss_cold", "ff_hot"]
PARAMETER_CONFIG = "runs/model_records.toml"   # block parameters with the trim table
PARAMETER_BENCH = "model_records"

# ---------------------------------------------------------------- conversion timing of the record bench
# Conversion n starts at 300 us + 800 us x n and prints its EOC 733.3 us later.
# A level set 600 us into a conversion is sampled by the next two.
FIRST_START = 300e-6
CONVERSION = 800e-6
EOC_DELAY = 733.333e-6
CHANGE_DELAY = 600e-6

# ---------------------------------------------------------------- thresholds
# Release at or above the POR code and assert below the BOR code, so each
# trip is the transition into that code.
TRIPS = {"por": (800.0, 137), "bor": (910.0, 155)}
TRIP_SPAN = 4                       # LSB searched on either side of a transition
TRIP_STEPS = 64                     # levels per LSB in the trip search
TRANSFER_STEPS = 32                 # levels per LSB in the transfer curve

# ---------------------------------------------------------------- kit mismatch coefficients
# sky130_fd_pr__cap_mim_m3_1: sigma 4.7e-3 / sqrt(area), 4.15 um square with
# the kit's 0.15 um of edge growth. sky130_fd_pr__res_high_po: body sigma
# 0.0206 / sqrt(w l) for one 0.69 x 1273 um unit, heads left out (0.07 % of it).
UNIT_CAP_SIGMA = 4.7e-3 / 4.15
UNIT_RES_SIGMA = 0.0206 / math.sqrt(0.69 * 1273)
UNITS = {7: 16, 6: 8, 5: 4, 4: 2, 3: 1, "dummy": 1, "bridge": 1, 2: 4, 1: 2, 0: 1}
DIVIDER_UNITS = (2, 3)              # above and below the tap
MISMATCH_SEED = 1

# ---------------------------------------------------------------- trim
# The code is searched at 27 C and applied at both ends of the temperature
# range on typical process, from the corners of runs/trim_drift.toml.
NOISE_SEED = 1
TRIM_CORNER = "tt"
DRIFT_CORNERS = ["tt_cold", "tt_hot"]
TEMPERATURES = {"tt_cold": -20, "tt": 27, "tt_hot": 85}
TRIMMED_GOAL = 0.25                 # LSB at 3 sigma without the rounding, each corner
DRIFT_GOAL = 0.4                    # the same over temperature


# ---------------------------------------------------------------------------
# block parameters from the model_records bench
# ---------------------------------------------------------------------------
def corner_parameters(corners, jobs, config=PARAMETER_CONFIG, name="parameters"):
    """Runs the model_records bench at the corners and returns {corner: parameter dict}."""
    out = RECORDS / name
    command = ["signoff", "sim", config, PARAMETER_BENCH, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (RECORDS / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"{PARAMETER_BENCH} runs failed, see {RECORDS / f'{name}.log'}")
    found = {}
    for corner in corners:
        path = out / "spec" / PARAMETER_BENCH / corner / PARAMETER_FILE
        if not path.is_file():
            raise MeasurementError(f"{path} is missing after the {PARAMETER_BENCH} run")
        found[corner] = read_parameters(path)
    return found


def offset_sigma(samples, jobs):
    """Sigma in mV of the cmp_offset bench over fixed-seed mismatch samples at tt."""
    out = RECORDS / "cmp_offset"
    command = ["signoff", "sim", "signoff/ilitrip.toml", "cmp_offset", "--corner", "tt",
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (RECORDS / "cmp_offset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"cmp_offset samples failed, see {RECORDS / 'cmp_offset.log'}")
    return sample_sigma(sample_figures(out, "offset_mv"), samples)


def sample_figures(folder, name):
    """{sample: figure} from the logs of a signoff sim run with samples."""
    values = {}
    for log in sorted(folder.rglob("*.log")):
        match = re.search(r"sample[_-]?(\d+)", str(log.relative_to(folder)))
        found = figures_of(log.read_text(errors="replace"))
        if match and name in found:
            values[int(match[1])] = found[name]
    return values


def sample_sigma(values, expected):
    if len(values) != expected:
        raise MeasurementError(f"{len(values)} offset samples read, {expected} expected")
    return float(np.std(list(values.values()), ddof=1))


# ---------------------------------------------------------------------------
# mismatch of one sample
# ---------------------------------------------------------------------------
def mismatched(nominal, draw, cmp_sigma_mv):
    """Parameters with capacitor, divider and comparator mismatch from one draw.

    Each unit capacitor and resistor gets its own relative error. A bit weight
    follows the mean of its units, the sampling gain that of the 32 MSB-side
    units, and an LSB-side weight also the bridge over the LSB-side total.
    """
    values = dict(nominal)
    unit = {key: 1 + UNIT_CAP_SIGMA * draw.standard_normal(count) for key, count in UNITS.items()}
    msb_total = sum(unit[key].sum() for key in (7, 6, 5, 4, 3, "dummy"))
    lsb_total = sum(unit[key].sum() for key in (2, 1, 0))
    bridge = unit["bridge"].sum()

    for bit in (7, 6, 5, 4, 3):
        values[f"weight{bit}"] = nominal[f"weight{bit}"] * unit[bit].mean() * 32 / msb_total
    for bit in (2, 1, 0):
        values[f"weight{bit}"] = nominal[f"weight{bit}"] * unit[bit].mean() * bridge * 8 / (lsb_total + bridge) * 32 / msb_total
    values["sampling_gain"] = nominal["sampling_gain"]

    above = (1 + UNIT_RES_SIGMA * draw.standard_normal(DIVIDER_UNITS[0])).sum()
    below = (1 + UNIT_RES_SIGMA * draw.standard_normal(DIVIDER_UNITS[1])).sum()
    values["divider_gain"] = nominal["divider_gain"] * (below / (above + below)) / 0.6

    values["cmp_offset_mv"] = nominal["cmp_offset_mv"] + cmp_sigma_mv * draw.standard_normal()
    return values


# ---------------------------------------------------------------------------
# model runs on stepped levels
# ---------------------------------------------------------------------------
def write_parameters(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / PARAMETER_FILE
    parameters.write_text("".join(line + "\n" for line in parameter_lines(values)))
    return parameters


def stepped_codes(folder, image, values, cell_levels, word=0):
    """The model's cell code at each held level, noise off, second code of each."""
    parameters = write_parameters(folder, dict(values, cmp_noise_uv=0.0))
    stimulus = folder / "stimulus.txt"
    with open(stimulus, "w") as output:
        output.write(f"0 {cell_levels[0]:.9f} 0 0 {word}\n")
        for index, volts in enumerate(cell_levels):
            when = FIRST_START + CONVERSION * 2 * index + CHANGE_DELAY
            output.write(f"{when * 1e9:.3f} {volts:.9f} 0 0 {word}\n")
        end = FIRST_START + CONVERSION * (2 * len(cell_levels) + 2)
        output.write(f"{end * 1e9:.3f} {cell_levels[-1]:.9f} 0 0 {word}\n")

    record = run_model(image, parameters, [f"+stimulus={stimulus}"], folder=folder)
    return second_codes(record, len(cell_levels))


def held_codes(folder, image, values, volts, word, reads, seed):
    """Cell codes at one held level and trim word, noise on, from the second code on.

    The word is on the pins from the start, so the first EOC registers it and
    every later conversion converts with it.
    """
    parameters = write_parameters(folder, values)
    stimulus = folder / "stimulus.txt"
    end = FIRST_START + CONVERSION * (reads + 1)
    stimulus.write_text(f"0 {volts:.9f} 0 0 {word}\n{end * 1e9:.3f} {volts:.9f} 0 0 {word}\n")
    record = run_model(image, parameters, [f"+stimulus={stimulus}"], seed=seed, folder=folder)
    return [int(code) for code in recorded_codes(record, range(1, reads + 1))]


def recorded_codes(record, conversions):
    """Cell codes of the numbered conversions, each checked for its EOC time."""
    codes = []
    for conversion in conversions:
        if conversion >= len(record):
            raise MeasurementError(f"the record ends before conversion {conversion}")
        number, time, channel, code = record[conversion]
        expected = FIRST_START + CONVERSION * conversion + EOC_DELAY
        if number != conversion or channel != 0 or abs(time - expected) > 2e-6:
            raise MeasurementError(f"conversion {conversion} at {time * 1e3:.4f} ms, "
                                   f"expected cell at {expected * 1e3:.4f} ms")
        codes.append(code)
    return np.array(codes)


def second_codes(record, count):
    return recorded_codes(record, [2 * index + 2 for index in range(count)])


def transitions(levels, codes, targets):
    """Lowest level whose code is at or above each target code, in volts.

    A target never reached, or reached at the first level, cannot be placed.
    """
    found = {}
    for target in targets:
        reached = np.nonzero(codes >= target)[0]
        if reached.size == 0 or reached[0] == 0:
            raise MeasurementError(f"code {target} is not crossed within the levels")
        index = reached[0]
        found[target] = 0.5 * (levels[index - 1] + levels[index])
    return found


# ---------------------------------------------------------------------------
# transfer curve
# ---------------------------------------------------------------------------
def linearity(edges):
    """DNL, endpoint INL, offset and gain error from transition voltages.

    edges[k] is the transition into code k, k = 1 to 255, in volts at the pin.
    Offset and gain error are in LSB against the ideal edge k x LSB.
    """
    codes = np.arange(1, 256)
    points = np.array([edges[k] for k in codes]) / CELL_LSB
    widths = np.diff(points)
    dnl = widths - 1.0
    slope = (points[-1] - points[0]) / (codes[-1] - codes[0])
    inl = (points - (points[0] + slope * (codes - codes[0]))) / slope
    return {
        "dnl": dnl,
        "inl": inl,
        "offset_lsb": float(points[0] - 1.0),
        "gain_error_lsb": float((slope - 1.0) * 254),
        "absolute_lsb": points - codes,
    }


def transfer(corner, image, values):
    levels = (np.arange(256 * TRANSFER_STEPS) + 0.5) * CELL_LSB / TRANSFER_STEPS
    codes = stepped_codes(RECORDS / "transfer" / corner, image, values, levels)
    edges = transitions(levels, codes, range(1, 256))
    result = linearity(edges)
    missing = sorted(set(range(256)) - set(int(c) for c in codes))
    return result, missing


# ---------------------------------------------------------------------------
# trip levels
# ---------------------------------------------------------------------------
def trip_levels(folder, image, values, word=0):
    """Cell voltages of the POR and BOR trips at a trim word, in volts."""
    levels = []
    for _, code in TRIPS.values():
        start = code - TRIP_SPAN
        levels += list((start + (np.arange(2 * TRIP_SPAN * TRIP_STEPS) + 0.5) / TRIP_STEPS) * CELL_LSB)
    levels = np.array(levels)
    codes = stepped_codes(folder, image, values, levels, word)
    half = len(levels) // 2
    found = {}
    for position, (name, (_, code)) in enumerate(TRIPS.items()):
        part = slice(position * half, (position + 1) * half)
        found[name] = transitions(levels[part], codes[part], [code])[code]
    return found


def trip_errors(found):
    """Error of each trip from its programmed threshold, in LSB."""
    return {name: (found[name] * 1e3 - TRIPS[name][0]) / (CELL_LSB * 1e3) for name in TRIPS}


def transition_errors(found):
    """Error of each trip from the ideal transition into its code, without the threshold rounding."""
    return {name: found[name] / CELL_LSB - TRIPS[name][1] for name in TRIPS}


def three_sigma(errors):
    """Mean, sigma and the larger magnitude of mean +- 3 sigma."""
    data = np.asarray(errors, dtype=float)
    if data.size < 2:
        raise MeasurementError("at least two samples are needed")
    mean, sigma = float(data.mean()), float(data.std(ddof=1))
    return mean, sigma, max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def sample_draws(values, samples, cmp_sigma_mv):
    """Parameters of the fixed-seed mismatch samples about one corner's nominal values.

    The draws do not depend on the corner, so a sample keeps its mismatch at
    every corner and temperature.
    """
    draw = np.random.default_rng(MISMATCH_SEED)
    return [mismatched(values, draw, cmp_sigma_mv) for _ in range(samples)]


def trip_spread(folder, image, draws, jobs):
    def one(index):
        return trip_errors(trip_levels(folder / f"sample{index:03d}" / "untrimmed", image, draws[index]))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        errors = list(pool.map(one, range(len(draws))))
    return {name: three_sigma([error[name] for error in errors]) for name in TRIPS}, errors


# ---------------------------------------------------------------------------
# trimmed trips
# ---------------------------------------------------------------------------
def tester_probe(folder, image, values, key):
    """probe(code, reads) of the tester's search on the model, noise on.

    The cell is forced to the sort level. Each probe is a run of its own with
    a noise seed drawn from the key, so the noise is fixed for a sample and
    differs between its probes.
    """
    seeds = np.random.default_rng(key)

    def probe(code, reads):
        seed = int(seeds.integers(1, 2**31 - 1))
        return held_codes(folder, image, values, SORT_LEVEL, trim_word(code), reads, seed)

    return probe


def trimmed_trips(folder, image, values, code):
    found = trip_levels(folder, image, values, trim_word(code))
    return {"trips_mv": {name: 1e3 * volts for name, volts in found.items()},
            "error_lsb": trip_errors(found), "transition_error_lsb": transition_errors(found)}


def trimmed_sample(folder, image, values, key):
    """The tester's search on one sample with noise on, then its trips at the code found, noise off."""
    code, at_end, probes = search(tester_probe(folder / "search", image, values, key))
    result = trimmed_trips(folder / "trimmed", image, values, code)
    return {"code": code, "rejected": bool(at_end), "probes": probes, **result}


def trimmed_spread(samples, key):
    """Mean, sigma and 3 sigma of each trip's error under key, over the samples not rejected."""
    kept = [sample[key] for sample in samples if not sample["rejected"]]
    return {name: three_sigma([errors[name] for errors in kept]) for name in TRIPS}


def transistor_code(corner):
    """Code found by the trimmed_trip bench on transistors, or a note of why there is none."""
    log = TRIMMED_TRIP / corner / "command.log"
    if not log.is_file():
        return None, f"no transistor record in {log}; run make trimmed-trip to compare"
    found = figures_of(log.read_text(errors="replace"))
    if "trim_code" not in found:
        return None, f"no trim_code figure in {log}"
    return int(round(found["trim_code"])), None


def compare_search(corners, trips):
    """The model's nominal trips beside the transistor search of make trip-levels."""
    print("corner   trip  model mV  transistor mV  difference mV  difference LSB")
    for corner in corners:
        path = SEARCH / f"{corner}.json"
        if not path.is_file():
            print(f"{corner:8s} no transistor search record in {path}; run make trip-levels to compare")
            continue
        search_record = json.loads(path.read_text())
        for name in TRIPS:
            model = trips[corner]["nominal_mv"][name]
            transistor = float(search_record[f"{name}_trip_mv"])
            difference = model - transistor
            trips[corner].setdefault("search_mv", {})[name] = transistor
            print(f"{corner:8s} {name:4s}  {model:8.2f}  {transistor:13.2f}  {difference:+13.2f}  "
                  f"{difference / (CELL_LSB * 1e3):+14.3f}")


def compare_codes(corners, trips):
    """The code of the model's search without mismatch beside the trimmed_trip bench's."""
    print("corner   model code  transistor code  within one code")
    for corner in corners:
        trimmed = trips[corner]["trimmed"]
        code, note = transistor_code(corner)
        trimmed["transistor_code"] = code
        if code is None:
            print(f"{corner:8s} {trimmed['nominal_code']:+10d}  {note}")
            continue
        trimmed["within_one_code"] = abs(code - trimmed["nominal_code"]) <= 1
        agrees = "yes" if trimmed["within_one_code"] else "NO"
        print(f"{corner:8s} {trimmed['nominal_code']:+10d}  {code:+15d}  {agrees}")


# ---------------------------------------------------------------------------
# trip record
# ---------------------------------------------------------------------------
def untrimmed_record(corner, image, values, draws, jobs):
    folder = RECORDS / "trips" / corner
    nominal = trip_levels(folder / "nominal" / "untrimmed", image, values)
    spread, errors = trip_spread(folder, image, draws, jobs)
    return {"nominal_mv": {name: volts * 1e3 for name, volts in nominal.items()},
            "nominal_error_lsb": trip_errors(nominal), "spread": spread, "samples": errors}


def trimmed_summary(nominal, samples):
    """Trips without mismatch, and the spread of the samples not rejected."""
    kept = ("code", "rejected", "error_lsb", "transition_error_lsb")
    return {"nominal_code": nominal["code"], "nominal_mv": nominal["trips_mv"],
            "nominal_error_lsb": nominal["error_lsb"],
            "nominal_transition_error_lsb": nominal["transition_error_lsb"],
            "codes": [sample["code"] for sample in samples],
            "rejected": [index for index, sample in enumerate(samples) if sample["rejected"]],
            "spread": trimmed_spread(samples, "error_lsb"),
            "transition_spread": trimmed_spread(samples, "transition_error_lsb"),
            "samples": [{key: sample[key] for key in kept} for sample in samples]}


def trimmed_record(corner, image, values, draws, jobs):
    folder = RECORDS / "trips" / corner
    nominal = trimmed_sample(folder / "nominal", image, values, (NOISE_SEED, 0, 0))

    def one(index):
        return trimmed_sample(folder / f"sample{index:03d}", image, draws[index], (NOISE_SEED, 1, index))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        samples = list(pool.map(one, range(len(draws))))
    return dict(trimmed_summary(nominal, samples), nominal_rejected=nominal["rejected"])


def drift_record(corner, image, values, draws, trimmed, jobs):
    """Trips at another temperature with the codes found at the trim corner, noise off."""
    folder = RECORDS / "trips" / corner
    code = trimmed["nominal_code"]
    nominal = {"code": code, **trimmed_trips(folder / "nominal" / "trimmed", image, values, code)}

    def one(index):
        code = trimmed["codes"][index]
        found = trimmed_trips(folder / f"sample{index:03d}" / "trimmed", image, draws[index], code)
        return {"code": code, "rejected": index in trimmed["rejected"], **found}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        samples = list(pool.map(one, range(len(draws))))
    return dict(trimmed_summary(nominal, samples), temperature_c=TEMPERATURES[corner])


def worst_of(records, key):
    """Largest 3-sigma figure under key over records and trips, with its record and trip."""
    return max((record[key][name][2], label, name) for label, record in records.items() for name in TRIPS)


def print_untrimmed(corner, record):
    for name in TRIPS:
        mean, deviation, worst = record["spread"][name]
        print(f"{corner:8s} {name:4s}  {record['nominal_mv'][name]:10.2f}  {record['nominal_error_lsb'][name]:+9.3f}  "
              f"{mean:+9.3f}  {deviation:9.3f}  {worst:11.3f}")


def print_trimmed(label, record):
    for name, (threshold, code) in TRIPS.items():
        rows = (("nominal_error_lsb", "spread", threshold),
                ("nominal_transition_error_lsb", "transition_spread", code * CELL_LSB * 1e3))
        for nominal_key, spread_key, reference in rows:
            mean, deviation, worst = record[spread_key][name]
            print(f"{label:8s} {name:4s}  {reference:7.2f}  {record[nominal_key][name]:+11.3f}  "
                  f"{mean:+9.3f}  {deviation:9.3f}  {worst:11.3f}")


def trips_record(corners, parameters, image, options):
    result = {}
    sigma = offset_sigma(options.offset_samples, options.jobs)
    print(f"comparator offset sigma = {sigma:.3f} mV ({options.offset_samples} cmp_offset samples, tt, extracted comparator and bias)")
    result["cmp_offset_sigma_mv"] = sigma
    draws = {corner: sample_draws(parameters[corner], options.samples, sigma) for corner in corners}

    # untrimmed
    result["trips"] = {corner: untrimmed_record(corner, image, parameters[corner], draws[corner], options.jobs)
                       for corner in corners}
    print(f"\nuntrimmed trips, model, noise off, {options.samples} samples")
    print("corner   trip  nominal mV  error LSB   mean LSB  sigma LSB  3-sigma LSB")
    for corner in corners:
        print_untrimmed(corner, result["trips"][corner])
    print()
    compare_search(corners, result["trips"])

    # trimmed at each corner
    for corner in corners:
        result["trips"][corner]["trimmed"] = trimmed_record(corner, image, parameters[corner], draws[corner],
                                                            options.jobs)
    trimmed = {corner: result["trips"][corner]["trimmed"] for corner in corners}
    print(f"\ntrimmed trips, model: the tester's search at {SORT_LEVEL * 1e3:.1f} mV with noise on, "
          f"then the trips with noise off, {options.samples} samples")
    print("corner   trip  from mV  nominal LSB   mean LSB  sigma LSB  3-sigma LSB")
    for corner in corners:
        print_trimmed(corner, trimmed[corner])
    print("\ncorner   codes found   rejected")
    for corner in corners:
        codes = trimmed[corner]["codes"]
        print(f"{corner:8s} {min(codes):+3d} to {max(codes):+3d}  {len(trimmed[corner]['rejected']):9d}")
    print()
    compare_codes(corners, result["trips"])
    worst, corner, name = worst_of(trimmed, "transition_spread")
    result["trimmed_worst_transition_lsb"] = worst
    print(f"\ntrimmed error at 3 sigma without the rounding: {worst:.3f} LSB at worst ({corner}, {name}), "
          f"goal {TRIMMED_GOAL} LSB")
    worst, corner, name = worst_of(trimmed, "spread")
    result["trimmed_worst_lsb"] = worst
    print(f"trimmed error at 3 sigma with the rounding: {worst:.3f} LSB at worst ({corner}, {name})")

    # over temperature
    if TRIM_CORNER not in corners or not options.drift_corners:
        print(f"\nno drift record: it needs the {TRIM_CORNER} corner and at least one drift corner")
        return result
    drift_corners = options.drift_corners.split(",")
    drift_parameters = corner_parameters(drift_corners, options.jobs, name="drift_parameters")
    result["drift_parameters"] = drift_parameters
    drift = {}
    for corner in drift_corners:
        corner_draws = sample_draws(drift_parameters[corner], options.samples, sigma)
        drift[corner] = drift_record(corner, image, drift_parameters[corner], corner_draws, trimmed[TRIM_CORNER],
                                     options.jobs)
    drift[TRIM_CORNER] = dict(trimmed[TRIM_CORNER], temperature_c=TEMPERATURES[TRIM_CORNER])
    result["drift"] = {"code_corner": TRIM_CORNER, "corners": drift}
    print(f"\ntrimmed trips over temperature, model, {TRIM_CORNER} process, each sample at the code found at "
          f"{TEMPERATURES[TRIM_CORNER]} C; the comparator's mismatch offset is taken as constant over temperature")
    print("temp     trip  from mV  nominal LSB   mean LSB  sigma LSB  3-sigma LSB")
    ordered = sorted(drift, key=lambda corner: TEMPERATURES[corner])
    for corner in ordered:
        print_trimmed(f"{TEMPERATURES[corner]:+d} C", drift[corner])
    worst, corner, name = worst_of(drift, "transition_spread")
    result["drift"]["worst_transition_lsb"] = worst
    print(f"\ntrimmed error at 3 sigma over temperature without the rounding: {worst:.3f} LSB at worst "
          f"({TEMPERATURES[corner]:+d} C, {name}), goal {DRIFT_GOAL} LSB")
    worst, corner, name = worst_of(drift, "spread")
    result["drift"]["worst_lsb"] = worst
    print(f"trimmed error at 3 sigma over temperature with the rounding: {worst:.3f} LSB at worst "
          f"({TEMPERATURES[corner]:+d} C, {name})")
    return result


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["transfer", "trips"])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--drift-corners", default=",".join(DRIFT_CORNERS), help="empty for none")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--offset-samples", type=int, default=30)
    options = parser.parse_args(argv)
    corners = options.corners.split(",")

    try:
        RECORDS.mkdir(parents=True, exist_ok=True)
        parameters = corner_parameters(corners, options.jobs)
        image = compile_model(RECORDS / "image")
        result = {"model": "real-number model, block parameters of each corner from model_records runs (runs/model_records.toml)",
                  "parameters": parameters}

        if options.record == "transfer":
            print("corner   max |DNL|  max |INL|  offset   gain error  missing codes   (LSB, model, noise off)")
            result["transfer"] = {}
            for corner in corners:
                curve, missing = transfer(corner, image, parameters[corner])
                result["transfer"][corner] = {key: np.asarray(value).tolist() for key, value in curve.items()}
                result["transfer"][corner]["missing"] = missing
                print(f"{corner:8s} {np.abs(curve['dnl']).max():9.3f}  {np.abs(curve['inl']).max():9.3f}  "
                      f"{curve['offset_lsb']:+6.3f}   {curve['gain_error_lsb']:+8.3f}   {len(missing)}")
        else:
            result |= trips_record(corners, parameters, image, options)

        (RECORDS / f"{options.record}.json").write_text(json.dumps(result, indent=1, default=float))
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
