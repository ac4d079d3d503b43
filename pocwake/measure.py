"""Measurements of bench results"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# Reading

def read_wrdata(path, vectors, complex_values=False):
    """x and the vectors of an ngspice wrdata file, each vector as a numpy array."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
    width = vectors * (3 if complex_values else 2)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows are not {width} numbers wide")
    table = np.array(rows)
    step = width // vectors
    x = table[:, 0]
    if any(not np.array_equal(table[:, index * step], x) for index in range(vectors)):
        raise MeasureError(f"{path}: the sweep column differs between vectors")
    if complex_values:
        values = [table[:, index * step + 1] + 1j * table[:, index * step + 2] for index in range(vectors)]
    else:
        values = [table[:, index * step + 1] for index in range(vectors)]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return x, values


def read_raw(path):
    """The vectors of an ngspice raw file, binary or ASCII, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    names, count, points, complex_values, position = [], None, None, False, 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: the header never ends")
        line = data[position:end].decode(errors="replace").strip()
        position = end + 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            complex_values = "complex" in line
        elif line == "Variables:":
            if count is None:
                raise MeasureError(f"{path}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode(errors="replace").split()
                if end < 0 or len(words) < 2:
                    raise MeasureError(f"{path}: a variable line is garbled")
                names.append(words[1].lower())
                position = end + 1
        elif line in ("Binary:", "Values:"):
            break
    if count is None or points is None or len(names) != count:
        raise MeasureError(f"{path}: the header lacks its variables or points")
    width = 2 if complex_values else 1
    if line == "Binary:":
        body = data[position:position + 8 * width * count * points]
        if len(body) != 8 * width * count * points:
            raise MeasureError(f"{path}: holds {len(body) // (8 * width * count)} of {points} points")
        values = np.frombuffer(body, dtype="<f8")
        table = values.reshape(points, count * width)
    else:
        numbers = re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", data[position:].decode(errors="replace"))
        per_point = 1 + count * width
        if len(numbers) < per_point * points:
            raise MeasureError(f"{path}: holds fewer values than its header says")
        rows = np.array(numbers[:per_point * points], dtype=float).reshape(points, per_point)
        table = rows[:, 1:]
    if complex_values:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(vectors, name):
    """A vector by name. ngspice's write names a voltage v(NAME) and a current i(NAME), so both are looked up too."""
    for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
        if key in vectors:
            return np.real_if_close(vectors[key])
    raise MeasureError(f"no vector {name} among {', '.join(sorted(vectors))}")


# Frequency domain

def band(x, values, low, high):
    inside = (x >= low) & (x <= high)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g} Hz")
    return [value[inside] for value in values], x[inside]


def s11_max_db(frequency, s11, low=400e6, high=950e6):
    """Worst input match in the band, in dB."""
    (s11,), _ = band(frequency, [s11], low, high)
    return float(np.max(20 * np.log10(np.abs(s11))))


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor seen from the input."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(frequency, s11, s12, s21, s22, low=1e6, high=20e9):
    parts, frequency = band(frequency, [s11, s12, s21, s22], low, high)
    values = mu_factor(*parts)
    worst = int(np.argmin(values))
    return float(values[worst]), float(frequency[worst])


def phase_margin(frequency, loop):
    """Phase margin in degrees at the lowest unity crossing of a return ratio that is positive at low frequency."""
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequencies do not rise")
    if loop[0].real <= 0 or abs(loop[0]) <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz is {loop[0]:.3g}, not a return ratio above 1")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    magnitude = np.abs(loop)
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 1 > magnitude[index + 1]:
            share = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            unity = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
            return 180.0 + crossing, unity
    raise MeasureError("the loop gain never falls through unity")


# Time domain

def crossings(time, value, threshold):
    """Times and directions (+1 rising, -1 falling) where the waveform crosses the threshold."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time runs backwards")
    above = value > threshold
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        when = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        found.append((float(when), 1 if v1 > v0 else -1))
    return found


def grid_boundary(edges, low, high, period):
    """A window boundary mid-way through the flag's low interval, phased from the median of the rising edges.

    Rising edges between low and high give the phase, and the median time from each rise to the next fall gives the
    high interval. With no rising edge there the boundary is low itself, so a stuck flag still counts its errors.
    """
    rises = [when for when, sign in edges if sign > 0 and low <= when < high]
    if not rises:
        return low
    first = rises[0]
    offsets = [((when - first + period / 2) % period) - period / 2 for when in rises]
    rise = first + float(np.median(offsets))
    highs = []
    for when in rises:
        fall = next((other for other, sign in edges if sign < 0 and other > when), None)
        if fall is not None and fall - when < period:
            highs.append(fall - when)
    high_time = float(np.median(highs)) if highs else period / 2
    return rise + (period + high_time) / 2


def grid_start(edges, start, period, cycles):
    """Start of the first of the fixed windows, the grid's boundary that lies within half a period of start."""
    boundary = grid_boundary(edges, start, start + cycles * period, period)
    return boundary + period * math.ceil((start - period / 2 - boundary) / period)


