"""Datasheet plots from a signoff run"""

import argparse
import hashlib
import sys
from pathlib import Path

import numpy as np

from . import measure
from .datasheet import CORNERS, DRAWN, DatasheetError, default_label, netlists, read_report

OUTPUT = Path(__file__).resolve().parent.parent / "doc"
MAX_BYTES = 100_000
BAND_HZ = (400e6, 950e6)
S11_LIMIT_DB = -10

# Control edges of bench/wake.inc
CC_SHORT_RELEASE_US = 2.0
FLAG_EN_RISE_US = 3.0

# Layers drawn, bottom to top, with their colours
LAYERS = [
    ((64, 20), "#d0d0ff", "nwell"), ((65, 20), "#40c040", "diff"), ((65, 44), "#80a060", "tap"),
    ((66, 20), "#ff4040", "poly"), ((67, 20), "#b060ff", "li"), ((68, 20), "#4080ff", "m1"),
    ((69, 20), "#ff60c0", "m2"), ((70, 20), "#40d0d0", "m3"), ((89, 44), "#ffa000", "capm"),
    ((71, 20), "#c0c040", "m4"),
]


# Data

def s11_db(path):
    """Frequency and |S11| in dB from the s11 bench's wrdata file."""
    frequency, (s11,) = measure.read_wrdata(path, 1, complex_values=True)
    magnitude = np.abs(s11)
    if np.any(magnitude <= 0):
        raise measure.MeasureError(f"{path}: S11 is zero at some frequency")
    return frequency, 20 * np.log10(magnitude)


def wake_traces(path):
    """Time in us, out2 - vcm_q in mV and flag in V from a wake bench's raw file."""
    vectors = measure.read_raw(path)
    time = measure.vector(vectors, "time")
    out2 = measure.vector(vectors, "out2") - measure.vector(vectors, "vcm_q")
    return time * 1e6, out2 * 1e3, measure.vector(vectors, "flag")


def check_layout(run, folder):
    """Refuse GDS files other than those that the run simulated."""
    inputs = read_report(Path(run) / "report.json").get("inputs", {})
    for block in DRAWN:
        path = Path(folder) / f"{block}.gds"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        recorded = inputs.get(f"build/layout/{block}.gds")
        if recorded is None:
            raise DatasheetError(f"the run records no build/layout/{block}.gds among its inputs")
        if hashlib.sha256(path.read_bytes()).hexdigest() != recorded:
            raise DatasheetError(f"{path} differs from the GDS that the run simulated")


def layout_shapes(path):
    """Bounding box and polygons by layer of a GDS file's top cell, flattened."""
    import gdstk

    top = gdstk.read_gds(str(path)).top_level()
    if len(top) != 1:
        raise DatasheetError(f"{path}: {len(top)} top cells, not one")
    box = top[0].bounding_box()
    if box is None:
        raise DatasheetError(f"{path}: the top cell is empty")
    shapes = {}
    for polygon in top[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return box, shapes


# Drawing

def save(figure, path, description):
    figure.savefig(path, metadata={"Description": description})
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"plots: wrote {path} ({size} bytes)")


def plot_s11(run, label, path):
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100, layout="constrained")
    for corner in CORNERS:
        frequency, s11 = s11_db(Path(run) / "spec" / "s11" / corner / "s11.txt")
        axes.plot(frequency / 1e6, s11, label=corner)
    axes.axvspan(*(edge / 1e6 for edge in BAND_HZ), color="0.9", zorder=0)
    axes.axhline(S11_LIMIT_DB, color="k", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path, f"S11 at rf_in through the DC block and the 300 fF pad at tt, ss and ff, with the band shaded "
                       f"and the -10 dB limit dotted. s11 bench ({netlists(run, 's11')}), {label}.")
    pyplot.close(figure)


def plot_wake(run, label, path):
    from matplotlib import pyplot

    time, out2, flag = wake_traces(Path(run) / "spec" / "wake_403" / "tt" / "wake.raw")
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 3.4), dpi=100, layout="constrained",
                                             height_ratios=(2, 1))
    upper.plot(time, out2, linewidth=0.7)
    upper.set_ylabel("out2 - vcm_q (mV)")
    lower.plot(time, flag, linewidth=0.7, color="C3")
    lower.set_ylabel("flag (V)")
    lower.set_xlabel("Time (us)")
    for axes in (upper, lower):
        for when in (CC_SHORT_RELEASE_US, FLAG_EN_RISE_US):
            axes.axvline(when, color="0.5", linestyle=":", linewidth=1)
        axes.grid(alpha=0.3)
    save(figure, path, f"out2 about vcm_q and the flag at tt with -40 dBm at 403 MHz. cc_short falls at 2 us and "
                       f"flag_en rises at 3 us (dotted). wake_403 bench ({netlists(run, 'wake_403')}), {label}.")
    pyplot.close(figure)


def plot_core(run, label, folder, path):
    from matplotlib import pyplot
    from matplotlib.collections import PolyCollection

    check_layout(run, folder)
    cells = {block: layout_shapes(Path(folder) / f"{block}.gds") for block in DRAWN}
    widths = [box[1][0] - box[0][0] for box, _ in cells.values()]
    height = max(box[1][1] - box[0][1] for box, _ in cells.values())

    # Give every panel the same height and widths in proportion, so one micron is the same length in each
    figure, panels = pyplot.subplots(1, len(cells), figsize=(8, 8 * height / sum(widths) + 0.6), dpi=100,
                                     layout="constrained", width_ratios=widths)
    for axes, (block, (box, shapes)) in zip(panels, cells.items()):
        for key, colour, _ in LAYERS:
            if key in shapes:
                axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=0.6))
        axes.set_xlim(box[0][0], box[1][0])
        axes.set_ylim(box[0][1], box[0][1] + height)
        axes.set_aspect("equal")
        axes.set_title(f"{block}, {box[1][0] - box[0][0]:.0f} x {box[1][1] - box[0][1]:.0f} um", fontsize=9)
        axes.set_xticks([])
        axes.set_yticks([])
    save(figure, path, f"The drawn lna, detector and bias at one scale, from the GDS files that the {label} "
                       f"simulated.")
    pyplot.close(figure)


# Command line

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pocwake.plots", description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/pocwake", help="signoff results folder of pocwake")
    parser.add_argument("--label", help="the run's name in the captions, by default from its inputs and git")
    parser.add_argument("--layout", help="folder of the drawn blocks' GDS, by default build/layout beside the run")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(arguments)

    import matplotlib
    matplotlib.use("Agg")
    run, out = Path(arguments.run), Path(arguments.out)
    layout = Path(arguments.layout) if arguments.layout else run.parent.parent / "layout"
    try:
        label = arguments.label or default_label(run)
        print(f"plots: {run}, '{label}'")
        plot_s11(run, label, out / "s11.png")
        plot_wake(run, label, out / "wake_403.png")
        plot_core(run, label, layout, out / "layout_core.png")
    except (DatasheetError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
