# ---------------------------------------------------------------------------
# kit.py    kit devices, layers and drawing helpers for the layout scripts
# ---------------------------------------------------------------------------
import argparse
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    raise SystemExit("layout: PDK_ROOT is not set (the folder that holds sky130A)")
CELL_LIBRARY = Path(PDK_ROOT) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"

LI, MET1, MET2, MET3, MET4 = (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)
MCON, VIA1, VIA2, VIA3 = (67, 44), (68, 44), (69, 44), (70, 44)
METALS = [LI, MET1, MET2, MET3, MET4]
# via below each metal level, with its cut size
VIAS = [None, (MCON, 0.17), (VIA1, 0.15), (VIA2, 0.2), (VIA3, 0.2)]
PADS = [0.29, 0.4, 0.4, 0.5, 0.5]


# ---------------------------------------------------------------------------
# Devices from the kit's generator
# ---------------------------------------------------------------------------
def generate(devices, folder):
    """Run Magic's generator once for each {name: (device, parameters)} into folder."""
    # Magic would reload a .mag left from an earlier run and fail on it
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):
        old.unlink()
    lines = []
    for name, (device, parameters) in devices.items():
        lines += [f"load {name} -silent", "box 0 0 0 0",
                  f"magic::gencell sky130::sky130_fd_pr__{device} {name} {parameters}",
                  f"save {name}", f"gds write {name}.gds"]
    script = folder / "make_devices.tcl"
    script.write_text("\n".join(lines + ["quit -noprompt", ""]))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc", script.name],
                   cwd=folder, check=True, stdout=subprocess.DEVNULL)


def load(library, folder, names):
    """The generated device cells, each centred inside a wrapper named after its file."""
    cells = {}
    for name in names:
        source = gdstk.read_gds(str(folder / f"{name}.gds"))
        inner = [cell for cell in source.cells if cell.name != name][0]
        for cell in source.cells:
            if cell.name != name:
                library.add(cell)
        cells[name] = inner
    return cells


def standard_cells(library, names):
    """Kit cells of sky130_fd_sc_hd, copied with their subcells."""
    source = gdstk.read_gds(str(CELL_LIBRARY))
    found = {cell.name: cell for cell in source.cells}
    cells = {}
    for name in names:
        cell = found[name]
        for dependency in [cell] + list(cell.dependencies(True)):
            if dependency.name not in {each.name for each in library.cells}:
                library.add(dependency)
        cells[name] = cell
    return cells


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def hwire(self, level, x0, x1, y, width):
        self.rect(METALS[level], x0, y - width / 2, x1, y + width / 2)

    def vwire(self, level, x, y0, y1, width):
        self.rect(METALS[level], x - width / 2, y0, x + width / 2, y1)

    def stack(self, x, y, low, high):
        """Pads on every level from low to high with the vias between them."""
        for level in range(low, high + 1):
            half = PADS[level] / 2
            self.rect(METALS[level], x - half, y - half, x + half, y + half)
        for level in range(low + 1, high + 1):
            layer, size = VIAS[level]
            self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y, rotation=0.0, x_reflection=False):
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=METALS[level][0], texttype=5))


class SquareDrawing(Drawing):
    """Wires with square ends, so that corners and pads overlap fully."""

    def hwire(self, level, x0, x1, y, width):
        super().hwire(level, min(x0, x1) - width / 2, max(x0, x1) + width / 2, y, width)

    def vwire(self, level, x, y0, y1, width):
        super().vwire(level, x, min(y0, y1) - width / 2, max(y0, y1) + width / 2, width)


def allocate(spans):
    """Tracks for {net: (x0, x1)}, nets sharing a track kept 1 um apart."""
    ends, track_of = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        free = [index for index, end in enumerate(ends) if x0 > end + 1.0]
        track_of[net] = free[0] if free else len(ends)
        if free:
            ends[free[0]] = x1
        else:
            ends.append(x1)
    return track_of, len(ends)


# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------
PICTURE_LAYERS = [((64, 20), "#d8d0a0", "n-well"), ((65, 20), "#6fbf6f", "diffusion"),
                  ((66, 20), "#d04040", "poly"), ((67, 20), "#a0a0a0", "li"),
                  ((68, 20), "#4060d0", "met1"), ((69, 20), "#d080d0", "met2"),
                  ((70, 20), "#60c0c0", "met3"), ((89, 44), "#e0a040", "capm"),
                  ((71, 20), "#806040", "met4")]


def write_windows(library, name, path, windows, size=(10, 7.5)):
    """One panel per (title, x0, y0, x1, y1) window. The first is an overview without
    labels, the others carry the top cell's own labels."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon

    flat = library[name].copy("picture").flatten()
    ratios = [(x1 - x0) / (y1 - y0) for _, x0, y0, x1, y1 in windows]
    figure, panels = plt.subplots(1, len(windows), figsize=size, dpi=110, squeeze=False,
                                  gridspec_kw={"width_ratios": ratios})
    panels = panels[0]
    for axes, (title, x0, y0, x1, y1) in zip(panels, windows):
        for (layer, datatype), colour, _ in PICTURE_LAYERS:
            for polygon in flat.get_polygons(layer=layer, datatype=datatype):
                (a, b), (c, d) = polygon.bounding_box()
                if c > x0 and a < x1 and d > y0 and b < y1:
                    axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                                           edgecolor="none", alpha=0.55))
        if axes is not panels[0]:
            for text in library[name].labels:
                if x0 < text.origin[0] < x1 and y0 < text.origin[1] < y1:
                    axes.annotate(text.text, text.origin, fontsize=5, ha="center")
        axes.set_xlim(x0, x1)
        axes.set_ylim(y0, y1)
        axes.set_aspect("equal")
        axes.set_title(title, fontsize=8)
        axes.set_xlabel("x (um)")
        axes.tick_params(labelsize=6)
    panels[0].set_ylabel("y (um)")
    figure.suptitle(f"{name} as drawn by layout/{name}.py", fontsize=9)
    figure.legend(handles=[Patch(color=c, alpha=0.55, label=n) for _, c, n in PICTURE_LAYERS],
                  loc="lower center", fontsize=6, ncol=len(PICTURE_LAYERS))
    figure.tight_layout(rect=(0, 0.04, 1, 0.97))
    figure.savefig(path)


def run(name, devices, folder, build, panels=(), size=(6.5, 7.5)):
    """A layout script's command: generate its devices, build the cell, and with
    --png draw the whole block and each (title, x0, y0, x1, y1) panel, where None
    stands for the block's own edge."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", action="store_true", help=f"also write doc/{name}_layout.png")
    arguments = parser.parse_args()
    generate(devices, folder)
    library = build()
    if arguments.png:
        edges = [value for corner in library[name].bounding_box() for value in corner]
        windows = [("whole block", *edges)]
        windows += [(title, *(edge if value is None else value for value, edge in zip(box, edges)))
                    for title, *box in panels]
        write_windows(library, name, ROOT / "doc" / f"{name}_layout.png", windows, size)
