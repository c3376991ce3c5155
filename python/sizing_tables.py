#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sizing_tables.py    gm/ID, switch and driver tables from ngspice
# ---------------------------------------------------------------------------
# The tables in python/tables/ are this script's output. Run `make tables` to
# make them again. Each corner uses the kit's combined model library, as
# signoff does.

import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    raise SystemExit("sizing_tables: PDK_ROOT is not set (the folder that holds sky130A)")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TABLES = Path(__file__).resolve().parent / "tables"

# name, process, vdd, temperature (the three locked corners)
CORNERS = [
    ("tt", "tt", 1.8, 27),
    ("ss_cold", "ss", 1.62, -20),
    ("ff_hot", "ff", 1.98, 85),
]

LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0]
GMID_WIDTH = 5.0
SWITCH_WIDTHS = [0.42, 1.0, 2.0]
SWITCH_LENGTH = 0.15
SWITCH_INPUTS = [0.0, 0.3, 0.6, 0.9, 1.2]
DRIVERS = ["inv_1", "buf_1", "buf_2", "buf_4"]
LOADS_FF = [5, 20, 100, 500]


# ---------------------------------------------------------------------------
# ngspice runner
# ---------------------------------------------------------------------------
def run_deck(text, folder):
    deck = Path(folder) / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"ngspice failed on {deck}")
    return result.stdout


