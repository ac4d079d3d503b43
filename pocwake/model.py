"""Chain model fit and comparison"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice

ROOT = ngspice.ROOT
OSDI = ROOT / "build" / "model" / "pocwake.osdi"
MODULATION = 700e3
SETTLE = 0.7e-6
PERIODS = 2
COMPARE_CARRIER = 403e6
COMPARE_POWERS = (-50.0, -45.0, -40.0, -35.0, -30.0)
# CW powers for the LNA's compression, weakest first: vsat comes from the weakest that compresses
COMPRESSION_DBM = (-30.0, -25.0)
DETECTOR_SOURCE = 31e3
SLICER_RAMP = 0.15
NOISE_BAND = (100e3, 2e6)
SWEEP_POWERS = tuple(float(power) for power in range(-60, -19, 2))
SWEEP_CARRIERS = (403e6, 915e6)


def emf(power_dbm):
    """Open-circuit amplitude of a 50 ohm source that delivers power_dbm to a matched load."""
    return math.sqrt(400 * 10 ** ((power_dbm - 30) / 10))


def figures(text, names):
    """Values printed as 'name = number' in an ngspice log, each required."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise measure.MeasureError(f"the run printed no {name}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        values[name] = value
    return values


# Block decks

def supplies():
    return "\n".join([
        "vsupa supa 0 {vdd}", "rsupa supa vdda 1", "vsupd supd 0 {vdd}", "rsupd supd vccd 1",
        "xtie_on 0 0 vccd vccd enable cc_short sky130_fd_sc_hd__conb_1"])


def bias_lines(used):
    """The bias block, with each line that no block here takes ending in a diode as in its block."""
    lines = ["xbias enable ibias_lna ibias_det ibias_g1 ibias_g2 ibias_slc vcm_q vdda 0 bias"]
    for line in ("ibias_lna", "ibias_det", "ibias_g1", "ibias_g2", "ibias_slc"):
        if line not in used:
            lines.append(f"xd_{line} {line} {line} vdda vdda sky130_fd_pr__pfet_01v8 w=4.3 l=1 ad=1.25 as=1.25 pd=9.18 ps=9.18")
    return "\n".join(lines)


def chain_harness(header, netlist):
    """The chain decks' harness from bench/chain.inc and bench/controls.inc, listening with the flag unblanked."""
    text = []
    for name in ("chain.inc", "controls.inc"):
        body = (ROOT / "bench" / name).read_text().replace("$ROOT", str(ROOT))
        text.append(body)
    return "\n".join([header, f".include {netlist}", *text,
                      "vbias_en bias_en_a 0 {vdd}", "vrf_en rf_en_a 0 {vdd}", "vcc_short cc_short_a 0 0",
                      "vflag_en flag_en_a 0 {vdd}"])