def window_counts(edges, start, period, cycles):
    """Rising and falling edges in each period window from start."""
    counts = []
    for cycle in range(cycles):
        low, high = start + cycle * period, start + (cycle + 1) * period
        inside = [sign for when, sign in edges if low <= when < high]
        counts.append((inside.count(1), inside.count(-1)))
    return counts


def edge_errors(edges, start, period, cycles):
    """Missing plus extra edges over exactly cycles windows of one fixed grid near start.

    Each window must hold exactly one rising and one falling edge.
    """
    first = grid_start(edges, start, period, cycles)
    return sum(abs(rises - 1) + abs(falls - 1) for rises, falls in window_counts(edges, first, period, cycles))


def first_correct_edge(edges, start, period, cycles):
    """Time of the first edge from which the flag follows the modulation to the end of the run.

    The grid is phased from the rising edges of the run's second half, where the flag has settled. The window holding
    the first correct edge may hold only one of the pair, since the flag can start in either state, and every later
    window must hold exactly one rising and one falling edge.
    """
    settled = start + (cycles // 2) * period
    boundary = grid_boundary(edges, settled, start + cycles * period, period)
    first = boundary + period * math.ceil((start - boundary) / period)
    windows = int((start + cycles * period - first) / period)
    counts = window_counts(edges, first, period, windows)
    for index in range(windows - 2):
        if counts[index] in ((1, 0), (0, 1), (1, 1)) and all(count == (1, 1) for count in counts[index + 1:]):
            low = first + index * period
            return min(when for when, _ in edges if when >= low)
    raise MeasureError(f"the flag never settles into one rise and one fall a period within {cycles} periods")


def follows(edges, low, high):
    """True if the flag rose and later fell between low and high."""
    inside = [sign for when, sign in edges if low <= when <= high]
    return 1 in inside and -1 in inside[inside.index(1):]


def level_at(edges, when, initial=0):
    """The flag's level (1 high, 0 low) just after a time, from its edges and its level at the start."""
    before = [sign for edge, sign in edges if edge <= when]
    return (1 if before[-1] > 0 else 0) if before else initial


def message_end(edges, end, run_end, settle=5e-6, watch=20e-6):
    """Time from a message's end until the flag is low for good, and the edges after the settling allowance.

    A flag still high at the end of the watch gives the whole span, settle plus watch.
    """
    stop = end + settle + watch
    if run_end < stop:
        raise MeasureError(f"the run ends at {run_end:g} s, before the watch ends at {stop:g} s")
    after = [(when, sign) for when, sign in edges if end < when <= stop]
    if level_at(edges, stop):
        low = settle + watch
    else:
        low = after[-1][0] - end if after else 0.0
    late = sum(1 for when, _ in after if when >= end + settle)
    return low, late


def carrier_amplitude(time, value, carrier_period, start, stop):
    """Mean half peak-to-peak over whole carrier cycles between start and stop."""
    cycles = int((stop - start) / carrier_period)
    if cycles < 1:
        raise MeasureError("the window holds no whole carrier cycle")
    halves = []
    for cycle in range(cycles):
        low, high = start + cycle * carrier_period, start + (cycle + 1) * carrier_period
        inside = (time >= low) & (time < high)
        if inside.sum() < 4:
            raise MeasureError(f"fewer than four points in the carrier cycle at {low:g} s")
        halves.append((value[inside].max() - value[inside].min()) / 2)
    return float(np.mean(halves))


def tone_amplitude(time, value, frequency, start, stop):
    """Amplitude of one frequency over whole periods between start and stop, by projection on sine and cosine."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 16:
        raise MeasureError("too few points for a tone")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 0.01 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:.3g} periods, not a whole number")
    t, v = time[inside], value[inside] - np.mean(value[inside])
    weights = np.gradient(t)
    sine = np.sum(v * np.sin(2 * np.pi * frequency * t) * weights)
    cosine = np.sum(v * np.cos(2 * np.pi * frequency * t) * weights)
    return float(2 * math.hypot(sine, cosine) / (stop - start))


def lobes(time, value, reference, start, stop):
    """Largest excursion above and below the reference in the window."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    difference = value[inside] - reference[inside]
    return float(difference.max()), float(-difference.min())


def settle_time(time, value, event, final_start, final_stop, tolerance, live, relative=False):
    """Time from the event until the waveform last leaves the band about its final mean.

    A final mean smaller in magnitude than live is a dead circuit, and a trace that never leaves the band before the
    final window shows no start-up. Neither has settled, so both give the whole span from the event to the end of
    the final window, which no limit inside the run accepts.
    """
    window = (time >= final_start) & (time <= final_stop)
    if window.sum() < 2:
        raise MeasureError("the final window holds fewer than two points")
    if final_start <= event:
        raise MeasureError("the final window must follow the event")
    final = float(np.mean(value[window]))
    band_half = tolerance * abs(final) if relative else tolerance
    after = (time >= event) & (time < final_start)
    if after.sum() < 2:
        raise MeasureError("no points between the event and the final window")
    away = np.abs(value - final) > band_half
    if not abs(final) >= live:
        print(f"measure: the final value {final:.4g} is below {live:.4g}, so the circuit is dead", file=sys.stderr)
        return float(final_stop - event)
    if not np.any(away & (time < final_start)):
        print("measure: the trace never leaves its final band, so it shows no start-up", file=sys.stderr)
        return float(final_stop - event)
    outside = np.nonzero(after & away)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    return float(time[min(last + 1, len(time) - 1)] - event)


def run_time(text):
    """Analysis seconds and transient points from the statistics that ngspice's rusage prints."""
    seconds = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)
    points = re.findall(r"(?m)^Transient timepoints = (\d+)", text)
    if not seconds or not points:
        raise MeasureError("the log holds no rusage statistics of a transient run")
    try:
        return float(seconds[-1]), int(points[-1])
    except ValueError:
        raise MeasureError(f"unreadable run time {seconds[-1]!r}") from None