def read_columns(path):
    """wrdata writes x,y pairs for every vector; keep x once and every y."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        values = [float(v) for v in fields]
        rows.append([values[0]] + values[1::2])
    return rows


def diffusion(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def preamble(process, temp):
    return f"tables\n.lib {LIBRARY} {process}\n.temp {temp}\n.option scale=1e-6\n"


# ---------------------------------------------------------------------------
# gm/ID at |vds| = 0.9 V
# ---------------------------------------------------------------------------
def gmid_rows(corner, process, vdd, temp, folder):
    lines = [preamble(process, temp), "Vd d 0 0.9", "Vg g 0 0", "Vdp dp 0 0.9", "Vgp gp 0 0"]
    vectors = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"XN{index} d g 0 0 sky130_fd_pr__nfet_01v8 w={GMID_WIDTH} l={length} {diffusion(GMID_WIDTH)}")
        # pfet with source at 0.9 V above drain and gate, body at source
        lines.append(f"XP{index} 0 gn{index} dp dp sky130_fd_pr__pfet_01v8 w={GMID_WIDTH} l={length} {diffusion(GMID_WIDTH)}")
        lines.append(f"Egp{index} gn{index} 0 dp gp 1")
        for device in ("n", "p"):
            model = "nfet_01v8" if device == "n" else "pfet_01v8"
            path = f"@m.x{device}{index}.msky130_fd_pr__{model}"
            vectors += [f"{path}[id]", f"{path}[gm]", f"{path}[gds]"]
    lines.append(".save " + " ".join(vectors))
    lines.append(".control")
    lines.append("dc Vg 0.1 1.2 0.025")
    lines.append(f"wrdata n.txt {' '.join(v for v in vectors if '.xn' in v)}")
    lines.append("dc Vgp 0.1 1.2 0.025")
    lines.append(f"wrdata p.txt {' '.join(v for v in vectors if '.xp' in v)}")
    lines.append(".endc\n.end\n")
    run_deck("\n".join(lines), folder)

    rows = []
    for device, file in (("nfet_01v8", "n.txt"), ("pfet_01v8", "p.txt")):
        for values in read_columns(Path(folder) / file):
            vgs = values[0]
            for index, length in enumerate(LENGTHS):
                drain, gm, gds = (abs(x) for x in values[1 + 3 * index: 4 + 3 * index])
                if drain < 1e-15:
                    continue
                rows.append([corner, device, length, round(vgs, 4), 0.9,
                             f"{drain / GMID_WIDTH * 1e6:.5g}", f"{gm / drain:.4g}", f"{gds / drain:.4g}"])
    return rows


# ---------------------------------------------------------------------------
# switch on-resistance, gates at the rails
# ---------------------------------------------------------------------------
def switch_rows(corner, process, vdd, temp, folder):
    lines = [preamble(process, temp), f"Vdd vdd 0 {vdd}", "Vin a 0 0"]
    names = []
    for index, width in enumerate(SWITCH_WIDTHS):
        for kind in ("nfet", "pfet", "tg"):
            tag = f"{kind}{index}"
            lines.append(f"Vb{tag} b{tag} a 0.01")
            if kind in ("nfet", "tg"):
                lines.append(f"XN{tag} b{tag} vdd a 0 sky130_fd_pr__nfet_01v8 w={width} l={SWITCH_LENGTH} {diffusion(width)}")
            if kind in ("pfet", "tg"):
                lines.append(f"XP{tag} b{tag} 0 a vdd sky130_fd_pr__pfet_01v8 w={width} l={SWITCH_LENGTH} {diffusion(width)}")
            names.append((kind, width, f"i(Vb{tag})"))
    lines.append(".control")
    lines.append(f"dc Vin {SWITCH_INPUTS[0]} {SWITCH_INPUTS[-1]} 0.3")
    lines.append(f"wrdata ron.txt {' '.join(n[2] for n in names)}")
    lines.append(".endc\n.end\n")
    run_deck("\n".join(lines), folder)

    rows = []
    for values in read_columns(Path(folder) / "ron.txt"):
        for index, (kind, width, _) in enumerate(names):
            current = abs(values[1 + index])
            ron = 0.01 / current / 1e3 if current > 0 else float("inf")
            rows.append([corner, kind, width, SWITCH_LENGTH, round(values[0], 3), f"{ron:.4g}"])
    return rows


# ---------------------------------------------------------------------------
# standard-cell driver delay, 20 ns input edge
# ---------------------------------------------------------------------------
def driver_rows(corner, process, vdd, temp, folder):
    lines = [preamble(process, temp), f".include {CELLS}", f"Vdd vdd 0 {vdd}",
             f"Vsource source 0 pulse(0 {vdd} 100n 20n 20n 980n 2u)",
             "* the cells under test see a real gate edge, not the source ramp",
             "Xedge source 0 0 vdd vdd in sky130_fd_sc_hd__buf_2"]
    measures = []
    for cell in DRIVERS:
        for load in LOADS_FF:
            tag = f"{cell}_{load}"
            lines.append(f"X{tag} in 0 0 vdd vdd y{tag} sky130_fd_sc_hd__{cell}")
            lines.append(f"Cl{tag} y{tag} 0 {load}f")
            inverting = cell.startswith("inv")
            rise_out, fall_out = ("fall", "rise") if inverting else ("rise", "fall")
            half = vdd / 2
            lines.append(f".meas tran r_{tag} trig v(in) val={half} rise=1 targ v(y{tag}) val={half} {rise_out}=1")
            lines.append(f".meas tran f_{tag} trig v(in) val={half} fall=1 targ v(y{tag}) val={half} {fall_out}=1")
            measures.append((cell, load, tag, inverting))
    lines.append(".tran 0.1n 2.2u")
    lines.append(".end\n")
    output = run_deck("\n".join(lines), folder)

    found = {}
    for line in output.split("\n"):
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and (parts[0].startswith("r_") or parts[0].startswith("f_")):
            found[parts[0]] = float(parts[1])
    rows = []
    for cell, load, tag, inverting in measures:
        # input rise gives tphl on an inverter and tplh on a buffer
        on_rise, on_fall = found[f"r_{tag}"], found[f"f_{tag}"]
        tplh, tphl = (on_fall, on_rise) if inverting else (on_rise, on_fall)
        rows.append([corner, cell, load, f"{tplh * 1e9:.4g}", f"{tphl * 1e9:.4g}"])
    return rows


# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------
def write_table(name, columns, rows):
    TABLES.mkdir(exist_ok=True)
    with open(TABLES / name, "w", newline="") as handle:
        handle.write("# generated by python/sizing_tables.py from ngspice runs at the locked corners\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def main():
    gmid, switches, drivers = [], [], []
    with tempfile.TemporaryDirectory() as scratch:
        for corner, process, vdd, temp in CORNERS:
            folder = Path(scratch) / corner
            folder.mkdir()
            gmid += gmid_rows(corner, process, vdd, temp, folder)
            switches += switch_rows(corner, process, vdd, temp, folder)
            drivers += driver_rows(corner, process, vdd, temp, folder)
    write_table("gmid.csv", ["corner", "device", "l_um", "vgs_v", "vds_v", "id_ua_per_um",
                             "gm_id_per_v", "gds_id_per_v"], gmid)
    write_table("switch_ron.csv", ["corner", "device", "w_um", "l_um", "vin_v", "ron_kohm"], switches)
    write_table("driver_delay.csv", ["corner", "cell", "load_ff", "tplh_ns", "tphl_ns"], drivers)
    print(f"gmid {len(gmid)} rows, switch_ron {len(switches)} rows, driver_delay {len(drivers)} rows")


if __name__ == "__main__":
    main()
