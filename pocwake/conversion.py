"""Detector conversion against trim code"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import ngspice, trim

CORNERS = ("tt", "ss", "ff")
# Nominal current a side at code 0 and for each step of code, from a 5 uA bias line
BASE_UA = 1.875
STEP_UA = 0.625
CARRIER_KEYS = tuple(f"{carrier / 1e6:.0f}" for carrier in trim.CARRIERS)
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
CONFIG = ngspice.ROOT / "signoff" / "pocwake.toml"


def read_figures(text, corner):
    """Conversion and noise of every code from the output of one trim bench run."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"the trim run at {corner} printed {name} = {value}, not a number") from None
    table = {}
    for code in trim.CODES:
        names = [f"conv_{key}_mv_c{code}" for key in CARRIER_KEYS] + [f"noise_uv_c{code}"]
        missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
        if missing:
            raise ValueError(f"the trim run at {corner} printed no finite {', '.join(missing)}")
        table[code] = {name.rsplit("_c", 1)[0]: figures[name] for name in names}
    if "best_code" not in figures or figures["best_code"] not in trim.CODES:
        raise ValueError(f"the trim run at {corner} printed no best_code from 0 to 7")
    return table, int(figures["best_code"])


def revision(root=ngspice.ROOT):
    """The commit that the runs came from, or a warning that the tree had changes."""
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                            capture_output=True, text=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if status.returncode or head.returncode or status.stdout.strip():
        return "uncommitted tree, to be rerun at commit"
    return f"commit {head.stdout.strip()}"


def extracted_blocks(config=CONFIG):
    """Blocks of the trim bench that the configuration simulates from their extraction."""
    settings = tomllib.loads(Path(config).read_text())
    trim_cells = next(bench["cell"] for bench in settings.get("bench", []) if bench["name"] == "trim")
    return [cell["name"] for cell in settings.get("cell", []) if cell.get("extracted") and cell["name"] in trim_cells]


def interior(code):
    return code not in (min(trim.CODES), max(trim.CODES))


def markdown(tables, chosen, source, extracted):
    netlists = (f"{', '.join(extracted)} extracted, the others schematic" if extracted else "schematics")
    corners_inside = [corner for corner in CORNERS if interior(chosen[corner])]
    if len(corners_inside) == len(CORNERS):
        verdict = "The maximum lies inside the code range at all three corners, so the codes bracket it over the bias line's spread."
    else:
        outside = ", ".join(corner for corner in CORNERS if corner not in corners_inside)
        verdict = f"The maximum falls on the edge of the code range at {outside}, so the codes do not bracket it there."
    lines = [
        "# Detector conversion against trim code", "",
        "The detector and its replica each carry a current that the trim code sets from the bias line. Code k gives "
        f"{BASE_UA:g} + {STEP_UA:g} k uA a side on a 5 uA line. The conversion of the 700 kHz tone peaks at one "
        "current. Below it the baseband pole of the diode and the carrier filter cuts the tone, and above it the "
        "diode leaves weak inversion. The trim bench picks the code of largest conversion at the weaker carrier, "
        "and only its choice at tt is committed (bench/trim_code.inc).", "",
        "The bias line moves by -31 and +45 percent over the corners, so the runs at ss and ff show where the "
        f"maximum goes when the line moves. The bench chose code {chosen['tt']} at tt, {chosen['ss']} at ss and "
        f"{chosen['ff']} at ff. {verdict}", "",
        "## Run", "",
        "The bench drives the LNA, the detector pair and gain1 from a 50 ohm source at -40 dBm with 50% modulation "
        "at 700 kHz, and it measures the tone at rep_out - det_out over two periods after 0.7 us. This file and "
        "conversion.png are generated, so rerun `make conversion` rather than edit them.", "",
        "| Command | Netlists | Revision |", "|---|---|---|",
        f"| `signoff sim signoff/pocwake.toml trim --corner X` at tt, ss and ff (`make conversion`) | {netlists} | {source} |",
        "",
        "## Conversion", "",
        "You read the tone amplitude at rep_out - det_out in mV peak. The chosen code at each corner is marked "
        "with an asterisk.", "",
        "| Code | Current (uA) | " + " | ".join(f"{key} MHz {corner}" for key in CARRIER_KEYS for corner in CORNERS) + " |",
        "|---|---|" + "---|" * (len(CARRIER_KEYS) * len(CORNERS))]
    for code in trim.CODES:
        cells = [f"{tables[corner][code][f'conv_{key}_mv']:.2f}{'*' if chosen[corner] == code else ''}"
                 for key in CARRIER_KEYS for corner in CORNERS]
        lines.append(f"| {code} | {BASE_UA + STEP_UA * code:.3f} | " + " | ".join(cells) + " |")
    lines += ["", "## Pair noise", "",
              "The noise is an estimate from .noise, in uV rms at rep_out - det_out from 100 kHz to 2 MHz. The "
              "lowest code is the noisiest, because the diodes' noise grows as the current falls, so you set the "
              "chain's gain from code 0.", "",
              "| Code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for code in trim.CODES:
        lines.append(f"| {code} | " + " | ".join(f"{tables[corner][code]['noise_uv']:.1f}" for corner in CORNERS) + " |")
    lines += ["", "![Conversion against trim code](conversion.png)", ""]
    return "\n".join(lines)


def plot(tables, path, source):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=90)
    codes = list(trim.CODES)
    for corner, colour in zip(CORNERS, ("black", "tab:blue", "tab:red")):
        for key, style in zip(CARRIER_KEYS, ("-", "--")):
            values = [tables[corner][code][f"conv_{key}_mv"] for code in codes]
            axes.plot(codes, values, style, color=colour, marker="o", markersize=3, label=f"{corner}, {key} MHz")
    axes.set_xlabel("trim code")
    axes.set_ylabel("tone at rep_out - det_out (mV peak)")
    axes.set_title(f"trim bench, -40 dBm, {source}", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="center", bbox_to_anchor=(0.5, 0.36))
    figure.tight_layout()
    figure.savefig(path)
    print(f"conversion: wrote {path}", file=sys.stderr)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs=3, help="printed output of the trim bench at tt, ss and ff")
    parser.add_argument("--markdown", default="doc/conversion.md")
    parser.add_argument("--png", default="doc/conversion.png")
    options = parser.parse_args(arguments)

    # Read the three runs
    tables, chosen = {}, {}
    for corner, run in zip(CORNERS, options.runs):
        print(f"conversion: reading {run} for {corner}", file=sys.stderr)
        tables[corner], chosen[corner] = read_figures(Path(run).read_text(), corner)

    # Write the table and the plot
    source = revision()
    Path(options.markdown).write_text(markdown(tables, chosen, source, extracted_blocks()))
    print(f"conversion: wrote {options.markdown} ({source})", file=sys.stderr)
    plot(tables, options.png, source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
