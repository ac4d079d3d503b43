"""Datasheet tables from a signoff run"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "datasheet.md"
CONFIG = ROOT / "signoff" / "pocwake.toml"
PENDING = ROOT / "signoff" / "pending"

CORNERS = ("tt", "ss", "ff")
BLOCKS = ("lna", "detector", "gain1", "gain2", "slicer", "bias")
DRAWN = ("lna", "detector", "bias")
MODEL_BENCHES = ("model", "model_law")
LOGIC_BENCHES = {
    "seq_bench": "RTL in Icarus, cocotb bench",
    "seq_reset": "RTL in Icarus",
    "seq_flow": "routed sequencer (OpenROAD, sky130_fd_sc_hd)",
}
NOT_PRODUCED = "not produced by this run"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by the project$", re.M)
SUBCKT_LINE = re.compile(r"^\.subckt (\w+)", re.M | re.I)
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Rising minus falling threshold of the slicer in mV, from its own bench outside CI (doc/design_notes.rst)

# Figures beside the rows, which no limit holds
FURTHER = [
    ("Carrier at lna_out, -40 dBm at 403 MHz", "wake_403.lna_out_mv", "mV peak"),
    ("Carrier at lna_out, -40 dBm at 915 MHz", "wake_915.lna_out_mv", "mV peak"),
    ("Carrier at lna_out, -40 dBm at 950 MHz", "wake_950.lna_out_mv", "mV peak"),
    ("Carrier at lna_out, -46 dBm at 915 MHz", "sens_46.lna_out_mv", "mV peak"),
    ("Smaller lobe of out2 about vcm_q, -40 dBm at 403 MHz", "wake_403.out2_mv", "mV"),
    ("Smaller lobe of out2 about vcm_q, -40 dBm at 915 MHz", "wake_915.out2_mv", "mV"),
    ("Smaller lobe of out2 about vcm_q, -40 dBm at 950 MHz", "wake_950.out2_mv", "mV"),
    ("Smaller lobe of out2 about vcm_q, -46 dBm at 915 MHz", "sens_46.out2_mv", "mV"),
    ("Power-down current of the analog blocks", "current.powerdown_ua", "uA"),
    ("LNA output impedance at the carrier", "lna_ac.zout_ohm", "ohm"),
    ("gain1 high-pass corner", "gain_stability.g1_hp_khz", "kHz"),
    ("gain1 low-pass corner, loaded by gain2", "gain_stability.g1_lp_mhz", "MHz"),
    ("gain2 high-pass corner", "gain_stability.g2_hp_khz", "kHz"),
    ("gain2 low-pass corner, loaded by the slicer", "gain_stability.g2_lp_mhz", "MHz"),
    ("gain1 loop unity-gain frequency", "gain_stability.gain1_unity_mhz", "MHz"),
    ("gain2 loop unity-gain frequency", "gain_stability.gain2_unity_mhz", "MHz"),
    ("Detector tone at the committed code, 403 MHz, trim bench", "trim.conv_403_mv", "mV"),
    ("Detector tone at the committed code, 950 MHz, trim bench", "trim.conv_950_mv", "mV"),
    ("Detector pair noise at the committed code, estimate from .noise", "trim.pair_noise_uv", "uV rms"),
]


class DatasheetError(ValueError):
    pass


# Reading a run

def read_values(path):
    """Per-row figures of values.csv, as {row: {where: (value, unit, netlist)}}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text} is not finite")
        if where in values.get(row, {}):
            raise DatasheetError(f"{path}:{number}: {row} at {where} appears twice")
        values.setdefault(row, {})[where] = (value, unit, netlist)
    return values


