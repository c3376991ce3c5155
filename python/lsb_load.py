#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lsb_load.py    extracted lsb-node capacitance of cap_dac
# ---------------------------------------------------------------------------
# Reads the cap_dac subcircuit that signoff wrote into the run folder and
# prints the two lsb budgets of the design review in fF.
import argparse
import os
import sys
from pathlib import Path

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
LSB_PLATES = {"plate2", "plate1", "plate0"}
MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(Exception):
    pass


def value(text):
    text = text.lower().split("=")[-1]
    try:
        return float(text)
    except ValueError:
        pass
    for suffix, scale in SUFFIXES.items():
        if text.endswith(suffix) or text.endswith(suffix + "f"):
            stem = text[:-len(suffix)] if text.endswith(suffix) else text[:-len(suffix) - 1]
            try:
                return float(stem) * scale
            except ValueError:
                break
    raise NetlistError(f"unreadable capacitance '{text}'")


def subcircuit(path, name="cap_dac"):
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise NetlistError(f"no complete subcircuit {name} in {path}")


def lsb_load(lines):
    """Capacitance of lsb to top and to fixed nodes, and the bridge's own fringe."""
    to_top = to_fixed = to_plates = 0.0
    units = 0
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            if MIM in words and words[1] == "lsb" and words[2] in LSB_PLATES:
                units += 1
            continue
        if kind != "C" or len(words) < 4:
            raise NetlistError(f"unexpected line: {line}")
        nodes, farads = set(words[1:3]), value(words[3])
        if "lsb" not in nodes or len(nodes) == 1:
            continue
        other = (nodes - {"lsb"}).pop()
        if other == "top":
            to_top += farads
        elif other in LSB_PLATES:
            to_plates += farads
        else:
            to_fixed += farads
    if units != 7:
        raise NetlistError(f"{units} LSB-side units on lsb, 7 expected")
    if to_plates == 0.0 or to_top == 0.0:
        raise NetlistError("cap_dac carries no extracted capacitance on lsb")
    return to_top, to_fixed, to_plates / units


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", help="netlist holding cap_dac (default: $SIGNOFF_DIR/cells.spice)")
    options = parser.parse_args(argv)
    path = options.netlist or Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    try:
        to_top, to_fixed, fringe = lsb_load(subcircuit(path))
    except (OSError, NetlistError) as error:
        print(f"lsb_load: {error}", file=sys.stderr)
        return 1

    # The bridge carries the same capm-edge fringe as every LSB-side unit does to
    # its own plate, so only the remainder sits beside the bridge.
    print(f"lsb_top_total_ff = {to_top * 1e15:.4f}")
    print(f"lsb_bridge_fringe_ff = {fringe * 1e15:.4f}")
    print(f"lsb_top_ff = {(to_top - fringe) * 1e15:.4f}")
    print(f"lsb_fixed_ff = {to_fixed * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