# Command line

def _print(name, value):
    print(f"{name} = {value:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pocwake.measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    s11 = commands.add_parser("s11")
    s11.add_argument("file")
    s11.add_argument("--low", type=float, default=400e6)
    s11.add_argument("--high", type=float, default=950e6)
    mu = commands.add_parser("mu")
    mu.add_argument("file")
    mu.add_argument("--low", type=float, default=1e6)
    mu.add_argument("--high", type=float, default=20e9)
    pm = commands.add_parser("pm")
    pm.add_argument("file")
    pm.add_argument("--name", required=True)
    wake = commands.add_parser("wake", help="edge errors and amplitudes of a chain run")
    wake.add_argument("raw")
    wake.add_argument("--vdd", type=float, required=True)
    wake.add_argument("--start", type=float, required=True, help="first counting window, s")
    wake.add_argument("--period", type=float, default=1 / 700e3)
    wake.add_argument("--cycles", type=int, default=8)
    wake.add_argument("--carrier", type=float, help="carrier frequency, Hz, for lna_out_mv")
    first = commands.add_parser("first", help="delay from an event to the first correct flag edge")
    first.add_argument("raw")
    first.add_argument("--vdd", type=float, required=True)
    first.add_argument("--event", type=float, required=True, help="time of the event, s")
    first.add_argument("--start", type=float, required=True, help="first window that may hold a correct edge, s")
    first.add_argument("--period", type=float, default=1 / 700e3)
    first.add_argument("--name", required=True)
    quiet = commands.add_parser("quiet", help="flag edges and out2 excursion with no RF")
    quiet.add_argument("raw")
    quiet.add_argument("--vdd", type=float, required=True)
    quiet.add_argument("--start", type=float, required=True)
    quiet.add_argument("--message", type=float, nargs=2, required=True, metavar=("START", "END"),
                       help="the message that arms the flag, which must rise and fall during it")
    ending = commands.add_parser("message_end", help="the flag after the end of a message")
    ending.add_argument("--vdd", type=float, required=True)
    ending.add_argument("--case", nargs=3, action="append", required=True, metavar=("RAW", "START", "END"),
                        help="a run and its message's start and end, s; with several cases the worst is printed")
    settle = commands.add_parser("settle", help="settling time of a vector after an event")
    settle.add_argument("raw")
    settle.add_argument("--vector", required=True)
    settle.add_argument("--case", type=float, nargs=3, action="append", required=True, metavar=("EVENT", "START", "STOP"),
                        help="event time and final window; with several cases the slowest is printed")
    settle.add_argument("--tolerance", type=float, required=True)
    settle.add_argument("--relative", action="store_true", help="tolerance as a share of the final value")
    settle.add_argument("--live", type=float, required=True, help="least magnitude of a final value that is not dead")
    settle.add_argument("--name", required=True)
    listing = commands.add_parser("edges", help="list the flag's edges")
    listing.add_argument("raw")
    listing.add_argument("--vdd", type=float, required=True)
    cpu = commands.add_parser("cpu", help="CPU time of a run from its log")
    cpu.add_argument("log")
    arguments = parser.parse_args(arguments)
    try:
        run(arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


def run(arguments):
    if arguments.command == "s11":
        frequency, (s11,) = read_wrdata(arguments.file, 1, complex_values=True)
        _print("s11_max_db", s11_max_db(frequency, s11, arguments.low, arguments.high))
    elif arguments.command == "mu":
        frequency, parts = read_wrdata(arguments.file, 4, complex_values=True)
        value, where = mu_min(frequency, *parts, low=arguments.low, high=arguments.high)
        _print("mu_min", value)
        _print("mu_min_at_ghz", where / 1e9)
    elif arguments.command == "pm":
        frequency, (loop,) = read_wrdata(arguments.file, 1, complex_values=True)
        margin, unity = phase_margin(frequency, loop)
        _print(arguments.name, margin)
        _print(arguments.name.replace("_pm_deg", "") + "_unity_mhz", unity / 1e6)
    elif arguments.command == "cpu":
        if not Path(arguments.log).is_file():
            raise MeasureError(f"{arguments.log}: no such file")
        seconds, points = run_time(Path(arguments.log).read_text(errors="replace"))
        _print("cpu_s", seconds)
        _print("ms_per_step", 1e3 * seconds / points)
    elif arguments.command == "settle":
        vectors = read_raw(arguments.raw)
        time = vector(vectors, "time")
        value = vector(vectors, arguments.vector)
        seconds = max(settle_time(time, value, event, start, stop, arguments.tolerance, arguments.live, arguments.relative)
                      for event, start, stop in arguments.case)
        _print(arguments.name, seconds * 1e6)
    elif arguments.command == "message_end":
        worst_low, late_total = 0.0, 0
        for number, (raw, start, end) in enumerate(arguments.case, 1):
            start, end = float(start), float(end)
            vectors = read_raw(raw)
            time = vector(vectors, "time")
            edges = crossings(time, vector(vectors, "flag"), arguments.vdd / 2)
            if not follows(edges, start, end):
                raise MeasureError(f"{raw}: the flag did not rise and fall during the message")
            low, late = message_end(edges, end, float(time[-1]))
            _print(f"flag_low_us_{number}", low * 1e6)
            _print(f"late_edges_{number}", late)
            worst_low, late_total = max(worst_low, low), late_total + late
        _print("flag_low_us", worst_low * 1e6)
        _print("late_edges", late_total)
    else:
        vectors = read_raw(arguments.raw)
        time, flag = vector(vectors, "time"), vector(vectors, "flag")
        edges = crossings(time, flag, arguments.vdd / 2)
        if arguments.command == "edges":
            for when, sign in edges:
                print(f"{'rising ' if sign > 0 else 'falling'} {when * 1e6:9.4f} us")
            print(f"edges = {len(edges)}")
        elif arguments.command == "wake":
            first = grid_start(edges, arguments.start, arguments.period, arguments.cycles)
            stop = first + arguments.cycles * arguments.period
            if time[-1] < stop:
                raise MeasureError(f"the run ends at {time[-1]:g} s, before the last window ends at {stop:g} s")
            _print("edge_errors", edge_errors(edges, arguments.start, arguments.period, arguments.cycles))
            upper, lower = lobes(time, vector(vectors, "out2"), vector(vectors, "vcm_q"), first, stop)
            _print("out2_mv", 1e3 * min(upper, lower))
            if arguments.carrier:
                _print("lna_out_mv", 1e3 * carrier_amplitude(time, vector(vectors, "lna_out"), 1 / arguments.carrier,
                                                             arguments.start, arguments.start + arguments.period))
        elif arguments.command == "first":
            cycles = int((time[-1] - arguments.start) / arguments.period)
            when = first_correct_edge(edges, arguments.start, arguments.period, cycles)
            _print(arguments.name, (when - arguments.event) * 1e6)
        elif arguments.command == "quiet":
            message_start, message_stop = arguments.message
            if not follows(edges, message_start, message_stop):
                raise MeasureError("the flag did not rise and fall during the message, so the bench did not arm it")
            if message_stop >= arguments.start:
                raise MeasureError("the quiet window must follow the message")
            # A flag still high when the ripple starts is a false wake, and counts as one edge.
            counted = [when for when, _ in edges if when >= arguments.start]
            counted += [arguments.start] * level_at(edges, arguments.start)
            upper, lower = lobes(time, vector(vectors, "out2"), vector(vectors, "vcm_q"), arguments.start, time[-1])
            _print("false_edges", len(counted))
            _print("out2_peak_mv", 1e3 * max(upper, lower))


if __name__ == "__main__":
    sys.exit(main())