def read_table(path):
    """Rows of table.md by their about text, each a dict of the table's columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_row(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_row(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        rows[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return rows


def split_row(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"not a table row: {line[:60]}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report or "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path}: holds no verdict or spec check")
    return report


def read_figures(text, source="log"):
    """Figures printed as 'name = number'. A name printed twice keeps its last value."""
    figures = {}
    for name, word in FIGURE_LINE.findall(text):
        try:
            value = float(word)
        except ValueError:
            raise DatasheetError(f"{source}: {name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{source}: {name} = {word} is not finite")
        figures[name] = value
    return figures


def run_folder(run, bench, where):
    return Path(run) / "spec" / bench / where.replace(" ", "_")


def bench_figures(run, bench, where):
    """Everything that one bench run printed, or None where the run holds no such folder."""
    folder = run_folder(run, bench, where)
    if not folder.is_dir():
        return None
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            figures.update(read_figures(path.read_text(errors="replace"), str(path)))
    return figures


def cells_simulated(text):
    """Project blocks of a cells.spice, split into extracted and schematic."""
    extracted = set(EXTRACTED_LINE.findall(text))
    present = [name for name in SUBCKT_LINE.findall(text) if name in BLOCKS]
    return ([name for name in BLOCKS if name in present and name in extracted],
            [name for name in BLOCKS if name in present and name not in extracted])


def netlists(run, bench):
    """What a bench really simulated, from the cells.spice of its first corner."""
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    folder = Path(run) / "spec" / bench
    cells = sorted(folder.glob("*/cells.spice")) if folder.is_dir() else []
    if not cells:
        return "Verilog-A model" if bench in MODEL_BENCHES else NOT_PRODUCED
    extracted, schematic = cells_simulated(cells[0].read_text(errors="replace"))
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted")
    if schematic:
        parts.append(f"{', '.join(schematic)} schematic")
    text = "; ".join(parts) or "kit cells only"
    if bench == "model":
        return f"Verilog-A model against {text}, from which it is fitted"
    if bench == "model_law":
        return f"Verilog-A model, fitted from {text}"
    return text


# Project files

def read_config(path):
    """Rows and benches of a configuration, its included file first, each row with its source file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    settings = tomllib.loads(path.read_text())
    rows, benches = [], {}
    # Includes are named from the project's root, one level above signoff/
    if "include" in settings:
        included, _ = read_config(path.resolve().parent.parent / settings["include"])
        rows += [dict(row, locked=True) for row in included]
    rows += [dict(row, locked=row.get("locked", False)) for row in settings.get("spec", [])]
    for bench in settings.get("bench", []):
        benches[bench["name"]] = bench
    for row in rows:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise DatasheetError(f"{path}: a row lacks its name or BENCH.NAME figure")
    return rows, benches


def read_pending(path):
    """Entries of the pending list as (key, reason)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise DatasheetError(f"{path}:{number}: {words[0]} has no reason")
        entries.append((words[0], words[1].strip()))
    return entries


def conversion_revision(text):
    """The revision that doc/conversion.md names in its run table."""
    found = re.findall(r"\| (commit [0-9a-f]{7,40}|uncommitted tree[^|]*?) \|", text)
    if len(found) != 1:
        raise DatasheetError("doc/conversion.md names no single revision in its run table")
    return found[0]


def png_description(path):
    """The Description text that pocwake.plots stores in each PNG it writes."""
    from PIL import Image

    path = Path(path)
    if not path.is_file():
        return None
    with Image.open(path) as image:
        return image.info.get("Description")


def default_label(run, root=ROOT):
    """Name a run by the commit whose files match its recorded inputs, or call it an uncommitted tree."""
    report = read_report(Path(run) / "report.json")
    head = git(root, "rev-parse", "--short", "HEAD").decode().strip()
    differing = 0
    for name, digest in report.get("inputs", {}).items():
        if name.startswith("build/"):
            continue
        try:
            content = git(root, "show", f"HEAD:{name}")
        except DatasheetError:
            differing += 1
            continue
        differing += hashlib.sha256(content).hexdigest() != digest
    if differing:
        return f"signoff run in {run}, on an uncommitted tree ({differing} inputs differ from commit {head})"
    return f"signoff run in {run}, whose inputs match commit {head}"


def git(root, *arguments):
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True)
    if done.returncode:
        raise DatasheetError(f"git {' '.join(arguments)} failed")
    return done.stdout


# Figures

def number(value):
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def spread(by_corner, expected):
    """Least, typical and greatest of the expected corners, with the corners that the run left out.

    Each of least and greatest is (value, corner) or None, and typical is the tt value or None.
    """
    present = {corner: by_corner[corner] for corner in expected if corner in by_corner}
    missing = [corner for corner in expected if corner not in by_corner]
    if not present:
        return None, None, None, missing
    least = min(present.items(), key=lambda item: item[1])
    greatest = max(present.items(), key=lambda item: item[1])
    return (least[1], least[0]), present.get("tt"), (greatest[1], greatest[0]), missing


def row_values(values, name):
    """Corner figures of one row, and its mismatch samples apart."""
    corners, samples = {}, []
    for where, (value, _, _) in values.get(name, {}).items():
        if " sample " in where:
            samples.append(value)
        else:
            corners[where] = value
    return corners, samples


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return " and ".join(parts) or "no limit"


def status_text(status):
    """signoff's status without its netlist label, which the Netlists column replaces."""
    return re.sub(r" on the (schematic|layout|model)", "", status)


