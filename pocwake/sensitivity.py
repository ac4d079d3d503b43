"""Transistor sensitivity search"""

import argparse
import concurrent.futures
import csv
import math
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pocwake.toml"
BENCHES = {915: "wake_915", 403: "wake_403"}
CORNERS = ("tt", "ss", "ff")
CORNER_WORDS = {
    "tt": "1.8 V, 27 C",
    "ss": "1.62 V, -20 C, res and cap high",
    "ff": "1.98 V, 85 C, res and cap low",
}

START_DBM = -46.0
STEP_DB = 2.0
CEILING_DBM = -40.0
FLOOR_DBM = -60.0

RESULTS = ROOT / "build/sensitivity/results.csv"
RUNS = ROOT / "build/sensitivity/runs"
MODEL = ROOT / "build/model_sweep/sensitivity.csv"
PAGE = ROOT / "doc/sensitivity.md"

FIELDS = ["carrier_mhz", "corner", "pav_dbm", "status", "edge_errors", "out2_mv", "lna_out_mv", "cpu_s", "commit"]
MODEL_FIELDS = ["corner", "carrier_mhz", "sensitivity_dbm", "commit"]
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


class SensitivityError(Exception):
    pass


# Search

def passed(errors):
    return errors == 0


def next_power(runs, start=START_DBM, step=STEP_DB, ceiling=CEILING_DBM, floor=FLOOR_DBM):
    """The power of the next run of one carrier and corner, or None once the search is over.

    runs holds (pav_dbm, edge_errors) pairs in any order. From start the search steps down while the flag passes, and
    steps up to at most ceiling while it fails.
    """
    if not runs:
        return start
    passes = [power for power, errors in runs if passed(errors)]
    fails = [power for power, errors in runs if not passed(errors)]
    if passes:
        least = min(passes)
        if any(power < least for power in fails):
            return None
        below = least - step
        return below if below >= floor - 1e-9 else None
    above = max(fails) + step
    return above if above <= ceiling + 1e-9 else None


def sensitivity(runs):
    """The least power that passed, provided a weaker run failed, or None where the runs bound no sensitivity."""
    powers = [power for power, _ in runs]
    if len(set(powers)) != len(powers):
        raise SensitivityError("a power was run twice")
    passes = [power for power, errors in runs if passed(errors)]
    if not passes:
        return None
    least = min(passes)
    if not any(power < least for power, _ in runs):
        return None
    return least


def outcome(runs, failed=False):
    """Words for the sensitivity of one carrier and corner, and whether the search reached an answer."""
    if failed:
        return "run failed", False
    if not runs:
        return "not run", False
    found = sensitivity(runs)
    if found is not None:
        return f"{found:g} dBm", True
    if next_power(runs) is not None:
        return f"search unfinished, next step {next_power(runs):g} dBm", False
    if any(passed(errors) for _, errors in runs):
        return f"below {min(power for power, _ in runs):g} dBm, no failing step", True
    return f"none up to {max(power for power, _ in runs):g} dBm", True


# Reading a run

def read_figures(text, needed):
    """Figures printed as 'name = number', each named in needed present and finite."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise SensitivityError(f"{name} = {value} is not a number") from None
        if name in figures:
            raise SensitivityError(f"{name} is printed twice")
        figures[name] = number
    missing = [name for name in needed if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SensitivityError(f"no finite {', '.join(missing)} in the output")
    return figures


def missed_row(output):
    """Whether signoff sim's output shows a row that missed, the one exit of 1 that still gives a measured run."""
    return re.search(r"(?m)^row \S+, missed on the [^:]+: -?\d", output) is not None


