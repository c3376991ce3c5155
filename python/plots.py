#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py    datasheet plots from bench waveforms
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from events import conversion_events, read_waveforms  # noqa: E402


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waveforms")
    parser.add_argument("target")
    parser.add_argument("--title", default="Normal mode, whole circuit, schematic, tt")
    options = parser.parse_args()
    function_plot(options.waveforms, options.target, options.title)


if __name__ == "__main__":
    main()