def expected_corners(row):
    return [corner for corner in row.get("corners", CORNERS)]


def cells(spread_result, single):
    """Min, typ and max cells of a table row."""
    least, typical, greatest, missing = spread_result
    if single:
        corner = single[0]
        value = typical if corner == "tt" else (least[0] if least else None)
        return "n/a", (f"{number(value)} ({corner})" if value is not None else NOT_PRODUCED), "n/a"
    low = f"{number(least[0])} ({least[1]})" if least else NOT_PRODUCED
    high = f"{number(greatest[0])} ({greatest[1]})" if greatest else NOT_PRODUCED
    mid = number(typical) if typical is not None else NOT_PRODUCED
    return low, mid, high


def conditions(expected, missing, samples=0):
    text = "tt, ss, ff" if list(expected) == list(CORNERS) else f"{', '.join(expected)} only"
    if samples:
        text = f"{samples} mismatch samples at tt"
    if missing and len(missing) < len(expected):
        text += f"; {', '.join(missing)} {NOT_PRODUCED}"
    return text


# Tables

def characteristics(rows, values, table, run):
    lines = ["| Row | Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Bench | Netlists |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        about = row.get("about", row["name"])
        found = table.get(about)
        corners, samples = row_values(values, row["name"])
        expected = expected_corners(row)
        unit = row.get("unit", "")
        status = status_text(found["Status"]) if found else NOT_PRODUCED
        if row.get("stretch") and "stretch" not in status:
            status += " (stretch)"
        if bench in LOGIC_BENCHES:
            low, mid, high = "n/a", (number(corners["tt"]) if "tt" in corners else NOT_PRODUCED), "n/a"
            where = "logic, no analog corner"
        elif samples:
            low, mid, high = (f"{number(min(samples))}", "n/a", f"{number(max(samples))}")
            where = conditions(expected, [], len(samples))
        else:
            result = spread(corners, expected)
            low, mid, high = cells(result, expected if len(expected) == 1 else None)
            where = conditions(expected, result[3])
        lines.append(f"| {row['name']} | {about} | {where} | {low} | {mid} | {high} | {unit} | "
                     f"{found['Limit'] if found else limit_text(row)} | {status} | {bench} | {netlists(run, bench)} |")
    return lines


def further(run):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Bench | Netlists |",
             "|---|---|---|---|---|---|---|---|"]
    for parameter, figure, unit in FURTHER:
        bench, name = figure.split(".")
        by_corner = {}
        for corner in CORNERS:
            printed = bench_figures(run, bench, corner)
            if printed and name in printed:
                by_corner[corner] = printed[name]
        ran = [corner for corner in CORNERS if run_folder(run, bench, corner).is_dir()] or list(CORNERS)
        result = spread(by_corner, ran)
        low, mid, high = cells(result, ran if len(ran) == 1 else None)
        lines.append(f"| {parameter} | {conditions(ran, result[3])} | {low} | {mid} | {high} | {unit} | {bench} | "
                     f"{netlists(run, bench)} |")
    return lines


def hysteresis_mv(run, corner):
    """The slicer's rise less its fall, as the model_law bench fitted them at the corner, or None."""
    printed = bench_figures(run, "model_law", corner)
    if not printed or "slicer_rise_mv" not in printed or "slicer_fall_mv" not in printed:
        return None
    return printed["slicer_rise_mv"] - printed["slicer_fall_mv"]