def run_figures(folder, power):
    """Figures of one signoff sim run, held to the power that the deck reports it ran at."""
    posts = sorted(folder.glob("spec/*/*/post.log"))
    if len(posts) != 1:
        raise SensitivityError(f"{folder} holds {len(posts)} measured runs, not one")
    logs = posts[0].parent / "run.log"
    if not logs.is_file():
        raise SensitivityError(f"{logs} is missing")
    ran_at = read_figures("\n".join(re.findall(r"(?m)^\s*carrier_dbm\s*=.*$", logs.read_text(errors="replace"))),
                          ["carrier_dbm"])["carrier_dbm"]
    if abs(ran_at - power) > 1e-6:
        raise SensitivityError(f"the deck ran at {ran_at:g} dBm, not at {power:g} dBm")
    figures = read_figures(posts[0].read_text(errors="replace"), ["edge_errors", "out2_mv", "lna_out_mv", "cpu_s"])
    if figures["edge_errors"] < 0 or figures["edge_errors"] != int(figures["edge_errors"]):
        raise SensitivityError(f"edge_errors = {figures['edge_errors']:g} is not a count")
    return figures


# Results file

def number_or_blank(value, kind=float):
    return kind(value) if value != "" else None


def read_results(path=RESULTS):
    """Rows of the results file, checked field by field."""
    path = Path(path)
    if not path.is_file():
        raise SensitivityError(f"{path} is missing; run make sensitivity")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise SensitivityError(f"{path} has columns {reader.fieldnames}, not {FIELDS}")
        rows, seen = [], set()
        for line, raw in enumerate(reader, 2):
            if None in raw or any(value is None for value in raw.values()):
                raise SensitivityError(f"{path}:{line} has the wrong number of fields")
            try:
                row = {
                    "carrier_mhz": int(raw["carrier_mhz"]),
                    "corner": raw["corner"],
                    "pav_dbm": float(raw["pav_dbm"]),
                    "status": raw["status"],
                    "edge_errors": number_or_blank(raw["edge_errors"], int),
                    "out2_mv": number_or_blank(raw["out2_mv"]),
                    "lna_out_mv": number_or_blank(raw["lna_out_mv"]),
                    "cpu_s": number_or_blank(raw["cpu_s"]),
                    "commit": raw["commit"],
                }
            except ValueError as error:
                raise SensitivityError(f"{path}:{line} is garbled ({error})") from None
            if row["carrier_mhz"] not in BENCHES or row["corner"] not in CORNERS or not row["commit"]:
                raise SensitivityError(f"{path}:{line} names an unknown carrier, corner or commit")
            if row["status"] == "ok":
                if None in (row["edge_errors"], row["out2_mv"], row["lna_out_mv"]) or row["edge_errors"] < 0:
                    raise SensitivityError(f"{path}:{line} is a finished run without its figures")
            elif not row["status"].startswith("failed"):
                raise SensitivityError(f"{path}:{line} has status {row['status']!r}")
            key = (row["carrier_mhz"], row["corner"], row["pav_dbm"])
            if key in seen:
                raise SensitivityError(f"{path}:{line} repeats {key[2]:g} dBm at {key[0]} MHz, {key[1]}")
            seen.add(key)
            rows.append(row)
    if not rows:
        raise SensitivityError(f"{path} holds no runs")
    return rows


def write_results(rows, path=RESULTS):
    path.parent.mkdir(parents=True, exist_ok=True)
    ordered = sorted(rows, key=lambda row: (row["carrier_mhz"], CORNERS.index(row["corner"]), -row["pav_dbm"]))
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        for row in ordered:
            writer.writerow({name: "" if row.get(name) is None else row[name] for name in FIELDS})


def read_model(path=MODEL):
    """The model's sensitivity at each corner and carrier, with the commit that made it.

    A blank sensitivity is the sweep's record that the lobe never cleared the threshold, and reads as None.
    """
    path = Path(path)
    if not path.is_file():
        raise SensitivityError(f"{path} is missing, so the page has no model figures to print; run make model-sweep")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or set(MODEL_FIELDS) - set(reader.fieldnames):
            raise SensitivityError(f"{path} has columns {reader.fieldnames}, not {MODEL_FIELDS}")
        model = {}
        for line, raw in enumerate(reader, 2):
            try:
                key = (int(float(raw["carrier_mhz"])), raw["corner"])
                value = number_or_blank(raw["sensitivity_dbm"].strip())
            except (AttributeError, TypeError, ValueError):
                raise SensitivityError(f"{path}:{line} is garbled") from None
            if (value is not None and not math.isfinite(value)) or not raw["commit"]:
                raise SensitivityError(f"{path}:{line} has no finite sensitivity or no commit")
            if key in model:
                raise SensitivityError(f"{path}:{line} repeats {key[0]} MHz, {key[1]}")
            model[key] = (value, raw["commit"])
    return model


