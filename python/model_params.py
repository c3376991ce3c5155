#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_params.py    block runs that set the model's parameters
# ---------------------------------------------------------------------------
import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from events import read_waveforms  # noqa: E402
from measure import MeasurementError  # noqa: E402
from spice_run import bench_body, environment, run_spice  # noqa: E402

PARAMETER_FILE = "model_params.txt"
CODES = 256
BITS = 8
TRIM_CODES = range(-15, 16)
TRIM_STEP_FIGURES = ["step_min_mv", "step_max_mv", "wrong_sign_steps", "range_up_mv", "range_down_mv",
                     "minus_zero_mv"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# ---------------------------------------------------------------------------
# array run plan
# ---------------------------------------------------------------------------
# Three samplings of the input, each followed by code slots of 30 us read
# 26.7 us in, the shorter clock phase. The first sampling holds half scale
# through code 0, each bit alone and code 0 again, so the top node stays
# within 0.45 V of vcm and the second code 0 gives the hold droop. The other
# two give the sampling gain from near both ends of the range.
SLOT = 30e-6
READ = 26.7e-6
EDGE = 20e-9
SAMPLE_TIME = 60e-6
TOP_LEAD = 2e-6            # sample_top opens this long before sample
SAMPLINGS = [
    (0.45, [0] + [1 << bit for bit in range(BITS)] + [0]),
    (0.05, [0]),
    (0.85, [CODES - 1]),
]


def array_plan():
    """(sampling start, sample_top fall, sample fall, vin, [(slot start, code)]) for each sampling."""
    plan, start = [], 0.0
    for vin, codes in SAMPLINGS:
        top_fall = start + SAMPLE_TIME
        sample_fall = top_fall + TOP_LEAD
        slots = [(sample_fall + SLOT * index, code) for index, code in enumerate(codes)]
        plan.append((start, top_fall, sample_fall, vin, slots))
        start = sample_fall + SLOT * len(codes)
    return plan, start


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {level}" for time, level in points) + ")"


def level_pwl(intervals, high="{vdd}", low="0"):
    """A logic drive high over each (start, stop) interval, with 20 ns edges."""
    points = [(0.0, low)]
    for start, stop in intervals:
        if start <= 0.0:
            points = [(0.0, high)]
        else:
            points += [(start, low), (start + EDGE, high)]
        points += [(stop, high), (stop + EDGE, low)]
    return pwl(points)


def array_deck(root):
    plan, end = array_plan()
    sampling = [(start, sample_fall) for start, _, sample_fall, _, _ in plan]
    top = [(start, top_fall) for start, top_fall, _, _, _ in plan]
    vin_points = []
    for start, _, _, vin, _ in plan:
        vin_points += [(start, vin)] if start <= 0.0 else [(start, vin_points[-1][1]), (start + EDGE, vin)]

    lines = [f"Vinput            vin_source     0  {pwl(vin_points)}",
             f"Vsample_top_drive sample_top_in  0  {level_pwl(top)}",
             f"Vsample_drive     sample_in      0  {level_pwl(sampling)}"]
    for bit in range(BITS - 1, -1, -1):
        high = [(slot, slot + SLOT) for *_, slots in plan for slot, code in slots if code >> bit & 1]
        lines.append(f"Vd{bit}_drive  d{bit}_in  0  {level_pwl(high)}")
    lines.append(f".include {root}/benches/array.inc")

    control = [".control", "set numdgt=10", "option method=gear", "save v(top) v(vin) v(vcm) v(vref)",
               f"tran 200n {end * 1e6:.3f}u"]
    for index, (_, top_fall, _, _, slots) in enumerate(plan):
        control.append(f"meas tran vin_sampled{index} find v(vin) at={(top_fall - 0.1e-6) * 1e6:.4f}u")
        for number, (slot, _) in enumerate(slots):
            control.append(f"meas tran top_{index}_{number} find v(top) at={(slot + READ) * 1e6:.4f}u")
    control += [f"meas tran vcm_held find v(vcm) at={(plan[0][4][0][0] + READ) * 1e6:.4f}u",
                f"meas tran vref_held find v(vref) at={(plan[0][4][-1][0] + READ) * 1e6:.4f}u",
                ".endc"]
    return "\n".join(lines + control)


