"""Detector trim search"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, ngspice

CODES = range(8)
CARRIERS = (403e6, 950e6)
MODULATION = 700e3
POWER_DBM = -40.0
SETTLE = 0.7e-6
PERIODS = 2
CODE_FILE = ngspice.ROOT / "bench" / "trim_code.inc"
HARNESS = ngspice.ROOT / "bench" / "chain_harness.inc"
CONTROLS = ngspice.ROOT / "bench" / "controls.inc"


def committed_code(path=CODE_FILE):
    found = re.search(r"(?m)^\* code = (\d+)$", Path(path).read_text())
    if not found or int(found[1]) not in CODES:
        raise ValueError(f"{path} names no code from 0 to 7")
    return int(found[1])


def code_ties(code):
    """Tie cells that set the trim pins to a code, as the committed code file holds them."""
    lines = []
    for bit in (2, 1, 0):
        high = (code >> bit) & 1
        outputs = f"trim{bit} trim{bit}_low" if high else f"trim{bit}_high trim{bit}"
        lines.append(f"xtrim{bit} 0 0 vccd vccd {outputs} sky130_fd_sc_hd__conb_1")
    return lines


def chain(header, netlist, code, carrier):
    """The chain harness of the benches with the code under test, listening with the flag blanked."""
    return "\n".join([
        header, f".include {netlist}", *code_ties(code), f".include {HARNESS}", f".include {CONTROLS}",
        f".param fc={carrier:g} pav_dbm={POWER_DBM:g}",
        "vbias_en bias_en_a 0 {vdd}", "vrf_en rf_en_a 0 {vdd}", "vcc_short cc_short_a 0 0", "vflag_en flag_en_a 0 0",
    ])


def transient_deck(header, netlist, code, carrier):
    stop = SETTLE + PERIODS / MODULATION
    step = 1 / (30 * carrier)
    return "\n".join([
        f"* trim bench, code {code}, carrier {carrier / 1e6:g} MHz",
        chain(header, netlist, code, carrier),
        ".control", "set num_threads=1",
        "save v(xtop.det_out) v(xtop.rep_out) v(xtop.lna_out) v(xtop.xdet.ndet)",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "let pair = v(xtop.rep_out) - v(xtop.det_out)", "let lna_out = v(xtop.lna_out)", "let node = v(xtop.xdet.ndet)",
        "write trim.raw pair lna_out node", ".endc", ".end"])


def noise_deck(header, netlist, code):
    # Give the supply an AC value, because .noise needs an input source and the harness's RF source is a B source.
    # Only the output noise is read.
    return "\n".join([
        f"* trim bench noise, code {code}",
        chain(header, netlist, code, CARRIERS[0]),
        ".control", "set num_threads=1", "alter @vsupa[acmag] = 1",
        "noise v(xtop.rep_out, xtop.det_out) vsupa dec 20 100k 2meg",
        "let pair_uv = onoise_total*1e6", "echo \"pair_uv = $&pair_uv\"", ".endc", ".end"])


def one_run(folder, deck, name):
    folder.mkdir(parents=True, exist_ok=True)
    text = ngspice.run(deck, folder, name, minutes=30)
    return folder, text


def evaluate(header, netlist, workdir, jobs):
    """Conversion, carrier loss and noise of every code, run jobs at a time."""
    results = {code: {} for code in CODES}
    work = []
    for code in CODES:
        for carrier in CARRIERS:
            work.append((code, carrier, Path(workdir) / f"c{code}_{carrier / 1e6:.0f}", transient_deck(header, netlist, code, carrier)))
        work.append((code, None, Path(workdir) / f"c{code}_noise", noise_deck(header, netlist, code)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one_run, folder, deck, "run"): (code, carrier) for code, carrier, folder, deck in work}
        for future in concurrent.futures.as_completed(futures):
            code, carrier = futures[future]
            folder, text = future.result()
            if carrier is None:
                found = re.search(r"(?m)^pair_uv = (\S+)", text)
                if not found or not math.isfinite(float(found[1])):
                    raise measure.MeasureError(f"{folder}: no finite noise figure")
                results[code]["noise_uv"] = float(found[1])
                continue
            vectors = measure.read_raw(folder / "trim.raw")
            time = measure.vector(vectors, "time")
            start, stop = SETTLE, SETTLE + PERIODS / MODULATION
            conversion = measure.tone_amplitude(time, measure.vector(vectors, "pair"), MODULATION, start, stop)
            lna = measure.carrier_amplitude(time, measure.vector(vectors, "lna_out"), 1 / carrier, start, stop)
            node = measure.carrier_amplitude(time, measure.vector(vectors, "node"), 1 / carrier, start, stop)
            key = f"{carrier / 1e6:.0f}"
            results[code][f"conv_{key}_mv"] = conversion * 1e3
            results[code][f"lna_{key}_mv"] = lna * 1e3
            results[code][f"loss_{key}_db"] = 40 * math.log10(lna / node)
            print(f"trim: code {code} at {key} MHz: {conversion * 1e3:.3f} mV", file=sys.stderr, flush=True)
    return results


def best(results):
    """The code of largest conversion at the weaker carrier. A tie goes to the higher code, whose noise is lower."""
    conversions = {}
    for code in CODES:
        figures = results.get(code, {})
        values = [figures.get(f"conv_{carrier / 1e6:.0f}_mv") for carrier in CARRIERS]
        if any(value is None or not math.isfinite(value) for value in values):
            raise measure.MeasureError(f"code {code} lacks a finite conversion at every carrier")
        conversions[code] = min(values)
    return max(CODES, key=lambda code: (conversions[code], code))


def report(results, code, chosen):
    for each in CODES:
        for name, value in sorted(results[each].items()):
            print(f"{name}_c{each} = {value:.6g}")
    print(f"best_code = {chosen}")
    print(f"code_error = {abs(chosen - code)}")
    print(f"conv_403_mv = {results[code]['conv_403_mv']:.6g}")
    print(f"conv_950_mv = {results[code]['conv_950_mv']:.6g}")
    print(f"loss_db = {max(results[code]['loss_403_db'], results[code]['loss_950_db']):.6g}")
    print(f"pair_noise_uv = {results[code]['noise_uv']:.6g}")
    print(f"pair_noise_max_uv = {max(results[each]['noise_uv'] for each in CODES):.6g}")


def write_code(code, path=CODE_FILE):
    lines = ["* Committed detector trim code",
             "* Generated by python3 -m pocwake.trim --write from the trim bench at tt. Do not edit.",
             f"* code = {code}", *code_ties(code)]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", action="store_true", help="run inside a signoff command bench")
    parser.add_argument("--write", action="store_true", help="run the bench at tt through signoff and commit its code")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if arguments.write:
        done = subprocess.run(["signoff", "sim", "signoff/pocwake.toml", "trim", "--corner", "tt"], cwd=ngspice.ROOT,
                              capture_output=True, text=True)
        print(done.stdout, end="")

        # Read the bench's own output, since signoff prints only the first figures of a long list
        log = ngspice.ROOT / "build/signoff/pocwake.sim.trim/spec/trim/tt/command.log"
        found = re.findall(r"(?m)^best_code = (\d)$", log.read_text()) if log.exists() else []
        if done.returncode not in (0, 1) or not found:
            print("trim: the trim bench did not report a code", file=sys.stderr)
            return 1
        write_code(int(found[-1]))
        print(f"trim: wrote code {found[-1]} to {CODE_FILE}")
        return 0
    if not arguments.signoff:
        parser.error("give --signoff or --write")
    header = f".include {os.environ['SIGNOFF_HEADER']}"
    results = evaluate(header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], arguments.jobs)
    report(results, committed_code(), best(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
