#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py    datasheet plots from bench waveforms and model records
# ---------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from events import conversion_events, read_waveforms  # noqa: E402
from measure import FULL_SCALE_CELL, blackman_harris, sndr_db  # noqa: E402
from model_bench import CODES, SAMPLE_RATE, parse_record, sine_codes  # noqa: E402

RECORDS = Path(__file__).resolve().parents[1] / "build" / "records"
CORNER_NAMES = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, -20 C", "ff_hot": "ff, 1.98 V, 85 C"}


def function_plot(source, target, title):
    columns = read_waveforms(source)
    events = conversion_events(columns)
    time = columns["time"] * 1e3

    figure, (cell, reset, codes) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    cell.plot(time, columns["vcell"], color="tab:blue")
    for threshold, name in ((0.8, "POR 800 mV"), (0.91, "BOR 910 mV")):
        cell.axhline(threshold, color="grey", linestyle=":", linewidth=1)
        cell.text(time[-1], threshold, name, ha="right", va="bottom", fontsize=7)
    cell.set_ylabel("vcell (V)")

    reset.plot(time, columns["soft_rst_n"], color="tab:red", label="soft_rst_n")
    reset.plot(time, columns["eoc"] * 0.5, color="tab:grey", linewidth=0.6, label="eoc")
    reset.set_ylabel("logic (V)")
    reset.legend(loc="upper left", fontsize=7)

    pot = [event for event in events if event.channel == 1]
    codes.step([event.time * 1e3 for event in pot], [event.code for event in pot], where="post",
               color="tab:green", label="out, potentiometer")
    codes.set_ylabel("code")
    codes.set_xlabel("time (ms)")
    codes.legend(loc="lower right", fontsize=7)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


# ---------------------------------------------------------------------------
# model records
# ---------------------------------------------------------------------------
def linearity_plot(transfer, target):
    figure, (dnl, inl) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    for corner, curve in transfer.items():
        codes = np.arange(1, 256)
        dnl.plot(codes[:-1] + 0.5, curve["dnl"], linewidth=0.8, label=CORNER_NAMES.get(corner, corner))
        inl.plot(codes, curve["inl"], linewidth=0.8)
    dnl.set_ylabel("DNL (LSB)")
    dnl.legend(loc="upper right", fontsize=7)
    inl.set_ylabel("INL, endpoint (LSB)")
    inl.set_xlabel("code")
    inl.set_xlim(0, 256)
    figure.suptitle("Cell channel transfer curve, model with block parameters, noise off", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def spectrum_plot(corner, target):
    log = RECORDS / "parameters" / "spec" / "model_records" / corner / "model" / "model.log"
    codes = sine_codes(parse_record(log.read_text()))
    window = blackman_harris(codes.size)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    full_scale = (np.abs(np.fft.rfft(128 * np.sin(2 * np.pi * 12 * np.arange(CODES) / CODES) * window)) ** 2).max()
    level = 10 * np.log10(np.maximum(power / full_scale, 1e-15))
    frequency = np.arange(power.size) * SAMPLE_RATE / codes.size

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(frequency[1:], level[1:], linewidth=0.6, color="tab:blue")
    axis.set_xlim(0, SAMPLE_RATE / 2)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"120 Hz, 1.4 V p-p at the cell pin, {CODES} codes, 4-term Blackman-Harris\n"
                   f"model at {corner}: SNDR {sndr_db(codes):.2f} dB", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def trip_plot(trips, drift, target):
    """Untrimmed and trimmed trip error per corner, and the trimmed error at the ends of the temperature range."""
    thresholds = {"por": (800.0, 137), "bor": (910.0, 155)}
    lsb_mv = FULL_SCALE_CELL / 256 * 1e3
    extra = [corner for corner in sorted(drift, key=lambda name: drift[name]["temperature_c"]) if corner not in trips]
    labels = list(trips) + [f"tt, {drift[corner]['temperature_c']:+d} C" for corner in extra]

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for axis, (name, (threshold, code)) in zip(axes, thresholds.items()):
        first = {"untrimmed": True, "trimmed": True, "transistors": True}

        def bar(position, record, nominal, key, color):
            mean, sigma, _ = record["spread"][name]
            label = f"{key}, mean +- 3 sigma" if first[key] else None
            axis.errorbar(position, mean, yerr=3 * sigma, fmt="none", ecolor=color, capsize=3, label=label)
            axis.plot(position, nominal, "o", color=color, markersize=4)
            first[key] = False

        for position, (corner, trip) in enumerate(trips.items()):
            bar(position - 0.15, trip, trip["nominal_error_lsb"][name], "untrimmed", "tab:blue")
            if "trimmed" in trip:
                bar(position + 0.15, trip["trimmed"], trip["trimmed"]["nominal_error_lsb"][name], "trimmed", "tab:orange")
            if "search_mv" in trip:
                error = (trip["search_mv"][name] - threshold) / lsb_mv
                axis.plot(position - 0.15, error, "x", color="tab:red", markersize=7,
                          label="transistors, no mismatch" if first["transistors"] else None)
                first["transistors"] = False
        for position, corner in enumerate(extra, start=len(trips)):
            bar(position + 0.15, drift[corner], drift[corner]["nominal_error_lsb"][name], "trimmed", "tab:orange")

        axis.axhline((code * lsb_mv - threshold) / lsb_mv, color="tab:green", linestyle="--", linewidth=0.8,
                     label="transition into the threshold code")
        for limit in (-3, 3):
            axis.axhline(limit, color="grey", linestyle=":", linewidth=1)
        axis.set_xticks(range(len(labels)), labels, fontsize=7, rotation=30)
        axis.set_title(f"{name.upper()} {threshold:.0f} mV", fontsize=9)
    axes[0].set_ylabel("trip error (LSB)")
    axes[0].legend(loc="lower left", fontsize=6)
    figure.suptitle("Trip error of the model, dots without mismatch, limit 3 LSB before trim", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def records_plots(folder, spectrum_corner):
    transfer = json.loads((RECORDS / "transfer.json").read_text())["transfer"]
    trip_record = json.loads((RECORDS / "trips.json").read_text())
    linearity_plot(transfer, Path(folder) / "model_linearity.png")
    spectrum_plot(spectrum_corner, Path(folder) / "model_spectrum.png")
    trip_plot(trip_record["trips"], trip_record.get("drift", {}).get("corners", {}), Path(folder) / "trip_error.png")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="plot", required=True)
    function = commands.add_parser("function")
    function.add_argument("waveforms")
    function.add_argument("target")
    function.add_argument("--title", default="Normal mode, whole circuit, schematic, tt")
    records = commands.add_parser("records")
    records.add_argument("--folder", default="doc")
    records.add_argument("--spectrum-corner", default="ss_cold")
    options = parser.parse_args()
    if options.plot == "function":
        function_plot(options.waveforms, options.target, options.title)
    else:
        records_plots(options.folder, options.spectrum_corner)


if __name__ == "__main__":
    main()
