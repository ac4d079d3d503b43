"""Detector trim search"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice

CODES = range(8)
CARRIERS = (403e6, 950e6)
MODULATION = 700e3
POWER_DBM = -40.0
SETTLE = 0.7e-6
PERIODS = 2
CODE_FILE = ngspice.ROOT / "bench" / "trim_code.inc"


def committed_code(path=CODE_FILE):
    found = re.search(r"(?m)^\* code = (\d+)$", Path(path).read_text())
    if not found or int(found[1]) not in CODES:
        raise ValueError(f"{path} names no code from 0 to 7")
    return int(found[1])


def harness(header, netlist, code):
    """Bias, LNA, detector and the first gain stage as its load, with the code on tie cells."""
    emf = math.sqrt(400 * 10 ** ((POWER_DBM - 30) / 10))
    ties = []
    for bit in (2, 1, 0):
        high = (code >> bit) & 1
        outputs = f"trim{bit} trim{bit}_spare" if high else f"trim{bit}_spare trim{bit}"
        ties.append(f"xtie{bit} 0 0 vccd vccd {outputs} sky130_fd_sc_hd__conb_1")
    return "\n".join([
        header, f".include {netlist}",
        "vsupa supa 0 {vdd}", "rsupa supa vdda 1", "vsupd supd 0 {vdd}", "rsupd supd vccd 1",
        *ties,
        "xtie_on 0 0 vccd vccd enable cc_short sky130_fd_sc_hd__conb_1",
        "xbias enable ibias_lna ibias_det ibias_g1 ibias_g2 ibias_slc vcm_q vdda 0 bias",
        "xlna rf_in lna_out lna_ref ibias_lna enable vdda 0 lna",
        "xdet lna_out lna_ref det_out rep_out trim2 trim1 trim0 ibias_det enable vdda 0 detector",
        "xgain1 det_out rep_out out1 vcm_q ibias_g1 cc_short vdda 0 gain1",
        "* gain2's 2.15 pF input stands in as the load of out1",
        "xload out1 0 sky130_fd_pr__cap_mim_m3_1 w=32.6 l=32.6",
        "* unused lines terminate in diodes as in their blocks",
        "xdg2 ibias_g2 ibias_g2 vdda vdda sky130_fd_pr__pfet_01v8 w=4.3 l=1 ad=1.25 as=1.25 pd=9.18 ps=9.18",
        "xdslc ibias_slc ibias_slc vdda vdda sky130_fd_pr__pfet_01v8 w=4.3 l=1 ad=1.25 as=1.25 pd=9.18 ps=9.18",
        f"rrf emf rf_a 50", "cblock rf_a rf_in 100p", "cpad rf_in 0 300f",
        f".param emf={emf:.6g}",
    ])


def transient_deck(header, netlist, code, carrier):
    stop = SETTLE + PERIODS / MODULATION
    step = 1 / (30 * carrier)
    return "\n".join([
        f"* trim bench, code {code}, carrier {carrier / 1e6:g} MHz",
        harness(header, netlist, code),
        f"brf emf 0 v = {{emf}}*(1 + 0.5*sin(2*pi*{MODULATION:g}*time))*sin(2*pi*{carrier:g}*time)",
        ".control", "set num_threads=1",
        "save v(det_out) v(rep_out) v(lna_out) v(xdet.ndet)",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "let pair = v(rep_out) - v(det_out)", "let lna_out = v(lna_out)", "let node = v(xdet.ndet)",
        "write trim.raw pair lna_out node", ".endc", ".end"])


def noise_deck(header, netlist, code):
    return "\n".join([
        f"* trim bench noise, code {code}",
        harness(header, netlist, code),
        "vrf emf 0 dc 0 ac 1",
        ".control", "set num_threads=1",
        "noise v(rep_out, det_out) vrf dec 20 100k 2meg",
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
             f"* code = {code}"]
    for bit in (2, 1, 0):
        high = (code >> bit) & 1
        outputs = f"trim{bit} trim{bit}_low" if high else f"trim{bit}_high trim{bit}"
        lines.append(f"xtrim{bit} 0 0 vccd vccd {outputs} sky130_fd_sc_hd__conb_1")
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