def array_parameters(figures):
    """Bit weights, sampling gain and top-node offset from the array run's readings."""
    plan, _ = array_plan()
    reading = {}
    for index, (_, top_fall, _, _, slots) in enumerate(plan):
        for number, (slot, code) in enumerate(slots):
            reading[index, number] = (slot + READ, code, number_of(figures, f"top_{index}_{number}"))
    vcm = number_of(figures, "vcm_held")
    vref = number_of(figures, "vref_held")
    sampled = [number_of(figures, f"vin_sampled{index}") for index in range(len(plan))]

    # hold droop of the first sampling, taken as linear between its two code 0 readings
    first = [reading[0, number] for number in range(len(plan[0][4]))]
    (start, _, top_start), (stop, _, top_stop) = first[0], first[-1]
    drift = (top_stop - top_start) / (stop - start)
    steps = [(first[bit + 1][2] - drift * (first[bit + 1][0] - start)) - top_start for bit in range(BITS)]

    # straight line of the top node at code 0 against the sampled input
    points = []
    for index, (*_, slots) in enumerate(plan):
        for number, (_, code) in enumerate(slots):
            if index == 0 and number > 0:
                continue
            moved = sum(step for bit, step in enumerate(steps) if code >> bit & 1)
            points.append((sampled[index], reading[index, number][2] - vcm - moved))
    slope, intercept, residual = line_fit(points)
    gain = -slope
    if not gain > 0:
        raise MeasurementError(f"the top node does not fall with the sampled input (slope {slope:g})")
    lsb_step = gain * vref / CODES
    return {
        "weights": [step / lsb_step for step in steps],
        "sampling_gain": gain,
        "top_offset_mv": 1e3 * intercept,
        "sampling_residual_lsb": residual / lsb_step,
        "hold_drift_lsb_per_ms": 1e-3 * drift / lsb_step,
    }


