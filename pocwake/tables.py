"""gm/ID and inverter delay tables"""

import argparse
import math
from pathlib import Path

from . import measure, ngspice

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
WIDTH = 5.0
TARGETS = [5, 10, 15, 20, 25]
STEP = 0.005
# Below 1 nA/um the drain current is mostly junction leakage, which gm/ID does not describe
FLOOR = 1e-9


def junctions(width, fingers=1):
    """Drain and source area and perimeter of a finger with 0.29 um of diffusion beside the gate."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def gmid_deck(corner):
    """One DC sweep of every device and length, gate swept and drain at half the supply."""
    _, vdd, _ = ngspice.CORNERS[corner]
    lines = [f"* gm/ID sweep at {corner}", ngspice.header(corner), f"vdd vdd 0 {vdd}", f"vhalf half 0 {vdd / 2}",
             "vgn gn 0 0", "egp gp vdd 0 gn 1"]
    saved = []
    for device, (kind, lengths) in DEVICES.items():
        for length in lengths:
            name = f"{device}_{str(length).replace('.', 'p')}"
            gate, source, bulk = ("gn", "0", "0") if kind == "n" else ("gp", "vdd", "vdd")
            lines.append(f"x{name} half {gate} {source} {bulk} sky130_fd_pr__{device} w={WIDTH} l={length} {junctions(WIDTH)}")
            model = f"@m.x{name}.msky130_fd_pr__{device}"
            saved += [f"{model}[{part}]" for part in ("id", "gm", "gds", "cgg", "vth")]
    # The pfet gates follow vdd - v(gn), so one sweep serves both kinds
    lines += [".control", "save " + " ".join(saved), f"dc vgn 0 {vdd} {STEP}",
              "wrdata nmos.txt " + " ".join(item for item in saved if "nfet" in item),
              "wrdata pmos.txt " + " ".join(item for item in saved if "pfet" in item), ".endc"]
    return "\n".join(lines)


def sweep(corner, folder):
    """Per device and length: lists of vgs, id/W, gm/id, gm/gds, fT and vth."""
    _, vdd, _ = ngspice.CORNERS[corner]
    print(f"tables: gm/ID sweep at {corner}", flush=True)
    ngspice.run(gmid_deck(corner), folder, f"gmid_{corner}")
    curves = {}
    for kind, file in (("n", "nmos.txt"), ("p", "pmos.txt")):
        count = 5 * sum(len(lengths) for device_kind, lengths in DEVICES.values() if device_kind == kind)
        sweep_volts, columns = measure.read_wrdata(Path(folder) / file, count)
        for device, (device_kind, lengths) in DEVICES.items():
            if device_kind != kind:
                continue
            for length in lengths:
                current, gm, gds, cgg, vth = columns[:5]
                columns = columns[5:]
                vgs = list(sweep_volts)
                curves[device, length] = [
                    dict(vgs=v, id_um=abs(i) / WIDTH, gm_id=g / abs(i), gm_gds=g / max(d, 1e-15),
                         ft_ghz=g / (2 * math.pi * abs(c)) / 1e9, vth=abs(t))
                    for v, i, g, d, c, t in zip(vgs, current, gm, gds, cgg, vth) if abs(i) / WIDTH > FLOOR]
    return curves


def at_gmid(points, target):
    """The point where gm/ID first reaches the target coming down from strong inversion, interpolated in the gate voltage.

    Scanning down from the top avoids the leakage floor, where gm/ID wanders at picoamperes.
    """
    ordered = sorted(points, key=lambda point: point["vgs"], reverse=True)
    for high, low in zip(ordered, ordered[1:]):
        if high["gm_id"] < target <= low["gm_id"]:
            share = (target - high["gm_id"]) / (low["gm_id"] - high["gm_id"])
            return {key: high[key] + share * (low[key] - high[key]) for key in high}
    return None


def delay_deck(corner):
    """Inverters of pfet_01v8 and nfet_01v8 at 0.15 um driving fixed loads, each fed by a like inverter."""
    _, vdd, _ = ngspice.CORNERS[corner]
    lines = [f"* inverter delay at {corner}", ngspice.header(corner), f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)"]
    measures = []
    for width in (0.42, 1.0, 2.0):
        for load in (5, 20, 50):
            tag = f"w{str(width).replace('.', 'p')}_c{load}"
            lines += [f"xpd{tag} a{tag} in vdd vdd sky130_fd_pr__pfet_01v8 w={2 * width} l=0.15 {junctions(2 * width)}",
                      f"xnd{tag} a{tag} in 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {junctions(width)}",
                      f"xp{tag} y{tag} a{tag} vdd vdd sky130_fd_pr__pfet_01v8 w={2 * width} l=0.15 {junctions(2 * width)}",
                      f"xn{tag} y{tag} a{tag} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {junctions(width)}",
                      f"cl{tag} y{tag} 0 {load}f"]
            half = vdd / 2
            measures += [f"meas tran rise_{tag} trig v(a{tag}) val={half} fall=1 targ v(y{tag}) val={half} rise=1",
                         f"meas tran fall_{tag} trig v(a{tag}) val={half} rise=1 targ v(y{tag}) val={half} fall=1"]
    lines += [".control", "tran 5p 12n", *measures, ".endc"]
    return "\n".join(lines)


def delays(corner, folder):
    print(f"tables: inverter delays at {corner}", flush=True)
    text = ngspice.run(delay_deck(corner), folder, f"delay_{corner}")
    found = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and (words[0].startswith("rise_") or words[0].startswith("fall_")):
            found[words[0]] = float(words[2])
    if len(found) != 18:
        raise ngspice.SimulationError(f"delay table at {corner}: {len(found)} of 18 measures ran")
    return found


def write(folder, markdown):
    folder = Path(folder)
    lines = ["# Device tables", "",
             "Generated by `python3 -m pocwake.tables` (make tables) from ngspice runs of the kit's models. Do not edit.",
             f"Each device is {WIDTH:g} um wide with the drain at half the supply and the source on its rail.", ""]
    for corner in ngspice.CORNERS:
        process, vdd, temp = ngspice.CORNERS[corner]
        curves = sweep(corner, folder / corner)
        lines += [f"## gm/ID at {corner} ({process}, {vdd:g} V, {temp:g} C)", "",
                  "| device | L (um) | gm/ID (1/V) | ID/W (uA/um) | VGS (V) | fT (GHz) | gm/gds | Vth (V) |",
                  "|---|---|---|---|---|---|---|---|"]
        for (device, length), points in curves.items():
            for target in TARGETS:
                point = at_gmid(points, target)
                if point is None:
                    lines.append(f"| {device} | {length:g} | {target} | out of range | | | | |")
                    continue
                lines.append(f"| {device} | {length:g} | {target} | {point['id_um'] * 1e6:.3g} | {point['vgs']:.3f} | "
                             f"{point['ft_ghz']:.3g} | {point['gm_gds']:.3g} | {point['vth']:.3f} |")
        lines.append("")
        found = delays(corner, folder / corner)
        lines += [f"## Inverter delay at {corner}", "", "nfet_01v8 of width Wn and pfet_01v8 of 2 Wn, both 0.15 um long, fed by a like inverter.", "",
                  "| Wn (um) | load (fF) | rising out (ps) | falling out (ps) |", "|---|---|---|---|"]
        for width in (0.42, 1.0, 2.0):
            for load in (5, 20, 50):
                tag = f"w{str(width).replace('.', 'p')}_c{load}"
                lines.append(f"| {width:g} | {load} | {found['rise_' + tag] * 1e12:.0f} | {found['fall_' + tag] * 1e12:.0f} |")
        lines.append("")
    Path(markdown).write_text("\n".join(lines))
    print(f"tables: wrote {markdown}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/tables")
    parser.add_argument("--out", default="doc/tables.md")
    arguments = parser.parse_args()
    write(arguments.build, arguments.out)


if __name__ == "__main__":
    main()
