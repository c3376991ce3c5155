#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py    SNDR and DC agreement of the real-number model
# ---------------------------------------------------------------------------
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from bench_post import full_scale, levels  # noqa: E402
from events import REQUIRED, conversion_events, read_waveforms  # noqa: E402
from measure import FULL_SCALE_CELL, MeasurementError, lsb, sndr_db  # noqa: E402
from model_params import PARAMETER_FILE, read_parameters  # noqa: E402
from spice_run import bench_body, run_spice  # noqa: E402

SOURCES = ["model/ilitrip_afe.sv", "model/ilitrip_model.sv", "rtl/ilitrip_ctrl.sv", "model/tb_model_record.sv"]
SEED = 1

# record of the model_sndr row
SINE_HZ = 120.0
SINE_AMPLITUDE = 0.7        # V at the cell pin, 1.4 V p-p
SINE_OFFSET = 0.75
SAMPLE_RATE = 1250.0        # conversions per second at 15 kHz
CODES = 4096
SKIP = 2                    # the first EOC only loads the straps

SAME_CONVERSION = 0.1e-3    # s, model and transistor EOCs closer than this are one conversion
DC_DECK = "benches/dc_levels.sp"
EOC_LINE = re.compile(r"^eoc (\d+) (\S+) ([01]) (\d+)$")


# ---------------------------------------------------------------------------
# model runs
# ---------------------------------------------------------------------------
def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *(str(ROOT / name) for name in SOURCES)],
                          capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise MeasurementError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    return image


def run_model(image, parameters, extra, seed=SEED, folder=None):
    """Record of one model run in folder (default: the image's), with the noise seed given."""
    folder = folder or image.parent
    command = ["vvp", "-n", str(image), f"+model_params={parameters}", f"+model_seed={seed}", *extra]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise MeasurementError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return parse_record(done.stdout)


def parse_record(text):
    """(index, eoc time in s, channel, code) for each 'eoc' line of a model run."""
    record = []
    for line in text.splitlines():
        if not line.startswith("eoc"):
            continue
        match = EOC_LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"unreadable model line {line!r}")
        index, time, channel, code = int(match[1]), float(match[2]) * 1e-9, int(match[3]), int(match[4])
        if code > 255 or (record and index != record[-1][0] + 1):
            raise MeasurementError(f"model line out of order or out of range: {line!r}")
        record.append((index, time, channel, code))
    if not record:
        raise MeasurementError("the model printed no conversion")
    return record


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------
def ideal_record(count=CODES):
    """Ideal 8-bit quantizer of the model_sndr sine, sampled from phase zero."""
    times = np.arange(count) / SAMPLE_RATE
    volts = SINE_OFFSET + SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_HZ * times)
    return np.clip(np.floor(volts / FULL_SCALE_CELL * 256), 0, 255)


def sine_codes(record):
    codes = [code for index, _, channel, code in record if index >= SKIP and channel == 0]
    if len(codes) != CODES or len(record) != SKIP + CODES:
        raise MeasurementError(f"{len(codes)} cell codes recorded, {CODES} expected")
    return np.array(codes, dtype=float)


def sndr(folder, parameters):
    image = compile_model(folder)
    record = run_model(image, parameters, [f"+codes={CODES}", f"+skip={SKIP}", f"+sine_hz={SINE_HZ}",
                                           f"+sine_amplitude={SINE_AMPLITUDE}", f"+sine_offset={SINE_OFFSET}"])
    measured = sndr_db(sine_codes(record))
    ideal = sndr_db(ideal_record())
    print(f"sndr_db = {measured:.3f}")
    print(f"ideal_sndr_db = {ideal:.3f}")
    print(f"sndr_loss_db = {ideal - measured + 0.0:.3f}")