# Page

def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def render(rows, model):
    """The page's text, and whether every carrier and corner reached an answer."""
    commits = sorted({row["commit"] for row in rows})
    complete = True
    summary = ["| Carrier (MHz) | Corner | Transistors | Model | Model run |", "|---|---|---|---|---|"]
    for carrier in sorted(BENCHES):
        for corner in CORNERS:
            mine = [row for row in rows if (row["carrier_mhz"], row["corner"]) == (carrier, corner)]
            failed = any(row["status"] != "ok" for row in mine)
            words, done = outcome([(row["pav_dbm"], row["edge_errors"]) for row in mine if row["status"] == "ok"],
                                  failed)
            complete = complete and done
            if (carrier, corner) not in model:
                raise SensitivityError(f"the model file has no sensitivity at {carrier} MHz, {corner}")
            value, model_commit = model[carrier, corner]
            shown = "never clears in the sweep" if value is None else f"{value:g} dBm"
            summary.append(f"| {carrier} | {corner} | {words} | {shown} | {model_commit} |")

    table = ["| Carrier (MHz) | Corner | Power (dBm) | Edge errors | Smaller lobe of out2 (mV) | "
             "Carrier at lna_out (mV) | CPU (s) | Result |", "|---|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: (row["carrier_mhz"], CORNERS.index(row["corner"]), -row["pav_dbm"])):
        if row["status"] == "ok":
            result = "pass" if passed(row["edge_errors"]) else "miss"
        else:
            result = row["status"]
        table.append(f"| {row['carrier_mhz']} | {row['corner']} | {row['pav_dbm']:g} | "
                     f"{'' if row['edge_errors'] is None else row['edge_errors']} | {cell(row['out2_mv'], 1)} | "
                     f"{cell(row['lna_out_mv'], 1)} | {cell(row['cpu_s'], 0)} | {result} |")

    corners = ", ".join(f"{corner} ({words})" for corner, words in CORNER_WORDS.items())
    made_on = " and ".join(commit.replace("uncommitted tree on", "an uncommitted tree based on") for commit in commits)
    lines = [
        "# Sensitivity", "",
        "The sensitivity of Pocwake is the least available carrier power at which the flag follows the 700 kHz "
        "modulation with no missing or extra edge over 8 cycles from a settled start. This page gives it on the "
        "transistors at 403 and 915 MHz, beside the figure of the Verilog-A model's sweep.", "",
        "Generated by `python3 -m pocwake.sensitivity --render` from build/sensitivity/results.csv and "
        f"build/model_sweep/sensitivity.csv. The transistor runs were made by `make sensitivity` on {made_on}. "
        "Do not edit.", "",
        "## Sensitivity", "",
        "These are transistor figures, with the LNA, the detector pair and the bias block extracted and the gain "
        "stages and the slicer simulated from their schematics. The model's figure, from `make model-sweep`, is the "
        "least power from which out2's smaller lobe clears the slicer's rising threshold at every stronger power of "
        "its sweep.", "",
        *summary, "",
        "## How the search runs", "",
        "Each run is one `signoff sim signoff/pocwake.toml wake_403` or `wake_915` at one corner, with the power set "
        f"by `--at pav_dbm=P`. The search starts at {START_DBM:g} dBm and steps down by {STEP_DB:g} dB while the flag "
        f"passes, until a step misses an edge. Where {START_DBM:g} dBm already misses, it steps up by {STEP_DB:g} dB "
        f"until a step passes, to at most {CEILING_DBM:g} dBm. The sensitivity is the least power that passed, with "
        "every weaker step that was run failing. The corners are " + corners + ".", "",
        "You can rerun this page alone with `python3 -m pocwake.sensitivity --render`, for example after `make "
        "model-sweep`. It stops without writing when either file is missing or garbled.", "",
        "## Runs", "",
        "Every run is listed, failures included. The wake measure prints no rising threshold of the slicer, so the "
        "table gives the smaller lobe of out2 about vcm_q beside the edge errors.", "",
        *table,
    ]
    return "\n".join(lines) + "\n", complete


# Runs

def revision(root=ROOT):
    """The commit that the runs come from, or a note that the tree had changes."""
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                            capture_output=True, text=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode:
        return "uncommitted tree"
    if status.returncode or status.stdout.strip():
        return f"uncommitted tree on {head.stdout.strip()}"
    return f"commit {head.stdout.strip()}"


def simulate(carrier, corner, power):
    """One wake bench run at one power, in its own folder."""
    folder = RUNS / f"{carrier}_{corner}_{power:+.0f}"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, BENCHES[carrier], "--corner", corner, "--at", f"pav_dbm={power:g}",
               "--out", str(folder), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder.parent / f"{folder.name}.log").write_text(output)
    if done.returncode and not missed_row(output):
        last = next((line for line in reversed(output.splitlines()) if line.strip()), "")
        raise SensitivityError(f"signoff sim exited with {done.returncode}: {last.strip()}")
    return run_figures(folder, power)


