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

CELL_LSB = lsb(1.5)                 # V at the cell pin
RECORDS = ROOT / "build" / "records"
SEARCH = ROOT / "build" / "trip_levels"       # make trip-levels
CORNERS = ["tt", "ss_cold", "ff_hot"]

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


# ---------------------------------------------------------------------------
# block parameters from the model_sndr bench
# ---------------------------------------------------------------------------
def corner_parameters(corners, jobs):
    """Runs model_sndr at the corners and returns {corner: parameter dict}."""
    out = RECORDS / "parameters"
    command = ["signoff", "sim", "signoff/ilitrip.toml", "model_sndr", "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (RECORDS / "parameters.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"model_sndr runs failed, see {RECORDS / 'parameters.log'}")
    found = {}
    for corner in corners:
        path = out / "spec" / "model_sndr" / corner / PARAMETER_FILE
        if not path.is_file():
            raise MeasurementError(f"{path} is missing after the model_sndr run")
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
def stepped_codes(folder, values, cell_levels):
    """The model's cell code at each held level, noise off, second code of each."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / PARAMETER_FILE
    quiet = dict(values, cmp_noise_uv=0.0)
    parameters.write_text("".join(line + "\n" for line in parameter_lines(quiet)))

    stimulus = folder / "stimulus.txt"
    with open(stimulus, "w") as output:
        output.write(f"0 {cell_levels[0]:.9f} 0 0 0\n")
        for index, volts in enumerate(cell_levels):
            when = FIRST_START + CONVERSION * 2 * index + CHANGE_DELAY
            output.write(f"{when * 1e9:.3f} {volts:.9f} 0 0 0\n")
        end = FIRST_START + CONVERSION * (2 * len(cell_levels) + 2)
        output.write(f"{end * 1e9:.3f} {cell_levels[-1]:.9f} 0 0 0\n")

    record = run_model(folder / "model.vvp", parameters, [f"+stimulus={stimulus}"])
    return second_codes(record, len(cell_levels))


def second_codes(record, count):
    codes = []
    for index in range(count):
        conversion = 2 * index + 2
        if conversion >= len(record):
            raise MeasurementError(f"the record ends before conversion {conversion}")
        number, time, channel, code = record[conversion]
        expected = FIRST_START + CONVERSION * conversion + EOC_DELAY
        if number != conversion or channel != 0 or abs(time - expected) > 2e-6:
            raise MeasurementError(f"conversion {conversion} at {time * 1e3:.4f} ms, "
                                   f"expected cell at {expected * 1e3:.4f} ms")
        codes.append(code)
    return np.array(codes)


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


def transfer(corner, values):
    levels = (np.arange(256 * TRANSFER_STEPS) + 0.5) * CELL_LSB / TRANSFER_STEPS
    codes = stepped_codes(RECORDS / "transfer" / corner, values, levels)
    edges = transitions(levels, codes, range(1, 256))
    result = linearity(edges)
    missing = sorted(set(range(256)) - set(int(c) for c in codes))
    return result, missing


# ---------------------------------------------------------------------------
# trip levels
# ---------------------------------------------------------------------------
def trip_levels(folder, values):
    """Cell voltages of the POR and BOR trips, in volts."""
    levels = []
    for _, code in TRIPS.values():
        start = code - TRIP_SPAN
        levels += list((start + (np.arange(2 * TRIP_SPAN * TRIP_STEPS) + 0.5) / TRIP_STEPS) * CELL_LSB)
    levels = np.array(levels)
    codes = stepped_codes(folder, values, levels)
    half = len(levels) // 2
    found = {}
    for position, (name, (_, code)) in enumerate(TRIPS.items()):
        part = slice(position * half, (position + 1) * half)
        found[name] = transitions(levels[part], codes[part], [code])[code]
    return found


def trip_errors(found):
    """Error of each trip from its programmed threshold, in LSB."""
    return {name: (found[name] * 1e3 - TRIPS[name][0]) / (CELL_LSB * 1e3) for name in TRIPS}


def three_sigma(errors):
    """Mean, sigma and the larger magnitude of mean +- 3 sigma."""
    data = np.asarray(errors, dtype=float)
    if data.size < 2:
        raise MeasurementError("at least two samples are needed")
    mean, sigma = float(data.mean()), float(data.std(ddof=1))
    return mean, sigma, max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def trip_spread(corner, values, samples, cmp_sigma_mv, jobs):
    draw = np.random.default_rng(MISMATCH_SEED)
    draws = [mismatched(values, draw, cmp_sigma_mv) for _ in range(samples)]

    def one(index):
        return trip_errors(trip_levels(RECORDS / "trips" / corner / f"sample{index:03d}", draws[index]))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        errors = list(pool.map(one, range(samples)))
    return {name: three_sigma([error[name] for error in errors]) for name in TRIPS}, errors


def compare_search(corners, trips):
    """The model's nominal trips beside the transistor search of make trip-levels."""
    print("corner   trip  model mV  transistor mV  difference mV  difference LSB")
    for corner in corners:
        path = SEARCH / f"{corner}.json"
        if not path.is_file():
            print(f"{corner:8s} no transistor search record in {path}; run make trip-levels to compare")
            continue
        search = json.loads(path.read_text())
        for name in TRIPS:
            model = trips[corner]["nominal_mv"][name]
            transistor = float(search[f"{name}_trip_mv"])
            difference = model - transistor
            trips[corner].setdefault("search_mv", {})[name] = transistor
            print(f"{corner:8s} {name:4s}  {model:8.2f}  {transistor:13.2f}  {difference:+13.2f}  "
                  f"{difference / (CELL_LSB * 1e3):+14.3f}")


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["transfer", "trips"])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--offset-samples", type=int, default=30)
    options = parser.parse_args(argv)
    corners = options.corners.split(",")

    try:
        RECORDS.mkdir(parents=True, exist_ok=True)
        parameters = corner_parameters(corners, options.jobs)
        image = compile_model(RECORDS / "image")
        for corner in corners:
            for folder in ("transfer", "trips"):
                (RECORDS / folder / corner).mkdir(parents=True, exist_ok=True)
        result = {"model": "real-number model, block parameters of each corner from model_sndr runs",
                  "parameters": parameters}

        if options.record == "transfer":
            print("corner   max |DNL|  max |INL|  offset   gain error  missing codes   (LSB, model, noise off)")
            result["transfer"] = {}
            for corner in corners:
                link_image(image, RECORDS / "transfer" / corner)
                curve, missing = transfer(corner, parameters[corner])
                result["transfer"][corner] = {key: np.asarray(value).tolist() for key, value in curve.items()}
                result["transfer"][corner]["missing"] = missing
                print(f"{corner:8s} {np.abs(curve['dnl']).max():9.3f}  {np.abs(curve['inl']).max():9.3f}  "
                      f"{curve['offset_lsb']:+6.3f}   {curve['gain_error_lsb']:+8.3f}   {len(missing)}")
        else:
            sigma = offset_sigma(options.offset_samples, options.jobs)
            print(f"comparator offset sigma = {sigma:.3f} mV ({options.offset_samples} cmp_offset samples, tt, schematic)")
            result["cmp_offset_sigma_mv"] = sigma
            result["trips"] = {}
            print("corner   trip  nominal mV  error LSB   mean LSB  sigma LSB  3-sigma LSB   (model, noise off)")
            for corner in corners:
                nominal_folder = RECORDS / "trips" / corner / "nominal"
                link_image(image, nominal_folder)
                nominal = trip_levels(nominal_folder, parameters[corner])
                nominal_errors = trip_errors(nominal)
                for index in range(options.samples):
                    link_image(image, RECORDS / "trips" / corner / f"sample{index:03d}")
                spread, errors = trip_spread(corner, parameters[corner], options.samples, sigma, options.jobs)
                result["trips"][corner] = {"nominal_mv": {k: v * 1e3 for k, v in nominal.items()},
                                           "nominal_error_lsb": nominal_errors,
                                           "spread": spread, "samples": errors}
                for name in TRIPS:
                    mean, deviation, worst = spread[name]
                    print(f"{corner:8s} {name:4s}  {nominal[name] * 1e3:10.2f}  {nominal_errors[name]:+9.3f}  "
                          f"{mean:+9.3f}  {deviation:9.3f}  {worst:11.3f}")
            compare_search(corners, result["trips"])

        (RECORDS / f"{options.record}.json").write_text(json.dumps(result, indent=1))
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


def link_image(image, folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model.vvp"
    if target.exists() or target.is_symlink():
        target.unlink()
    target.symlink_to(image)


if __name__ == "__main__":
    sys.exit(main())