# ---------------------------------------------------------------------------
# agreement at the DC levels
# ---------------------------------------------------------------------------
def write_stimulus(path, columns, vdd):
    """The transistor run's pin levels and test_ch, as lines for the record testbench, trim at 0."""
    with open(path, "w") as output:
        for time, cell, pot, channel in zip(columns["time"], columns["vcell"], columns["vpot"], columns["test_ch"]):
            output.write(f"{time * 1e9:.3f} {cell:.7f} {pot:.7f} {int(channel > vdd / 2)} 0\n")


def model_position(volts, channel, parameters):
    """Input-referred quantizer position of the model for a pin level, in LSB of the model's own reference."""
    gain = parameters["sampling_gain"]
    vin = volts if channel else parameters["divider_gain"] * volts
    reference = parameters["vref"] - 1e-3 * parameters["vref_droop_mv"]
    shift = 1e-3 * (parameters["cmp_offset_mv"] - parameters["top_offset_mv"])
    return (gain * vin + shift) / (gain * reference / 256)


def compare_levels(groups, record, parameters):
    """Rows (channel, volts, transistor code, model code, model error) at the second code of each level."""
    rows = []
    for channel, volts, members in groups:
        if len(members) < 2:
            continue
        event = members[1]
        matches = [code for _, time, model_channel, code in record
                   if abs(time - event.time) < SAME_CONVERSION and model_channel == channel]
        if len(matches) != 1:
            raise MeasurementError(f"no model conversion matches the one at {event.time * 1e3:.3f} ms")
        error = model_position(volts, channel, parameters) - volts / lsb(full_scale(channel))
        rows.append((channel, volts, event.code, matches[0], error))
    return rows


def worst_difference(rows):
    if not rows:
        raise MeasurementError("no level to compare")
    return max(abs(model - transistor) for _, _, transistor, model, _ in rows)


def agreement(folder, parameters, header, netlist, vdd, expected_levels):
    transistor = folder / "transistor"
    run_spice(transistor, "dc_levels", "model agreement: dc_levels on transistors",
              bench_body(ROOT / DC_DECK, ROOT), header, netlist)
    columns = read_waveforms(transistor / "dc_levels.txt", REQUIRED + ["vcell", "vpot", "test_ch"])
    groups = levels(columns, conversion_events(columns))

    stimulus = folder / "model" / "stimulus.txt"
    image = compile_model(stimulus.parent)
    write_stimulus(stimulus, columns, vdd)
    record = run_model(image, parameters, [f"+stimulus={stimulus}"])

    values = read_parameters(parameters)
    rows = compare_levels(groups, record, values)
    if len(rows) != expected_levels:
        raise MeasurementError(f"{len(rows)} DC levels with two codes, {expected_levels} expected")
    print("level         pin mV  transistor  model  model error (LSB)")
    for channel, volts, transistor_code, model_code, error in rows:
        print(f"level {'pot ' if channel else 'cell'}  {volts * 1e3:9.1f}  {transistor_code:10d}  {model_code:5d}  {error:+8.3f}")
    print(f"max_diff_lsb = {worst_difference(rows)}")


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["sndr", "agreement"])
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--levels", type=int, default=8)
    options = parser.parse_args(argv)

    try:
        folder = Path(options.dir or os.environ.get("SIGNOFF_DIR") or ".").resolve()
        parameters = folder / PARAMETER_FILE
        if not parameters.is_file():
            raise MeasurementError(f"{parameters} is missing; model_params.py writes it")
        if options.bench == "sndr":
            sndr(folder / "model", parameters)
        else:
            header = os.environ.get("SIGNOFF_HEADER")
            netlist = os.environ.get("SIGNOFF_NETLIST")
            if not header or not netlist:
                raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
            vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
            if not vdd > 0:
                raise MeasurementError("SIGNOFF_VDD must be set")
            agreement(folder, parameters, Path(header).resolve(), Path(netlist).resolve(), vdd, options.levels)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = usage.ru_utime + usage.ru_stime - start.ru_utime - start.ru_stime
    print(f"{options.bench}_cpu_s = {spent:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