def search(carrier, corner, commit, rows, lock):
    """Every step of one carrier and corner, each row added to the results as it ends."""
    runs = []
    while (power := next_power(runs)) is not None:
        print(f"sensitivity: {carrier} MHz {corner} at {power:g} dBm", flush=True)
        row = {"carrier_mhz": carrier, "corner": corner, "pav_dbm": power, "commit": commit}
        try:
            figures = simulate(carrier, corner, power)
        except SensitivityError as error:
            row["status"] = f"failed: {error}"
            print(f"sensitivity: {carrier} MHz {corner} at {power:g} dBm failed: {error}", flush=True)
        else:
            row.update(status="ok", edge_errors=int(figures["edge_errors"]), out2_mv=round(figures["out2_mv"], 2),
                       lna_out_mv=round(figures["lna_out_mv"], 2), cpu_s=round(figures["cpu_s"], 1))
            print(f"sensitivity: {carrier} MHz {corner} at {power:g} dBm: {row['edge_errors']} edge errors, "
                  f"out2 lobe {row['out2_mv']:.1f} mV", flush=True)
        with lock:
            rows.append(row)
            write_results(rows)
        if row["status"] != "ok":
            return False
        runs.append((power, row["edge_errors"]))
    print(f"sensitivity: {carrier} MHz {corner}: {outcome(runs)[0]}", flush=True)
    return True


def run_all(jobs):
    commit = revision()
    shutil.rmtree(RUNS, ignore_errors=True)
    RESULTS.unlink(missing_ok=True)
    rows, lock = [], threading.Lock()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(search, carrier, corner, commit, rows, lock) for carrier in BENCHES for corner in CORNERS]
        finished = [future.result() for future in futures]
    print(f"sensitivity: wrote {RESULTS.relative_to(ROOT)} ({len(rows)} runs)")
    return 0 if all(finished) else 1


def render_page():
    try:
        text, complete = render(read_results(RESULTS), read_model(MODEL))
    except SensitivityError as error:
        print(f"sensitivity: cannot render {PAGE.relative_to(ROOT)}: {error}", file=sys.stderr)
        return 1
    PAGE.write_text(text)
    print(f"sensitivity: wrote {PAGE.relative_to(ROOT)}")
    if not complete:
        print("sensitivity: some carriers and corners have no answer, see the page", file=sys.stderr)
        return 1
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pocwake.sensitivity", description=__doc__)
    parser.add_argument("--render", action="store_true", help=f"write {PAGE.relative_to(ROOT)} from the results")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one thread each")
    arguments = parser.parse_args(arguments)
    return render_page() if arguments.render else run_all(arguments.jobs)


if __name__ == "__main__":
    sys.exit(main())