def line_fit(points):
    """Least-squares line through (x, y) points: slope, intercept, largest residual."""
    if len(points) < 2:
        raise MeasurementError("a line needs two points")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise MeasurementError("the points of a line share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    intercept = mean_y - slope * mean_x
    residual = max(abs(y - intercept - slope * x) for x, y in points)
    return slope, intercept, residual


# ---------------------------------------------------------------------------
# divider and reference
# ---------------------------------------------------------------------------
# The cell channel from pin to mux output over the converter's range, and the
# reference pin loaded by the board's 200 kOhm potentiometer.
DIVIDER_DECK = """\
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
Vsupply      vdd       0         {vdd}
Vselect      select_s  0         0
Rselect      select_s  select    1k
Vpot_src     vpot_s    0         {vref/2}
Rpot         vpot_s    vpot      50k
Vcell_src    cell_s    0         0.75
Rcell        cell_s    vcell     10
Xdivider     vcell     tap       0        divider
Xmux         tap       vpot      select   vin       vdd  0  input_mux
Cwire        vin       0         10f
Vref_src     vref_s    0         {vref}
Rref         vref_s    vref      100
Rpot_track   vref      0         200k
.control
set numdgt=10
dc Vcell_src 0.05 1.45 0.01
set wr_vecnames
set wr_singlescale
wrdata divider_sweep.txt v(vcell) v(vin) v(vref)
.endc"""


def divider_parameters(path, vref):
    columns = read_waveforms(path, ["vcell", "vin", "vref"])
    cell, tap = columns["vcell"], columns["vin"]
    if len(cell) < 10 or max(cell) - min(cell) < 0.5:
        raise MeasurementError(f"{path}: the cell sweep is too short")

    # gain through the origin, least squares over the sweep
    gain = float(np.dot(cell, tap) / np.dot(cell, cell))
    worst = float(np.abs(tap - gain * cell).max())
    droop = vref - columns["vref"][0]
    return {"divider_gain": gain, "divider_residual_lsb": worst / (vref / CODES), "vref_droop_mv": 1e3 * droop}


# ---------------------------------------------------------------------------
# offset trim
# ---------------------------------------------------------------------------
# The trim_step bench prints the comparator's trip at every code in the
# convention of cmp_offset, v(inn) - v(inp), which falls as the code rises.
def trim_shift_name(code):
    if code < 0:
        return f"trim_shift_minus{-code}_mv"
    if code > 0:
        return f"trim_shift_plus{code}_mv"
    return "trim_shift_0_mv"


def trim_bench_name(code):
    return f"offset_{'m' if code < 0 else 'p' if code > 0 else ''}{abs(code)}_mv"


def trim_parameters(figures):
    """Threshold shift of each code from code 0, and the bench's step figures."""
    offsets = {code: number_of(figures, trim_bench_name(code)) for code in TRIM_CODES}
    shifts = {trim_shift_name(code): offsets[code] - offsets[0] for code in TRIM_CODES}
    steps = {name: number_of(figures, name) for name in TRIM_STEP_FIGURES}
    return shifts, steps


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
def number_of(figures, name):
    if name not in figures:
        raise MeasurementError(f"no figure {name} was printed")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is not finite")
    return value


def figures_of(text):
    """{name: value} of the 'name = number' lines of a log; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return found


def check_extracted(netlist):
    """The array in the netlist must be the extracted one, which alone carries wiring capacitors."""
    text = Path(netlist).read_text(errors="replace")
    match = re.search(r"(?ims)^\.subckt\s+cap_dac\b(.*?)^\.ends", text)
    if not match:
        raise MeasurementError(f"{netlist} holds no cap_dac")
    wiring = re.findall(r"(?im)^c\S*\s+\S+\s+\S+\s+(\S+)", match[1])
    if not wiring:
        raise MeasurementError(f"the cap_dac in {netlist} has no wiring capacitors, so it is not the extracted array")
    return sum(float(value) for value in wiring)


# ---------------------------------------------------------------------------
# parameter file
# ---------------------------------------------------------------------------
def parameter_lines(values, trim=True):
    """Lines of the parameter file; without trim the model runs at code 0 only."""
    names = ["divider_gain", "sampling_gain"] + [f"weight{bit}" for bit in range(BITS - 1, -1, -1)]
    names += ["top_offset_mv", "cmp_offset_mv", "cmp_noise_uv", "vref", "vcm", "vref_droop_mv"]
    if trim:
        names += [trim_shift_name(code) for code in TRIM_CODES]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    width = max(len(name) for name in names)
    return [f"{name:<{width}s} = {values[name]:.9g}" for name in names]


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        values[match[1]] = float(match[2])
    return values


def extract(folder, header, netlist, vref, vcm, trim=True):
    wiring = check_extracted(netlist)

    text = run_spice(folder, "array", "model parameters: top-node steps of the extracted array",
                     array_deck(ROOT), header, netlist)
    array = array_parameters(figures_of(text))

    text = run_spice(folder, "cmp_offset", "model parameters: comparator offset",
                     bench_body(ROOT / "benches/cmp_offset.sp", ROOT), header, netlist)
    offset = figures_of(text)

    text = run_spice(folder, "cmp_noise", "model parameters: comparator noise estimate",
                     bench_body(ROOT / "benches/cmp_noise.sp", ROOT), header, netlist)
    noise = figures_of(text)

    # The trim table costs a trim_step run, so it is made only for the records
    # that trim the model; the benches in CI run it at code 0.
    shifts, steps = {}, {}
    if trim:
        text = run_spice(folder, "trim_step", "model parameters: comparator trip at every trim code",
                         bench_body(ROOT / "benches/trim_step.sp", ROOT), header, netlist)
        shifts, steps = trim_parameters(figures_of(text))

    run_spice(folder, "divider", "model parameters: divider gain and reference droop", DIVIDER_DECK, header, netlist)
    divider = divider_parameters(folder / "divider_sweep.txt", vref)

    values = {
        "divider_gain": divider["divider_gain"],
        "sampling_gain": array["sampling_gain"],
        "top_offset_mv": array["top_offset_mv"],
        "cmp_offset_mv": number_of(offset, "offset_mv"),
        "cmp_noise_uv": number_of(noise, "noise_uv"),
        "vref": vref,
        "vcm": vcm,
        "vref_droop_mv": divider["vref_droop_mv"],
        **shifts,
    }
    for bit, weight in enumerate(array["weights"]):
        values[f"weight{bit}"] = weight
    extra = {
        "array_wiring_ff": 1e15 * wiring,
        "sampling_residual_lsb": array["sampling_residual_lsb"],
        "hold_drift_lsb_per_ms": array["hold_drift_lsb_per_ms"],
        "divider_residual_lsb": divider["divider_residual_lsb"],
        "cmp_preamp_gain": number_of(noise, "preamp_gain"),
        **{f"trim_{name}": value for name, value in steps.items()},
    }
    return values, extra


def main(argv=None):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models and corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--trim", action="store_true", help="also the trim table, from a trim_step run")
    options = parser.parse_args(argv)

    try:
        folder = Path(options.dir or environment("SIGNOFF_DIR")).resolve()
        header = Path(options.header or environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(options.netlist or environment("SIGNOFF_NETLIST")).resolve()
        vref = float(environment("SIGNOFF_VREF"))
        vcm = float(environment("SIGNOFF_VCM"))
        values, extra = extract(folder / "params", header, netlist, vref, vcm, options.trim)
        lines = parameter_lines(values, options.trim)
    except (MeasurementError, ValueError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1

    (folder / PARAMETER_FILE).write_text("\n".join(lines) + "\n")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = usage.ru_utime + usage.ru_stime - start.ru_utime - start.ru_stime
    print("\n".join(lines))
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    print("cmp_noise_uv is an estimate from .noise, because ngspice devices make no noise in a transient")
    print(f"param_cpu_s = {spent:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