def passives_deck(header):
    """Kit resistors and capacitors of the detector pair, each measured alone at 1 MHz."""
    parts = {"r1": "sky130_fd_pr__res_high_po w=0.69 l=37", "r2": "sky130_fd_pr__res_high_po w=1.41 l=7.5"}
    caps = {"coupling": "w=12.25 l=12.25", "c1": "w=14.1 l=14.1", "c2": "w=22.4 l=22.4"}
    lines = ["* model fit: detector passives", header]
    for name, device in parts.items():
        lines += [f"v{name} a_{name} 0 dc 0 ac 1", f"x{name} a_{name} 0 0 {device}"]
    for name, size in caps.items():
        lines += [f"v{name} a_{name} 0 dc 0 ac 1", f"x{name} a_{name} 0 sky130_fd_pr__cap_mim_m3_1 {size}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for name in parts:
        lines += [f"let {name} = -1/real(i(v{name}))", f"echo \"{name} = $&{name}\""]
    for name in caps:
        lines += [f"let {name} = -imag(i(v{name}))/(2*pi*1e6)", f"echo \"{name} = $&{name}\""]
    return "\n".join(lines + [".endc", ".end"])


def diode_deck(header):
    """The detector's diode device, swept in current: the square law's own curve."""
    return "\n".join([
        "* model fit: detector diode", header,
        "idiode 0 node dc 1u",
        "xdiode node node 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.9 pd=11.16 ps=22.32",
        ".control", "set num_threads=1", "dc idiode 0.2u 40u 0.2u", "wrdata diode.txt v(node)", ".endc", ".end"])


def chain_ac_deck(header, netlist):
    """Small-signal LNA gain, input admittance and carrier coupling onto the diode, at the chain's operating point."""
    lines = ["* model fit: LNA and coupling", chain_harness(header, netlist),
             "* a Norton source across the 50 ohm, since the carrier source is silent at the operating point",
             "iac 0 rf_a dc 0 ac 1", ".param fc=403e6 pav_dbm=-60",
             ".control", "set num_threads=1", "op",
             "let node_dc = v(xtop.xdet.ndet)", "echo \"node_dc = $&node_dc\"",
             "let vcm_q = v(xtop.vcm_q)", "echo \"vcm_q = $&vcm_q\""]
    for carrier in (403e6, 915e6, 950e6):
        key = f"{carrier / 1e6:.0f}"
        lines += [f"ac lin 1 {carrier:g} {carrier:g}",
                  f"let gain_{key} = abs(v(xtop.lna_out)/v(rf_in))", f"echo \"gain_{key} = $&gain_{key}\"",
                  f"let ratio_{key} = abs(v(xtop.xdet.ndet)/v(xtop.lna_out))", f"echo \"ratio_{key} = $&ratio_{key}\"",
                  f"let yin = (v(rf_a) - v(rf_in))*j(2*pi*{carrier:g}*100e-12) - v(rf_in)*j(2*pi*{carrier:g}*300e-15)",
                  f"let conductance_{key} = real(yin/v(rf_in))", f"echo \"conductance_{key} = $&conductance_{key}\"",
                  f"let susceptance_{key} = imag(yin/v(rf_in))", f"echo \"susceptance_{key} = $&susceptance_{key}\""]
    return "\n".join(lines + [".endc", ".end"])


def chain_tone_deck(header, netlist, power_dbm, carrier, stop, depth=0.5):
    """The transistor chain, listening, with an AM carrier from t = 0."""
    step = 1 / (20 * carrier)
    return "\n".join([
        f"* model comparison: transistors at {power_dbm:g} dBm, {carrier / 1e6:g} MHz",
        chain_harness(header, netlist),
        f".param fc={carrier:g} pav_dbm={power_dbm:g} depth={depth:g} t_rf=0",
        ".control", "set num_threads=1",
        "save v(xtop.det_out) v(xtop.rep_out) v(xtop.lna_out) v(rf_in)",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "let pair = v(xtop.rep_out) - v(xtop.det_out)", "let lna_out = v(xtop.lna_out)", "let rf_in = v(rf_in)",
        "write chain.raw pair lna_out rf_in", ".endc", ".end"])


def gain_deck(header, netlist):
    """gain1, gain2 and the slicer from a detector-like source: response and input load."""
    half = DETECTOR_SOURCE
    return "\n".join([
        "* model fit: gain stages", header, f".include {netlist}", supplies(),
        bias_lines({"ibias_g1", "ibias_g2", "ibias_slc"}),
        "vin_dc in_dc 0 0.4",
        "vrep rep_src in_dc dc 0 ac 0.5", "vdet det_src in_dc dc 0 ac 0.5 180",
        f"rrep rep_src rep_out {half:g}", f"rdet det_src det_out {half:g}",
        "xgain1 det_out rep_out out1 vcm_q ibias_g1 cc_short vdda 0 gain1",
        "xgain2 out1 out2 vcm_q ibias_g2 cc_short vdda 0 gain2",
        "xslicer out2 vcm_q flag enable ibias_slc vdda 0 slicer",
        "xflag_load flag 0 0 vccd vccd flag_out sky130_fd_sc_hd__buf_2", "cflag_out flag_out 0 20f",
        ".control", "set num_threads=1",
        "ac dec 40 1k 100meg",
        "let h1 = (v(out1) - v(vcm_q))/(v(rep_out) - v(det_out))", "let h2 = (v(out2) - v(vcm_q))/(v(out1) - v(vcm_q))",
        f"let y_in = (v(det_src) - v(det_out))/{half:g}/v(det_out)",
        "wrdata gain.txt h1 h2 y_in", ".endc", ".end"])


def clip_deck(header, netlist):
    """The same stages overdriven by a 700 kHz tone: each output's swing about vcm_q."""
    half = DETECTOR_SOURCE
    return "\n".join([
        "* model fit: gain stages overdriven", header, f".include {netlist}", supplies(),
        bias_lines({"ibias_g1", "ibias_g2", "ibias_slc"}),
        "vin_dc in_dc 0 0.4",
        f"vrep rep_src in_dc sin(0 0.15 {MODULATION:g})", f"vdet det_src in_dc sin(0 -0.15 {MODULATION:g})",
        f"rrep rep_src rep_out {half:g}", f"rdet det_src det_out {half:g}",
        "xgain1 det_out rep_out out1 vcm_q ibias_g1 cc_short vdda 0 gain1",
        "xgain2 out1 out2 vcm_q ibias_g2 cc_short vdda 0 gain2",
        "xslicer out2 vcm_q flag enable ibias_slc vdda 0 slicer",
        "xflag_load flag 0 0 vccd vccd flag_out sky130_fd_sc_hd__buf_2", "cflag_out flag_out 0 20f",
        ".control", "set num_threads=1", "tran 2n 8u 0 2n",
        "let up1 = v(out1) - v(vcm_q)", "let up2 = v(out2) - v(vcm_q)",
        "meas tran out1_high max up1 from=4u to=8u", "meas tran out1_low min up1 from=4u to=8u",
        "meas tran out2_high max up2 from=4u to=8u", "meas tran out2_low min up2 from=4u to=8u",
        ".endc", ".end"])


def slicer_deck(header, netlist):
    """The slicer fed a slow triangle above vcm_q through gain2's output resistance."""
    ramp = SLICER_RAMP
    return "\n".join([
        "* model fit: slicer thresholds", header, f".include {netlist}", supplies(),
        bias_lines({"ibias_slc"}),
        f"bramp src 0 v = v(vcm_q) + pwl(time, 0, -0.05, 1u, -0.05, 10u, {ramp:g}, 19u, -0.05)",
        "rsrc src out2 1k",
        "xslicer out2 vcm_q flag enable ibias_slc vdda 0 slicer",
        "xflag_load flag 0 0 vccd vccd flag_out sky130_fd_sc_hd__buf_2", "cflag_out flag_out 0 20f",
        ".control", "set num_threads=1", "save v(flag) v(out2) v(vcm_q)", "tran 2n 19u 0 2n",
        "let flag = v(flag)", "let input = v(out2) - v(vcm_q)", "write slicer.raw flag input", ".endc", ".end"])


def noise_deck(header, netlist):
    """The pair's noise at the detector outputs, loaded by gain1, as the trim bench reads it."""
    return "\n".join([
        "* model fit: pair noise", chain_harness(header, netlist),
        "iac 0 rf_a dc 0 ac 1", ".param fc=403e6 pav_dbm=-60",
        ".control", "set num_threads=1",
        f"noise v(xtop.rep_out, xtop.det_out) iac lin 200 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "let pair_uv = onoise_total*1e6", "echo \"pair_uv = $&pair_uv\"", ".endc", ".end"])


# Fits

def ekv_current(v, slope, threshold, specific, ut):
    """EKV interpolation of a diode-connected MOSFET's current, forward minus reverse."""
    forward = np.logaddexp(0, (v - threshold) / (2 * slope * ut))
    reverse = np.logaddexp(0, ((v - threshold) / slope - v) / (2 * ut))
    return specific * (forward ** 2 - reverse ** 2)


def fit_ekv(voltage, current, ut):
    """slope, threshold and specific current that fit log current by least squares (Gauss-Newton)."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if len(voltage) < 4 or np.any(current <= 0) or np.any(np.diff(voltage) <= 0):
        raise measure.MeasureError("the diode curve is not a rising set of at least four points")
    slope = 1.3
    threshold = float(voltage[len(voltage) // 2])
    specific = float(current[len(current) // 2])
    params = np.array([slope, threshold, math.log(specific)])
    for _ in range(100):
        def residual(p):
            model = ekv_current(voltage, p[0], p[1], math.exp(p[2]), ut)
            if np.any(model <= 0):
                return np.full_like(voltage, 1e3)
            return np.log(model) - np.log(current)
        base = residual(params)
        jacobian = np.empty((len(voltage), 3))
        for index in range(3):
            shifted = params.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residual(shifted) - base) / 1e-6
        delta, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        params = params + delta
        if np.max(np.abs(delta)) < 1e-10:
            break
    error = np.max(np.abs(residual(params)))
    if not math.isfinite(error) or error > 0.1:
        raise measure.MeasureError(f"the EKV fit misses the diode curve by {error:.3g} in log current")
    return float(params[0]), float(params[1]), float(math.exp(params[2]))


def pole_from_gains(low_gain, high_gain, low, high):
    """DC gain and the frequency of two equal poles from the gain magnitude at two frequencies."""
    ratio = low_gain / high_gain
    if ratio <= 1 or ratio >= (high / low) ** 2:
        raise measure.MeasureError(f"the gains {low_gain:.4g} and {high_gain:.4g} fit no pair of equal poles")
    pole = math.sqrt((high ** 2 - ratio * low ** 2) / (ratio - 1))
    return low_gain * (1 + (low / pole) ** 2), pole


def tanh_fundamental(amplitude, vsat, points=512):
    """Fundamental of vsat*tanh(amplitude*sin(theta)/vsat)."""
    theta = (np.arange(points) + 0.5) * 2 * np.pi / points
    return float(2 * np.mean(vsat * np.tanh(amplitude * np.sin(theta) / vsat) * np.sin(theta)))


def compression_point(runs):
    """The weakest CW run, of (dBm, linear amplitude, measured amplitude) in rising power, that shows compression.

    At a corner where the LNA still expands slightly at the weaker power, the stronger run sets vsat."""
    ordered = sorted(runs)
    for dbm, linear, measured in ordered:
        if 0 < measured < linear:
            return dbm, linear, measured
    found = ", ".join(f"{measured:.4g} V against {linear:.4g} V at {dbm:g} dBm" for dbm, linear, measured in ordered)
    raise measure.MeasureError(f"no compression to fit: {found}")


def fit_saturation(linear, measured):
    """vsat whose tanh turns a linear amplitude into the measured fundamental."""
    if not 0 < measured < linear:
        raise measure.MeasureError(f"no compression to fit: {measured:.4g} V against {linear:.4g} V linear")
    low, high = 1e-4, 100.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if tanh_fundamental(linear, middle) < measured:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def band_pass_shape(frequency, gain, low, high):
    s = 2j * np.pi * np.asarray(frequency)
    return gain * (s / (2 * np.pi * low)) / (1 + s / (2 * np.pi * low)) / (1 + s / (2 * np.pi * high))


def band_pass(frequency, response, centre=MODULATION):
    """Gain, sign and the two pole frequencies of a first-order band-pass fitted to a response."""
    frequency, response = np.asarray(frequency), np.asarray(response)
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise measure.MeasureError("the response has no peak inside the sweep")
    edge = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < edge)[0]
    above = np.nonzero(magnitude[peak:] < edge)[0]
    if len(below) == 0 or len(above) == 0:
        raise measure.MeasureError("the response has no -3 dB corner on one side")

    # Start from the -3 dB points, then fit log magnitude over the band that the envelope and its second harmonic
    # use. A capacitive-feedback stage falls more slowly than one pole far above its corner, which this leaves out.
    params = np.log([magnitude[peak], frequency[below[-1]], frequency[peak + above[0]]])
    inside = (frequency > frequency[below[-1]] / 3) & (frequency < frequency[peak + above[0]] * 1.2)

    def residual(p):
        return np.log(np.abs(band_pass_shape(frequency[inside], *np.exp(p)))) - np.log(magnitude[inside])

    for _ in range(50):
        base = residual(params)
        jacobian = np.empty((len(base), 3))
        for index in range(3):
            shifted = params.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residual(shifted) - base) / 1e-6
        delta, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        params = params + delta
        if np.max(np.abs(delta)) < 1e-9:
            break
    error = np.max(np.abs(residual(params)))
    if error > 0.15:
        raise measure.MeasureError(f"the response is no first-order band-pass: {error:.3g} off in log magnitude")
    gain, low, high = np.exp(params)
    at_centre = complex(np.interp(math.log(centre), np.log(frequency), response.real),
                        np.interp(math.log(centre), np.log(frequency), response.imag))
    sign = 1.0 if at_centre.real >= 0 else -1.0
    return float(gain), sign, float(low), float(high)


def thresholds(time, flag, value, vdd):
    """Slicer input at the flag's rise and at its fall, from one up-and-down ramp."""
    edges = measure.crossings(time, flag, vdd / 2)
    rises = [when for when, direction in edges if direction > 0]
    falls = [when for when, direction in edges if direction < 0]
    if len(rises) != 1 or len(falls) != 1:
        raise measure.MeasureError(f"the flag rose {len(rises)} and fell {len(falls)} times on one ramp")
    rise, fall = rises[0], falls[0]
    if fall < rise:
        raise measure.MeasureError("the flag fell before it rose")
    return float(np.interp(rise, time, value)), float(np.interp(fall, time, value))


# Model decks

def model_cards(params):
    p = params
    return "\n".join([
        f".model pocwake_bias_fit pocwake_bias level={p['vcm_q']:.6g}",
        f".model pocwake_lna_fit pocwake_lna rin={1 / p['lna_conductance']:.6g} cin={p['lna_capacitance']:.6g} "
        f"lin={p['lna_inductance']:.6g} gain={p['lna_gain']:.6g} pole={p['lna_pole']:.6g} vsat={p['lna_vsat']:.6g}",
        f".model pocwake_detector_fit pocwake_detector bias={p['detector_bias']:.6g} slope={p['detector_slope']:.6g} "
        f"threshold={p['detector_threshold']:.6g} specific={p['detector_specific']:.6g} "
        f"coupling={p['coupling']:.6g} node={p['node']:.6g} r1={p['r1']:.6g} c1={p['c1']:.6g} "
        f"r2={p['r2']:.6g} c2={p['c2']:.6g} noise={p.get('detector_noise', 0):.6g}",
        f".model pocwake_gain1_fit pocwake_gain gain={p['gain1']:.6g} sign={p['gain1_sign']:g} "
        f"high_pass={p['gain1_high_pass']:.6g} low_pass={p['gain1_low_pass']:.6g} swing_up={p['gain1_up']:.6g} "
        f"swing_down={p['gain1_down']:.6g} cin={p['gain1_cin']:.6g} gin={p['gain1_gin']:.6g}",
        f".model pocwake_gain2_fit pocwake_gain gain={p['gain2']:.6g} sign={p['gain2_sign']:g} "
        f"high_pass={p['gain2_high_pass']:.6g} low_pass={p['gain2_low_pass']:.6g} swing_up={p['gain2_up']:.6g} "
        f"swing_down={p['gain2_down']:.6g} cin=0",
        f".model pocwake_slicer_fit pocwake_slicer rise={p['slicer_rise']:.6g} fall={p['slicer_fall']:.6g} "
        f"vdd={p['vdd']:.6g}"])


def model_deck(params, power_dbm, carrier, stop, depth=0.5, save=("pair",)):
    step = 1 / (20 * carrier)
    vectors = {"pair": "v(xm.rep_out) - v(xm.det_out)", "out2": "v(xm.out2)", "vcm_q": "v(xm.vcm_q)", "flag": "v(flag)"}
    lets = [f"let {name} = {vectors[name]}" for name in save]
    return "\n".join([
        f"* model run at {power_dbm:g} dBm, {carrier / 1e6:g} MHz",
        f".include {ROOT / 'model' / 'chain.spice'}", model_cards(params),
        f".temp {params['temp']:g}",
        f".param emf={emf(power_dbm):.6g}",
        f"brf emf 0 v = {{emf}}*(1 + {depth:g}*sin(2*pi*{MODULATION:g}*time))*sin(2*pi*{carrier:g}*time)",
        "rrf emf rf_a 50", "cblock rf_a rf_in 100p", "cpad rf_in 0 300f",
        "xm rf_in flag 0 pocwake_model",
        ".control", f"pre_osdi {OSDI}", "set num_threads=1",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", *lets, f"write model.raw {' '.join(save)}", ".endc", ".end"])


def model_noise_deck(params):
    """The model's pair noise with a unit noise current, to scale the detector's noise parameter."""
    unit = dict(params, detector_noise=1.0)
    return "\n".join([
        "* model noise", f".include {ROOT / 'model' / 'chain.spice'}", model_cards(unit), f".temp {params['temp']:g}",
        "vac emf 0 dc 0 ac 1", "rrf emf rf_a 50", "cblock rf_a rf_in 100p", "cpad rf_in 0 300f",
        "xm rf_in flag 0 pocwake_model",
        ".control", f"pre_osdi {OSDI}", "set num_threads=1",
        f"noise v(xm.rep_out, xm.det_out) vac lin 200 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "let pair_v = onoise_total", "echo \"pair_v = $&pair_v\"", ".endc", ".end"])


# Runs

def run_decks(decks, workdir, jobs):
    """Run named decks, jobs at a time, each in its own folder; return each one's log."""
    def one(name, deck):
        print(f"model: running {name}", file=sys.stderr, flush=True)
        return name, ngspice.run(deck, Path(workdir) / name, "run", minutes=30)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(lambda item: one(*item), decks.items()))


def fit(header, netlist, workdir, jobs, corner_vdd, corner_temp, noise=False):
    """Every model parameter from the block decks at one corner."""
    ut = 1.380649e-23 * (corner_temp + 273.15) / 1.602176634e-19
    decks = {"passives": passives_deck(header), "diode": diode_deck(header), "ac": chain_ac_deck(header, netlist),
             "gain": gain_deck(header, netlist), "clip": clip_deck(header, netlist),
             "slicer": slicer_deck(header, netlist),
             **{f"compression_{-dbm:g}": chain_tone_deck(header, netlist, dbm, COMPARE_CARRIER, 0.3e-6, depth=0)
                for dbm in COMPRESSION_DBM}}
    if noise:
        decks["noise"] = noise_deck(header, netlist)
    logs = run_decks(decks, workdir, jobs)
    workdir = Path(workdir)
    params = {"vdd": corner_vdd, "temp": corner_temp}

    # Passives and operating point
    params.update(figures(logs["passives"], ["r1", "r2", "coupling", "c1", "c2"]))
    ac = figures(logs["ac"], ["node_dc", "vcm_q"] + [f"{kind}_{key}" for key in ("403", "915", "950")
                                                     for kind in ("gain", "ratio", "conductance", "susceptance")])
    params["vcm_q"] = ac["vcm_q"]

    # Diode law, and the bias current that holds the node where the chain holds it
    current = np.arange(1, 201) * 0.2e-6
    _, (voltage,) = measure.read_wrdata(workdir / "diode" / "diode.txt", 1)
    if len(voltage) != len(current):
        raise measure.MeasureError("the diode sweep has the wrong length")
    slope, threshold, specific = fit_ekv(voltage, current, ut)
    params.update(detector_slope=slope, detector_threshold=threshold, detector_specific=specific)
    params["detector_bias"] = float(ekv_current(np.array([ac["node_dc"]]), slope, threshold, specific, ut)[0])

    # Node capacitance from the carrier's coupling ratio at 403 MHz
    omega = 2 * math.pi * COMPARE_CARRIER
    gm = params["detector_bias"] / (slope * ut)
    filter_admittance = 1 / (params["r1"] + 1 / (1j * omega * params["c1"]))
    ratio = ac["ratio_403"]
    low, high = 0.0, 20 * params["coupling"]
    for _ in range(100):
        middle = (low + high) / 2
        divider = abs(1j * omega * params["coupling"] / (1j * omega * (params["coupling"] + middle) + gm + filter_admittance))
        low, high = (middle, high) if divider > ratio else (low, middle)
    params["node"] = (low + high) / 2
    if params["node"] >= 19 * params["coupling"]:
        raise measure.MeasureError(f"no node capacitance gives the coupling ratio {ratio:.4g}")

    # LNA: input admittance, small-signal pole, then compression from the CW run
    params["lna_conductance"] = ac["conductance_403"]
    # A negative susceptance is an inductor, since a negative capacitance would make the transient unstable
    susceptance = ac["susceptance_403"]
    params["lna_capacitance"] = max(susceptance, 0.0) / omega
    params["lna_inductance"] = -1 / (omega * susceptance) if susceptance < 0 else 0.0
    if params["lna_conductance"] <= 0:
        raise measure.MeasureError("the LNA's input conductance is not positive")
    params["lna_gain"], params["lna_pole"] = pole_from_gains(ac["gain_403"], ac["gain_915"], 403e6, 915e6)
    period = 1 / COMPARE_CARRIER
    window = (0.2e-6, 0.2e-6 + 40 * period)
    roll_off = 1 / (1 + (COMPARE_CARRIER / params["lna_pole"]) ** 2)
    runs = []
    for dbm in COMPRESSION_DBM:
        vectors = measure.read_raw(workdir / f"compression_{-dbm:g}" / "chain.raw")
        time = measure.vector(vectors, "time")
        rf_in = measure.carrier_amplitude(time, measure.vector(vectors, "rf_in"), period, *window)
        lna_out = measure.carrier_amplitude(time, measure.vector(vectors, "lna_out"), period, *window)
        runs.append((dbm, params["lna_gain"] * rf_in, lna_out / roll_off))
    _, linear, measured = compression_point(runs)
    params["lna_vsat"] = fit_saturation(linear, measured)
    params["lna_compression_mv"] = measured * roll_off * 1e3

    # Gain stages
    frequency, (h1, h2, y_in) = measure.read_wrdata(workdir / "gain" / "gain.txt", 3, complex_values=True)
    params["gain1"], params["gain1_sign"], params["gain1_high_pass"], params["gain1_low_pass"] = band_pass(frequency, h1)
    params["gain2"], params["gain2_sign"], params["gain2_high_pass"], params["gain2_low_pass"] = band_pass(frequency, h2)
    params["gain1_cin"] = float(np.interp(math.log(MODULATION), np.log(frequency), y_in.imag)) / (2 * math.pi * MODULATION)
    params["gain1_gin"] = float(np.interp(math.log(MODULATION), np.log(frequency), y_in.real))
    clip = figures(logs["clip"], ["out1_high", "out1_low", "out2_high", "out2_low"])
    params.update(gain1_up=clip["out1_high"], gain1_down=-clip["out1_low"],
                  gain2_up=clip["out2_high"], gain2_down=-clip["out2_low"])
    if min(params[name] for name in ("gain1_up", "gain1_down", "gain2_up", "gain2_down")) <= 0:
        raise measure.MeasureError("an overdriven stage did not swing both ways about vcm_q")

    # Slicer
    vectors = measure.read_raw(workdir / "slicer" / "slicer.raw")
    params["slicer_rise"], params["slicer_fall"] = thresholds(
        measure.vector(vectors, "time"), measure.vector(vectors, "flag"), measure.vector(vectors, "input"), corner_vdd)

    # Pair noise, scaled onto the detector's noise current
    if noise:
        pair_uv = figures(logs["noise"], ["pair_uv"])["pair_uv"]
        unit = figures(ngspice.run(model_noise_deck(params), workdir / "model_noise", "run"), ["pair_v"])["pair_v"]
        params["pair_noise_uv"] = pair_uv
        params["detector_noise"] = pair_uv * 1e-6 / unit
    return params


def model_tone(params, power_dbm, carrier, workdir):
    stop = SETTLE + PERIODS / MODULATION
    ngspice.run(model_deck(params, power_dbm, carrier, stop), workdir, "run")
    vectors = measure.read_raw(Path(workdir) / "model.raw")
    return measure.tone_amplitude(measure.vector(vectors, "time"), measure.vector(vectors, "pair"), MODULATION, SETTLE, stop)


def transistor_tone(workdir):
    vectors = measure.read_raw(Path(workdir) / "chain.raw")
    stop = SETTLE + PERIODS / MODULATION
    return measure.tone_amplitude(measure.vector(vectors, "time"), measure.vector(vectors, "pair"), MODULATION, SETTLE, stop)


def agreement(model, transistors):
    """Worst model error in dB over the powers, as a magnitude."""
    if set(model) != set(transistors) or not model:
        raise measure.MeasureError("the model and the transistors were not run at the same powers")
    errors = []
    for power in model:
        if model[power] <= 0 or transistors[power] <= 0:
            raise measure.MeasureError(f"no tone at {power:g} dBm")
        errors.append(abs(20 * math.log10(model[power] / transistors[power])))
    return max(errors)


def law_range(powers, outputs, tolerance=1.0):
    """Widest span of input power whose output stays within tolerance dB of one unit-slope line.

    The output voltage of a square-law detector is proportional to input power, so it is taken as 10 log10, and the
    tolerance is referred to the input.
    """
    powers, outputs = np.asarray(powers, float), np.asarray(outputs, float)
    if len(powers) < 2 or np.any(np.diff(powers) <= 0) or np.any(outputs <= 0):
        raise measure.MeasureError("the law needs rising powers and positive outputs")
    offsets = 10 * np.log10(outputs) - powers
    best = 0.0
    for first in range(len(powers)):
        for last in range(first + 1, len(powers)):
            span = offsets[first:last + 1]
            if span.max() - span.min() <= 2 * tolerance:
                best = max(best, powers[last] - powers[first])
    return float(best)


def print_params(prefix, params):
    shown = {"lna_gain_db": 20 * math.log10(params["lna_gain"]), "lna_pole_mhz": params["lna_pole"] / 1e6,
             "lna_vsat_mv": params["lna_vsat"] * 1e3, "lna_rin_ohm": 1 / params["lna_conductance"],
             "detector_slope": params["detector_slope"], "detector_bias_ua": params["detector_bias"] * 1e6,
             "detector_k_per_v": 1 / (4 * params["detector_slope"] * 1.380649e-23 * (params["temp"] + 273.15) / 1.602176634e-19),
             "coupling_ratio": params["coupling"] / (params["coupling"] + params["node"]),
             "gain1_db": 20 * math.log10(params["gain1"]), "gain1_high_pass_khz": params["gain1_high_pass"] / 1e3,
             "gain1_low_pass_mhz": params["gain1_low_pass"] / 1e6,
             "gain2_db": 20 * math.log10(params["gain2"]), "gain2_high_pass_khz": params["gain2_high_pass"] / 1e3,
             "gain2_low_pass_mhz": params["gain2_low_pass"] / 1e6,
             "slicer_rise_mv": params["slicer_rise"] * 1e3, "slicer_fall_mv": params["slicer_fall"] * 1e3}
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


def corner_settings():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_VDD and SIGNOFF_TEMP must be set") from None


def compare(arguments):
    header, netlist, workdir = f".include {os.environ['SIGNOFF_HEADER']}", os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = corner_settings()
    params = fit(header, netlist, workdir / "fit", arguments.jobs, vdd, temp)
    (workdir / "fit.json").write_text(json.dumps(params, indent=1))
    stop = SETTLE + PERIODS / MODULATION
    decks = {f"chain_{-power:.0f}": chain_tone_deck(header, netlist, power, COMPARE_CARRIER, stop) for power in COMPARE_POWERS}
    run_decks(decks, workdir, arguments.jobs)
    transistors, model = {}, {}
    for power in COMPARE_POWERS:
        transistors[power] = transistor_tone(workdir / f"chain_{-power:.0f}")
        model[power] = model_tone(params, power, COMPARE_CARRIER, workdir / f"model_{-power:.0f}")
        print(f"tone_{-power:.0f}_dbm_mv = {transistors[power] * 1e3:.6g}")
        print(f"model_tone_{-power:.0f}_dbm_mv = {model[power] * 1e3:.6g}")
    print_params("model", params)
    print(f"detector_error_db = {agreement(model, transistors):.6g}")
    return 0


def law(arguments):
    header, netlist, workdir = f".include {os.environ['SIGNOFF_HEADER']}", os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = corner_settings()
    params = fit(header, netlist, workdir / "fit", arguments.jobs, vdd, temp, noise=True)
    (workdir / "fit.json").write_text(json.dumps(params, indent=1))
    powers = np.arange(-80.0, -19.0, 2.0)
    tones = sweep(params, powers, COMPARE_CARRIER, workdir / "law", arguments.jobs)
    floor = params["pair_noise_uv"] * 1e-6 * math.sqrt(2)
    outputs = np.sqrt(np.array(tones) ** 2 + floor ** 2)
    print_params("model_law", params)
    print(f"pair_noise_uv = {params['pair_noise_uv']:.6g}")
    print(f"square_law_range_db = {law_range(powers, outputs):.6g}")
    return 0


def sweep(params, powers, carrier, workdir, jobs):
    def one(power):
        return model_tone(params, power, carrier, Path(workdir) / f"p{-power:.0f}_{carrier / 1e6:.0f}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, powers))


def least_clearing(powers, lobes, threshold):
    """Least power from which every stronger power's smaller lobe clears the threshold, or None."""
    pairs = sorted(zip(powers, lobes))
    if not pairs:
        raise measure.MeasureError("no powers were run")
    least = None
    for power, lobe in reversed(pairs):
        if not math.isfinite(lobe):
            raise measure.MeasureError(f"no lobe at {power:g} dBm")
        if lobe < threshold:
            break
        least = power
    return least


def sweep_corner(params, corner, workdir, jobs):
    """Conversion and out2's smaller lobe from -60 to -20 dBm at each carrier, on the model."""
    stop = 10e-6
    lobe_window = (stop - 3 / MODULATION, stop)
    work = [(carrier, power) for carrier in SWEEP_CARRIERS for power in SWEEP_POWERS]

    def one(item):
        carrier, power = item
        folder = Path(workdir) / corner / f"p{-power:.0f}_{carrier / 1e6:.0f}"
        deck = model_deck(params, power, carrier, stop, save=("pair", "out2", "vcm_q"))
        ngspice.run(deck, folder, "run")
        vectors = measure.read_raw(folder / "model.raw")
        time = measure.vector(vectors, "time")
        tone = measure.tone_amplitude(time, measure.vector(vectors, "pair"), MODULATION, SETTLE, SETTLE + PERIODS / MODULATION)
        upper, lower = measure.lobes(time, measure.vector(vectors, "out2"), measure.vector(vectors, "vcm_q"), *lobe_window)
        return carrier, power, tone, min(upper, lower)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, work))


def revision():
    """The commit, if the tree is clean, else 'uncommitted tree'."""
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return "uncommitted tree" if dirty or not commit else f"commit {commit}"


def model_sweep(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fits = {}
    for item in arguments.fit:
        corner, _, path = item.partition("=")
        fits[corner] = json.loads(Path(path).read_text())
    run = revision()
    out = Path(arguments.out)
    rows, sensitivity = {}, []
    for corner, params in fits.items():
        print(f"model sweep: {corner}", file=sys.stderr, flush=True)
        rows[corner] = sweep_corner(params, corner, out, arguments.jobs)
        for carrier in SWEEP_CARRIERS:
            found = [(power, lobe) for each, power, _, lobe in rows[corner] if each == carrier]
            least = least_clearing([power for power, _ in found], [lobe for _, lobe in found], params["slicer_rise"])
            sensitivity.append((corner, carrier / 1e6, least, params["slicer_rise"]))

    # Record the sensitivity for make sensitivity
    lines = ["corner,carrier_mhz,sensitivity_dbm,commit"]
    for corner, carrier, least, _ in sensitivity:
        lines.append(f"{corner},{carrier:g},{'' if least is None else f'{least:g}'},{run}")
    (out / "sensitivity.csv").write_text("\n".join(lines) + "\n")

    # Plot the conversion at 403 MHz
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in rows:
        points = [(power, tone) for carrier, power, tone, _ in rows[corner] if carrier == SWEEP_CARRIERS[0]]
        axis.semilogy([p for p, _ in points], [t * 1e3 for _, t in points], marker=".", label=corner)
    axis.set_xlabel("carrier power at 403 MHz (dBm)")
    axis.set_ylabel("pair tone at 700 kHz (mV)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title(f"Detector conversion on the model ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_sweep.png")

    # Write the page
    text = ["# Model sweep", "",
            f"Generated by `make model-sweep` (python3 -m pocwake.model sweep) on the {run}. Do not edit.", "",
            "Every figure here comes from the Verilog-A model (model/pocwake.va), whose parameters the model_law bench",
            "fitted to the block benches at each corner (lna, detector and bias extracted, gain1, gain2 and slicer",
            "schematic). The carrier is 50 percent AM at 700 kHz from a 50 ohm source through the DC block and pad.",
            "", "![Conversion on the model](model_sweep.png)", "",
            "## Conversion", "", "Pair tone at rep_out - det_out, 700 kHz amplitude in mV, 403 MHz carrier.", "",
            "| Power (dBm) | " + " | ".join(rows) + " |", "|---|" + "---|" * len(rows)]
    for index, power in enumerate(SWEEP_POWERS):
        cells = []
        for corner in rows:
            tone = [t for carrier, p, t, _ in rows[corner] if carrier == SWEEP_CARRIERS[0] and p == power][0]
            cells.append(f"{tone * 1e3:.3g}")
        text.append(f"| {power:g} | " + " | ".join(cells) + " |")
    text += ["", "## Sensitivity", "",
             "The sensitivity is the least power from which out2's smaller lobe about vcm_q clears the slicer's",
             "rising threshold at every stronger power of the sweep. It is a model figure, and `make sensitivity`",
             "checks it on the transistors (doc/sensitivity.md).", "",
             "| Corner | Carrier (MHz) | Rising threshold (mV) | Sensitivity (dBm) |", "|---|---|---|---|"]
    for corner, carrier, least, rise in sensitivity:
        shown = "above -20, never clears" if least is None else f"{least:g}"
        text.append(f"| {corner} | {carrier:g} | {rise * 1e3:.1f} | {shown} |")
    text += ["", "## Smaller lobe of out2", "", "mV about vcm_q.", "",
             "| Power (dBm) | " + " | ".join(f"{corner} {carrier / 1e6:g} MHz" for corner in rows for carrier in SWEEP_CARRIERS) + " |",
             "|---|" + "---|" * (len(rows) * len(SWEEP_CARRIERS))]
    for power in SWEEP_POWERS:
        cells = []
        for corner in rows:
            for carrier in SWEEP_CARRIERS:
                lobe = [l for c, p, _, l in rows[corner] if c == carrier and p == power][0]
                cells.append(f"{lobe * 1e3:.1f}")
        text.append(f"| {power:g} | " + " | ".join(cells) + " |")
    (ROOT / "doc" / "model_sweep.md").write_text("\n".join(text) + "\n")
    print(f"model sweep: wrote doc/model_sweep.md, doc/model_sweep.png and {out / 'sensitivity.csv'}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["compare", "law", "sweep"])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--fit", action="append", default=[], help="CORNER=fit.json, for the sweep")
    parser.add_argument("--out", default=str(ROOT / "build" / "model_sweep"))
    arguments = parser.parse_args()
    if not OSDI.is_file():
        print(f"model: {OSDI} is missing; run make build", file=sys.stderr)
        return 1
    if arguments.bench == "sweep":
        if not arguments.fit:
            parser.error("the sweep needs --fit CORNER=fit.json")
        return model_sweep(arguments)
    return compare(arguments) if arguments.bench == "compare" else law(arguments)


if __name__ == "__main__":
    sys.exit(main())