def noise(run):
    lines = ["| Corner | Noise at the slicer, worst code (mV rms, estimate) | Worst code | Least over the codes (mV rms) "
             "| Hysteresis (mV, model_law fit) | Hysteresis / noise | margin_sigma |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        printed = bench_figures(run, "noise", corner)
        window = hysteresis_mv(run, corner)
        shown = number(window) if window is not None else NOT_PRODUCED
        codes = {name[-3:]: value for name, value in (printed or {}).items() if re.fullmatch(r"noise_mv_[01]{3}", name)}
        if not printed or "slicer_noise_mv" not in printed or len(codes) != 8:
            lines.append(f"| {corner} | {NOT_PRODUCED} | | | {shown} | | "
                         f"{number(printed['margin_sigma']) if printed and 'margin_sigma' in printed else NOT_PRODUCED} |")
            continue
        worst = max(codes, key=codes.get)
        noise_mv = printed["slicer_noise_mv"]
        margin = number(printed["margin_sigma"]) if "margin_sigma" in printed else NOT_PRODUCED
        ratio = f"{window / noise_mv:.1f}" if window is not None else NOT_PRODUCED
        lines.append(f"| {corner} | {number(noise_mv)} | {int(worst, 2)} | {number(min(codes.values()))} | "
                     f"{shown} | {ratio} | {margin} |")
    return lines


def model(run, rows):
    """The model benches' netlists, then every figure that they printed at tt."""
    benches = ["| Bench | Netlists |", "|---|---|"]
    lines = ["| Figure | Value at tt |", "|---|---|"]
    row_figures = {row["figure"] for row in rows}
    for bench in MODEL_BENCHES:
        benches.append(f"| {bench} | {netlists(run, bench)} |")
        printed = bench_figures(run, bench, "tt")
        if printed is None:
            lines.append(f"| {bench}.* | {NOT_PRODUCED} |")
            continue
        if not printed:
            lines.append(f"| {bench}.* | the run printed no figure |")
        for name, value in printed.items():
            mark = " (row)" if f"{bench}.{name}" in row_figures else ""
            lines.append(f"| {bench}.{name}{mark} | {number(value)} |")
    return benches + [""] + lines


def drawn(run):
    lines = ["| Block | Area (um2) | Wiring (fF) | DRC | LVS | Own row, worst corner | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for block in DRAWN:
        path = Path(run).parent / block / "report.json"
        if not path.is_file():
            lines.append(f"| {block} | {NOT_PRODUCED} | | | | | |")
            continue
        report = read_report(path)
        figures, checks = report.get("figures", {}), report["checks"]
        area = figures.get(f"{block}.area_um2")
        wiring = figures.get(f"{block}.wiring_fF")
        values_path = path.parent / "spec" / "values.csv"
        rows = read_values(values_path) if values_path.is_file() else {}
        own = "; ".join(f"{item['name']}: {item.get('text', '').split(';')[0]}"
                        for item in checks["spec"]["items"] if item["name"] in rows)
        lines.append(f"| {block} | {number(area) if area is not None else NOT_PRODUCED} | "
                     f"{number(wiring) if wiring is not None else NOT_PRODUCED} | "
                     f"{checks.get('drc', {}).get('status', NOT_PRODUCED)} | "
                     f"{checks.get('lvs', {}).get('status', NOT_PRODUCED)} | {own or NOT_PRODUCED} | "
                     f"{report['verdict']} |")
    return lines


def corner_list(values, name, unit):
    corners, samples = row_values(values, name)
    if not corners and not samples:
        return NOT_PRODUCED
    text = ", ".join(f"{corner} {number(value)}" for corner, value in corners.items())
    if samples:
        text += f"{', ' if text else ''}{len(samples)} samples {number(min(samples))} to {number(max(samples))}"
    return f"{text} {unit}".strip()


def open_rows(rows, values, table, report, pending):
    """Pending entries, and rows that the run did not meet, each with its figures."""
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    reasons = {key.split(":")[-1]: reason for key, reason in pending}
    listed = []
    for row in rows:
        found = table.get(row.get("about", row["name"]))
        status = status_text(found["Status"]) if found else NOT_PRODUCED
        failed = items.get(row["name"], {}).get("status") == "fail"
        unmet = not status.startswith(("met", "measured"))
        if failed or unmet or row["name"] in reasons:
            kind = "stretch row" if row.get("stretch") else ("locked row" if row.get("locked") else "own row")
            listed.append((row["name"], kind, status, corner_list(values, row["name"], row.get("unit", "")),
                           reasons.pop(row["name"], "not in the pending list")))
    for key, reason in pending:
        if key.split(":")[-1] in reasons:
            listed.append((key, "pending part", "no row", "none", reason))
    lines = ["| Item | Kind | Status in this run | Figures | Pending reason |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {kind} | {status} | {figures} | {reason} |" for name, kind, status, figures, reason in listed]
    return lines


def plot_block(doc_folder):
    """Figure captions: the plots' own stored run, the conversion table's revision, and the model sweep."""
    lines = []
    for png, title in (("s11.png", "S11 over the band"), ("wake_403.png", "Wake waveform"),
                       ("layout_core.png", "Drawn core")):
        description = png_description(doc_folder / png)
        if description is None:
            lines += [f"{title}: `doc/{png}` is not produced yet (`make datasheet` writes it).", ""]
        else:
            lines += [f"![{title}]({png})", "", f"{description}", ""]
    conversion = doc_folder / "conversion.md"
    if (doc_folder / "conversion.png").is_file() and conversion.is_file():
        lines += ["![Conversion against trim code](conversion.png)", "",
                  f"Conversion against trim code at tt, ss and ff, from the trim bench (`make conversion`, "
                  f"{conversion_revision(conversion.read_text())}). The table is `doc/conversion.md`.", ""]
    else:
        lines += ["Conversion against trim code: `doc/conversion.png` is not produced yet (`make conversion`).", ""]
    if (doc_folder / "model_sweep.png").is_file():
        lines += ["![Model sweep](model_sweep.png)", "",
                  "Conversion from -60 to -20 dBm on the Verilog-A model at tt, ss and ff (`make model-sweep`). "
                  "`doc/model_sweep.md` names the commit it ran on.", ""]
    else:
        lines += ["Model sweep: `doc/model_sweep.png` is not produced yet (`make model-sweep` writes it).", ""]
    return lines[:-1]


# Markers

def replace_between(text, name, body):
    """Put body between the begin and end marker comments of one block."""
    begin, end = f"<!-- begin {name}", f"<!-- end {name} -->"
    starts = [match.start() for match in re.finditer(re.escape(begin) + r"\b", text)]
    stops = [match.start() for match in re.finditer(re.escape(end), text)]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise DatasheetError(f"the datasheet needs exactly one '{begin} ... -->' before one '{end}'")
    head_end = text.index("-->", starts[0]) + 3
    return text[:head_end] + "\n" + body.rstrip("\n") + "\n" + text[stops[0]:]


def stamp(command, source):
    return f"Generated by `make datasheet` (`{command}`) from {source}. Rerun it rather than edit between the markers."


def fill(text, blocks, command, source):
    for name, lines in blocks.items():
        text = replace_between(text, name, "\n".join([stamp(command, source), ""] + lines))
    return text


# Command line

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pocwake.datasheet", description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/pocwake", help="signoff results folder of pocwake")
    parser.add_argument("--label", help="the run's name in the datasheet, by default from its inputs and git")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--doc", default=str(DOC))
    arguments = parser.parse_args(arguments)
    try:
        build(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


def build(arguments):
    # Read the run and the project's rows
    run = Path(arguments.run)
    print(f"datasheet: reading {run}")
    values = read_values(run / "spec" / "values.csv")
    table = read_table(run / "spec" / "table.md")
    report = read_report(run / "report.json")
    rows, _ = read_config(arguments.config)
    pending = read_pending(arguments.pending)
    label = arguments.label or default_label(run)
    print(f"datasheet: run label '{label}', verdict {report['verdict']}")

    # Fill every block between its markers
    command = f"python3 -m pocwake.datasheet {arguments.run}" + (f" --label '{arguments.label}'" if arguments.label else "")
    doc = Path(arguments.doc)
    if not doc.is_file():
        raise DatasheetError(f"{doc}: no such file")
    blocks = {
        "characteristics": characteristics(rows, values, table, run),
        "further": further(run),
        "noise": noise(run),
        "model": model(run, rows),
        "drawn": drawn(run),
        "open": open_rows(rows, values, table, report, pending),
    }
    text = fill(doc.read_text(), blocks, command, f"the {label}")
    text = replace_between(text, "plots", "\n".join([stamp(command, "the PNGs in doc/"), ""] + plot_block(doc.parent)))
    doc.write_text(text)
    for name in blocks:
        print(f"datasheet: filled {name}")
    print(f"datasheet: wrote {doc}")


if __name__ == "__main__":
    sys.exit(main())
