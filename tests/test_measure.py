"""Measurement code against signals of known answer"""

import math

import numpy as np
import pytest

from pocwake import measure

PERIOD = 1 / 700e3


def write_complex(path, frequency, *vectors):
    rows = []
    for index, f in enumerate(frequency):
        words = []
        for value in vectors:
            words += [f"{f:.10e}", f"{value[index].real:.10e}", f"{value[index].imag:.10e}"]
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")


# S11

def test_s11_worst_in_band(tmp_path):
    frequency = np.array([100e6, 400e6, 600e6, 950e6, 2e9])
    s11 = np.array([0.9, 0.1, 0.5, 0.2, 0.9]) + 0j
    write_complex(tmp_path / "s11.txt", frequency, s11)
    assert measure.main(["s11", str(tmp_path / "s11.txt")]) == 0
    assert measure.s11_max_db(frequency, s11) == pytest.approx(20 * math.log10(0.5), abs=1e-6)


@pytest.mark.parametrize("order", [[0.5, 0.1], [0.1, 0.5]])
def test_s11_picks_worst_in_either_order(order):
    frequency = np.array([400e6, 950e6])
    assert measure.s11_max_db(frequency, np.array(order) + 0j) == pytest.approx(-6.0206, abs=1e-3)


def test_s11_phase_does_not_matter():
    frequency = np.array([400e6, 950e6])
    assert measure.s11_max_db(frequency, np.array([0.1j, -0.25])) == pytest.approx(20 * math.log10(0.25), abs=1e-6)


def test_s11_empty_band_fails():
    with pytest.raises(measure.MeasureError):
        measure.s11_max_db(np.array([100e6, 2e9]), np.array([0.1, 0.1]) + 0j)


# mu

def test_mu_known_two_port():
    value = measure.mu_factor(np.array([0.5]), np.array([0.1]), np.array([2.0]), np.array([0.3]))
    assert value[0] == pytest.approx(0.75 / 0.525, rel=1e-9)


def test_mu_input_and_output_are_not_swapped():
    value = measure.mu_factor(np.array([0.3]), np.array([0.1]), np.array([2.0]), np.array([0.5]))
    assert value[0] == pytest.approx(0.91 / 0.715, rel=1e-9)


def test_mu_min_picks_least(tmp_path):
    frequency = np.array([1e6, 1e9, 10e9])
    s11 = np.array([0.5, 0.3, 0.5]) + 0j
    s22 = np.array([0.3, 0.5, 0.3]) + 0j
    s12 = np.full(3, 0.1) + 0j
    s21 = np.full(3, 2.0) + 0j
    value, where = measure.mu_min(frequency, s11, s12, s21, s22)
    assert value == pytest.approx(0.91 / 0.715, rel=1e-9)
    assert where == 1e9
    write_complex(tmp_path / "s.txt", frequency, s11, s12, s21, s22)
    assert measure.main(["mu", str(tmp_path / "s.txt")]) == 0


# Phase margin

def single_pole_with_delay(frequency, gain=1000.0, pole=1e3, delay=125e-9):
    return gain / (1 + 1j * frequency / pole) * np.exp(-2j * np.pi * frequency * delay)


def test_phase_margin_known_loop():
    frequency = np.logspace(1, 8, 2001)
    margin, unity = measure.phase_margin(frequency, single_pole_with_delay(frequency))
    assert unity == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(1000)) - 45, abs=0.3)


def test_phase_margin_rejects_inverted_loop():
    frequency = np.logspace(1, 8, 201)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -single_pole_with_delay(frequency))


def test_phase_margin_needs_crossing():
    frequency = np.logspace(1, 4, 51)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, single_pole_with_delay(frequency))


def test_phase_margin_file(tmp_path, capsys):
    frequency = np.logspace(1, 8, 801)
    write_complex(tmp_path / "loop.txt", frequency, single_pole_with_delay(frequency))
    assert measure.main(["pm", str(tmp_path / "loop.txt"), "--name", "gain1_pm_deg"]) == 0
    value = float(capsys.readouterr().out.split("gain1_pm_deg = ")[1].split()[0])
    assert value == pytest.approx(45.06, abs=0.3)


# Edges

def square(time, start, stop, period=PERIOD, high=1.8, duty=0.5):
    phase = ((time - start) % period) / period
    return np.where((time >= start) & (time < stop) & (phase < duty), high, 0.0)


def test_crossings_directions_and_times():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.8, 1.8, 0.0])
    assert measure.crossings(time, value, 0.9) == [(0.5, 1), (2.5, -1)]


def test_clean_flag_has_no_errors():
    time = np.arange(0, 20e-6, 1e-9)
    flag = square(time, 0.1 * PERIOD, 1.0)
    edges = measure.crossings(time, flag, 0.9)
    assert measure.edge_errors(edges, 0.5 * PERIOD, PERIOD, 8) == 0


def test_missing_pulse_counts_two():
    time = np.arange(0, 20e-6, 1e-9)
    flag = square(time, 0.1 * PERIOD, 1.0)
    hole = (time > 3.05 * PERIOD) & (time < 4.05 * PERIOD)
    flag[hole] = 0.0
    edges = measure.crossings(time, flag, 0.9)
    assert measure.edge_errors(edges, 0.5 * PERIOD, PERIOD, 8) == 2


def test_glitch_counts_two():
    time = np.arange(0, 20e-6, 1e-9)
    flag = square(time, 0.1 * PERIOD, 1.0)
    glitch = (time > 5.8 * PERIOD) & (time < 5.85 * PERIOD)
    flag[glitch] = 1.8
    edges = measure.crossings(time, flag, 0.9)
    assert measure.edge_errors(edges, 0.5 * PERIOD, PERIOD, 8) == 2


def test_stuck_flag_counts_every_edge():
    time = np.arange(0, 20e-6, 1e-9)
    edges = measure.crossings(time, np.zeros_like(time), 0.9)
    assert measure.edge_errors(edges, 0.5 * PERIOD, PERIOD, 8) == 16


def test_first_correct_edge_after_a_runt():
    time = np.arange(0, 30e-6, 1e-9)
    flag = square(time, 8.1 * PERIOD, 1.0)
    runt = (time > 3.3 * PERIOD) & (time < 3.32 * PERIOD)
    flag[runt] = 1.8
    edges = measure.crossings(time, flag, 0.9)
    cycles = int((time[-1] - 0.5 * PERIOD) / PERIOD)
    when = measure.first_correct_edge(edges, 0.5 * PERIOD, PERIOD, cycles)
    assert when == pytest.approx(8.1 * PERIOD, abs=2e-9)


def test_first_correct_edge_fails_on_dead_flag():
    with pytest.raises(measure.MeasureError):
        measure.first_correct_edge([], 0.0, PERIOD, 10)


# Amplitudes

def test_carrier_amplitude_is_half_peak_to_peak():
    carrier = 950e6
    time = np.arange(0, 200 / carrier, 1 / (30 * carrier))
    value = 0.9 + 0.010 * np.sin(2 * np.pi * carrier * time)
    assert measure.carrier_amplitude(time, value, 1 / carrier, 10 / carrier, 150 / carrier) == pytest.approx(0.010, rel=0.01)


def test_carrier_amplitude_follows_envelope_mean():
    carrier, modulation = 100e6, 1e6
    time = np.arange(0, 2e-6, 1 / (40 * carrier))
    envelope = 0.02 * (1 + 0.5 * np.sin(2 * np.pi * modulation * time))
    value = envelope * np.sin(2 * np.pi * carrier * time)
    assert measure.carrier_amplitude(time, value, 1 / carrier, 0.0, 1e-6) == pytest.approx(0.02, rel=0.01)


@pytest.mark.parametrize("upper, lower", [(0.044, 0.028), (0.028, 0.044)])
def test_lobes_in_both_orders(upper, lower):
    time = np.linspace(0, PERIOD, 1001)
    reference = np.full_like(time, 0.55)
    wave = np.where(np.sin(2 * np.pi * time / PERIOD) >= 0, upper, lower) * np.sin(2 * np.pi * time / PERIOD)
    assert measure.lobes(time, reference + wave, reference, 0, PERIOD) == pytest.approx((upper, lower), rel=1e-3)


# Files

def test_missing_file_fails(tmp_path):
    assert measure.main(["s11", str(tmp_path / "none.txt")]) == 1
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1e8 0.1 0.0\n4e8 nan? 0.0\n")
    assert measure.main(["s11", str(path)]) == 1
    path.write_text("1e8 0.1 0.0\n4e8 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1, complex_values=True)


def test_wrdata_real_vectors_in_order(tmp_path):
    print("wrdata: two real vectors of a DC sweep")
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0 1e-9 0.0 -2e-3\n 0.9 5e-6 0.9 -4e-3\n 1.8 2e-5 1.8 -6e-3\n")
    x, (first, second) = measure.read_wrdata(path, 2)
    assert list(x) == [0.0, 0.9, 1.8]
    assert list(first) == [1e-9, 5e-6, 2e-5]
    assert list(second) == [-2e-3, -4e-3, -6e-3]


def test_wrdata_wrong_vector_count_fails(tmp_path):
    print("wrdata: a file read with the wrong number of vectors")
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1.0 0.0 2.0\n0.9 1.5 0.9 2.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 3)


def test_wrdata_sweep_columns_must_agree(tmp_path):
    print("wrdata: a vector on another sweep")
    path = tmp_path / "sweep.txt"
    path.write_text("0.0 1.0 0.0 2.0\n0.9 1.5 1.0 2.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_wrdata_empty_file_fails(tmp_path):
    print("wrdata: an empty file")
    path = tmp_path / "sweep.txt"
    path.write_text("\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def raw_text(names, rows, binary):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()
    body = []
    for index, row in enumerate(rows):
        body.append(f"{index}\t{row[0]:.10e}")
        body += [f"\t{value:.10e}" for value in row[1:]]
    return ("\n".join(header) + "\nValues:\n" + "\n".join(body) + "\n").encode()


@pytest.mark.parametrize("binary", [True, False])
def test_raw_reader(tmp_path, binary):
    rows = [[0.0, 0.1, 0.5], [1e-9, 0.2, 0.5], [2e-9, 0.3, 0.6]]
    path = tmp_path / "run.raw"
    path.write_bytes(raw_text(["time", "v(flag)", "v(vcm_q)"], rows, binary))
    vectors = measure.read_raw(path)
    assert list(vectors["v(flag)"]) == [0.1, 0.2, 0.3]
    assert list(vectors["v(vcm_q)"]) == [0.5, 0.5, 0.6]


def test_truncated_raw_fails(tmp_path):
    rows = [[0.0, 0.1], [1e-9, 0.2], [2e-9, 0.3]]
    path = tmp_path / "run.raw"
    path.write_bytes(raw_text(["time", "v(flag)"], rows, True)[:-12])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_wake_command_on_a_raw_file(tmp_path, capsys):
    time = np.arange(0, 16e-6, 2e-9)
    flag = square(time, 0.1 * PERIOD, 1.0)
    out2 = 0.55 + 0.2 * np.sin(2 * np.pi * time / PERIOD)
    rows = np.column_stack([time, flag, out2, np.full_like(time, 0.55)])
    path = tmp_path / "wake.raw"
    path.write_bytes(raw_text(["time", "flag", "out2", "vcm_q"], rows.tolist(), True))
    assert measure.main(["wake", str(path), "--vdd", "1.8", "--start", str(0.5 * PERIOD)]) == 0
    printed = capsys.readouterr().out
    assert "edge_errors = 0" in printed
    assert float(printed.split("out2_mv = ")[1].split()[0]) == pytest.approx(200, rel=0.01)


# Run time

def test_run_time_from_rusage(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 130.5 \nTransient timepoints = 200000\n"
                   "Total analysis time (seconds) = 120\nMatrix load time = 80\n")
    assert measure.main(["cpu", str(log)]) == 0
    printed = capsys.readouterr().out
    assert "cpu_s = 120" in printed
    assert "ms_per_step = 0.6" in printed


def test_run_time_needs_statistics(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 130.5\n")
    assert measure.main(["cpu", str(log)]) == 1


# Settling

def test_settle_of_an_exponential():
    time = np.arange(0, 20e-6, 1e-9)
    event, tau = 5e-6, 0.5e-6
    value = np.where(time < event, 0.0, 1.0 - np.exp(-(time - event) / tau))
    # within 2 % after ln(50) time constants
    seconds = measure.settle_time(time, value, event, 15e-6, 20e-6, 0.02, 0.5, relative=True)
    assert seconds == pytest.approx(tau * math.log(50), rel=0.01)


def test_settle_absolute_band_and_ringing():
    time = np.arange(0, 20e-6, 1e-9)
    event = 2e-6
    value = 0.9 + np.where(time < event, -0.3, 0.05 * np.exp(-(time - event) / 1e-6) * np.cos(2 * np.pi * 2e6 * (time - event)))
    seconds = measure.settle_time(time, value, event, 15e-6, 20e-6, 0.010, 0.3)
    assert 1.4e-6 < seconds < 1.7e-6


def test_settle_needs_a_later_window():
    time = np.arange(0, 20e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 10e-6, 5e-6, 8e-6, 0.01, 0.0)


@pytest.mark.parametrize("slow_first", [True, False])
def test_settle_command_prints_the_slowest_case(tmp_path, capsys, slow_first):
    time = np.arange(0, 30e-6, 5e-9)
    taus = (0.6e-6, 0.2e-6) if slow_first else (0.2e-6, 0.6e-6)
    value = np.where(time < 2e-6, 0.0, 1.0 - np.exp(-(time - 2e-6) / taus[0]))
    value = np.where(time < 12e-6, value, np.where(time < 16e-6, 0.0, 1.0 - np.exp(-(time - 16e-6) / taus[1])))
    path = tmp_path / "startup.raw"
    path.write_bytes(raw_text(["time", "ibias"], np.column_stack([time, value]).tolist(), True))
    argv = ["settle", str(path), "--vector", "ibias", "--tolerance", "0.02", "--relative", "--live", "0.5", "--name", "bias_settle_us",
            "--case", "2e-6", "8e-6", "11e-6", "--case", "16e-6", "25e-6", "29e-6"]
    assert measure.main(argv) == 0
    value_us = float(capsys.readouterr().out.split("bias_settle_us = ")[1].split()[0])
    assert value_us == pytest.approx(0.6 * math.log(50), rel=0.02)


# Tones

def test_tone_picks_its_frequency():
    time = np.sort(np.concatenate([np.linspace(0, 4e-6, 3001), np.linspace(1e-6, 1.2e-6, 500)]))
    value = 0.5 + 0.003 * np.sin(2 * np.pi * 700e3 * time + 0.4) + 0.002 * np.sin(2 * np.pi * 1.4e6 * time) \
        + 0.010 * np.sin(2 * np.pi * 403e6 * time)
    assert measure.tone_amplitude(time, value, 700e3, 0.7e-6, 0.7e-6 + 2 / 700e3) == pytest.approx(0.003, rel=0.02)


def test_tone_needs_whole_periods():
    time = np.linspace(0, 4e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 700e3 * time), 700e3, 0, 2.1e-6)


def test_edge_listing(tmp_path, capsys):
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    flag = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    path = tmp_path / "wake.raw"
    path.write_bytes(raw_text(["time", "flag"], np.column_stack([time, flag]).tolist(), True))
    assert measure.main(["edges", str(path), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["rising", "0.5000", "us"]
    assert lines[1].split() == ["falling", "2.5000", "us"]
    assert lines[2] == "edges = 2"


def test_vector_names_as_ngspice_writes_them():
    vectors = {"time": np.array([0.0]), "v(out2)": np.array([0.5]), "i(ibias)": np.array([5e-6])}
    assert measure.vector(vectors, "out2")[0] == 0.5
    assert measure.vector(vectors, "ibias")[0] == 5e-6
    with pytest.raises(measure.MeasureError):
        measure.vector(vectors, "flag")



# Edge-count grid

def drifting_flag(time, first_rise, cycles, duties, period=PERIOD):
    flag = np.zeros_like(time)
    for cycle in range(cycles):
        rise = first_rise + cycle * period
        flag[(time >= rise) & (time < rise + duties[cycle] * period)] = 1.8
    return flag


def wake_edges(flag, time):
    return measure.crossings(time, flag, 0.9)


def test_grid_passes_a_drifting_duty_that_cuts_fixed_windows():
    # Falls wander about the envelope minimum, where windows from --start would put their boundaries.
    time = np.arange(0, 20e-6, 1e-9)
    duties = np.linspace(0.47, 0.53, 13)
    flag = drifting_flag(time, 0.25 * PERIOD, 13, duties)
    start = 0.75 * PERIOD + PERIOD
    edges = wake_edges(flag, time)
    assert sum(abs(r - 1) + abs(f - 1) for r, f in measure.window_counts(edges, start, PERIOD, 8)) > 0
    assert measure.edge_errors(edges, start, PERIOD, 8) == 0


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_grid_passes_an_uneven_duty(duty):
    time = np.arange(0, 20e-6, 1e-9)
    flag = drifting_flag(time, 0.6 * PERIOD, 13, [duty] * 13)
    assert measure.edge_errors(wake_edges(flag, time), PERIOD, PERIOD, 8) == 0


def test_grid_phase_wraps_about_the_start():
    time = np.arange(0, 20e-6, 0.5e-9)
    rises = [(1 + cycle) * PERIOD + (3e-9 if cycle % 2 else -3e-9) for cycle in range(12)]
    flag = np.zeros_like(time)
    for rise in rises:
        flag[(time >= rise) & (time < rise + 0.5 * PERIOD)] = 1.8
    assert measure.edge_errors(wake_edges(flag, time), PERIOD, PERIOD, 8) == 0


def test_grid_counts_a_missing_pulse():
    time = np.arange(0, 20e-6, 1e-9)
    duties = [0.5] * 13
    duties[5] = 0.0
    flag = drifting_flag(time, 0.25 * PERIOD, 13, duties)
    assert measure.edge_errors(wake_edges(flag, time), PERIOD, PERIOD, 8) == 2


def test_grid_counts_a_runt_in_the_low_interval():
    time = np.arange(0, 20e-6, 1e-9)
    flag = drifting_flag(time, 0.25 * PERIOD, 13, [0.5] * 13)
    flag[(time >= 4.9 * PERIOD) & (time < 4.92 * PERIOD)] = 1.8
    assert measure.edge_errors(wake_edges(flag, time), PERIOD, PERIOD, 8) >= 1


def test_grid_counts_a_runt_as_the_first_edge():
    time = np.arange(0, 20e-6, 1e-9)
    flag = drifting_flag(time, 1.25 * PERIOD, 12, [0.5] * 12)
    flag[(time >= 1.1 * PERIOD) & (time < 1.12 * PERIOD)] = 1.8
    assert measure.edge_errors(wake_edges(flag, time), PERIOD, PERIOD, 8) >= 1


@pytest.mark.parametrize("level", [0.0, 1.8])
def test_grid_counts_a_stuck_flag(level):
    time = np.arange(0, 20e-6, 1e-9)
    assert measure.edge_errors(wake_edges(np.full_like(time, level), time), PERIOD, PERIOD, 8) >= 8


def test_wake_fails_on_a_garbled_raw(tmp_path):
    path = tmp_path / "wake.raw"
    path.write_bytes(b"Title: test\nNo. Variables: 4\nNo. Points: 1000\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00\x01")
    assert measure.main(["wake", str(path), "--vdd", "1.8", "--start", str(PERIOD)]) == 1


def test_wake_fails_when_the_run_ends_inside_the_grid(tmp_path):
    time = np.arange(0, 10e-6, 2e-9)
    flag = drifting_flag(time, 0.25 * PERIOD, 7, [0.5] * 7)
    rows = np.column_stack([time, flag, np.full_like(time, 0.6), np.full_like(time, 0.55)])
    path = tmp_path / "wake.raw"
    path.write_bytes(raw_text(["time", "flag", "out2", "vcm_q"], rows.tolist(), True))
    assert measure.main(["wake", str(path), "--vdd", "1.8", "--start", str(PERIOD)]) == 1


@pytest.mark.parametrize("upper, lower", [(0.3, 0.1), (0.1, 0.3)])
def test_wake_prints_the_smaller_lobe(tmp_path, capsys, upper, lower):
    time = np.arange(0, 16e-6, 2e-9)
    flag = square(time, 0.1 * PERIOD, 1.0)
    sine = np.sin(2 * np.pi * time / PERIOD)
    out2 = 0.55 + np.where(sine >= 0, upper, lower) * sine
    rows = np.column_stack([time, flag, out2, np.full_like(time, 0.55)])
    path = tmp_path / "wake.raw"
    path.write_bytes(raw_text(["time", "flag", "out2", "vcm_q"], rows.tolist(), True))
    assert measure.main(["wake", str(path), "--vdd", "1.8", "--start", str(0.5 * PERIOD)]) == 0
    assert float(capsys.readouterr().out.split("out2_mv = ")[1].split()[0]) == pytest.approx(100, rel=0.01)


# First correct edge

def first_raw(path, flag, time):
    rows = np.column_stack([time, flag, np.full_like(time, 0.6), np.full_like(time, 0.55)])
    path.write_bytes(raw_text(["time", "flag", "out2", "vcm_q"], rows.tolist(), True))


def test_first_command_times_from_the_event(tmp_path, capsys):
    time = np.arange(0, 30e-6, 2e-9)
    flag = square(time, 6.3 * PERIOD, 1.0)
    first_raw(tmp_path / "wakeup.raw", flag, time)
    argv = ["first", str(tmp_path / "wakeup.raw"), "--vdd", "1.8", "--event", "1e-6", "--start", "3e-6", "--name", "t_us"]
    assert measure.main(argv) == 0
    value = float(capsys.readouterr().out.split("t_us = ")[1].split()[0])
    assert value == pytest.approx((6.3 * PERIOD - 1e-6) * 1e6, abs=0.005)


def test_first_correct_edge_follows_a_late_miss():
    # A pulse missing in the seventh period moves the first correct edge past it.
    time = np.arange(0, 30e-6, 1e-9)
    flag = square(time, 2.1 * PERIOD, 1.0)
    flag[(time > 8.05 * PERIOD) & (time < 9.05 * PERIOD)] = 0.0
    edges = measure.crossings(time, flag, 0.9)
    cycles = int((time[-1] - 0.5 * PERIOD) / PERIOD)
    assert measure.first_correct_edge(edges, 0.5 * PERIOD, PERIOD, cycles) == pytest.approx(9.1 * PERIOD, abs=2e-9)


# Settling

def test_settle_refuses_a_dead_trace():
    time = np.arange(0, 20e-6, 1e-9)
    value = np.where(time < 1e-6, 0.0, 2e-12)
    seconds = measure.settle_time(time, value, 1e-6, 6e-6, 7.9e-6, 0.02, 2.5e-6, relative=True)
    assert seconds == pytest.approx(6.9e-6, rel=1e-6)


def test_settle_refuses_a_flat_trace():
    time = np.arange(0, 20e-6, 1e-9)
    seconds = measure.settle_time(time, np.full_like(time, 5e-6), 1e-6, 6e-6, 7.9e-6, 0.02, 2.5e-6, relative=True)
    assert seconds == pytest.approx(6.9e-6, rel=1e-6)


def test_settle_command_fails_a_dead_bias(tmp_path, capsys):
    time = np.arange(0, 20e-6, 5e-9)
    value = np.where(time < 1e-6, 0.0, 2.3e-14 * (1 - np.exp(-time / 1e-6)))
    path = tmp_path / "startup.raw"
    path.write_bytes(raw_text(["time", "ibias"], np.column_stack([time, value]).tolist(), True))
    argv = ["settle", str(path), "--vector", "ibias", "--tolerance", "0.02", "--relative", "--live", "2.5e-6",
            "--name", "bias_settle_us", "--case", "1e-6", "6e-6", "7.9e-6"]
    assert measure.main(argv) == 0
    assert float(capsys.readouterr().out.split("bias_settle_us = ")[1].split()[0]) == pytest.approx(6.9, rel=1e-4)


# Supply ripple after a message

def quiet_raw(path, flag_edges, out2=None, end=40e-6, initial=0.0):
    time = np.arange(0, end, 5e-9)
    flag = np.full_like(time, initial)
    for low, high, level in flag_edges:
        flag[(time >= low) & (time < high)] = level
    if out2 is None:
        out2 = np.full_like(time, 0.552)
    rows = np.column_stack([time, flag, out2(time) if callable(out2) else out2, np.full_like(time, 0.55)])
    path.write_bytes(raw_text(["time", "flag", "out2", "vcm_q"], rows.tolist(), True))


MESSAGE = [(3e-6, 3.7e-6, 1.8), (4.4e-6, 5.1e-6, 1.8), (5.8e-6, 6.5e-6, 1.8), (14.5e-6, 15.2e-6, 1.8)]


def quiet(path, *extra):
    return measure.main(["quiet", str(path), "--vdd", "1.8", "--start", "20e-6", "--message", "2e-6", "12e-6", *extra])


def test_quiet_counts_false_edges_after_a_message(tmp_path, capsys):
    quiet_raw(tmp_path / "supply.raw", MESSAGE + [(25e-6, 25.5e-6, 1.8)])
    assert quiet(tmp_path / "supply.raw") == 0
    printed = capsys.readouterr().out
    assert "false_edges = 2" in printed
    assert "out2_peak_mv = 2" in printed


def test_quiet_counts_a_flag_left_high(tmp_path, capsys):
    quiet_raw(tmp_path / "supply.raw", MESSAGE + [(16e-6, 50e-6, 1.8)])
    assert quiet(tmp_path / "supply.raw") == 0
    assert "false_edges = 1" in capsys.readouterr().out


@pytest.mark.parametrize("upper, lower", [(0.003, 0.012), (0.012, 0.003)])
def test_quiet_takes_the_larger_lobe(tmp_path, capsys, upper, lower):
    def out2(time):
        sine = np.sin(2 * np.pi * 700e3 * time)
        return 0.55 + np.where(sine >= 0, upper, lower) * sine
    quiet_raw(tmp_path / "supply.raw", MESSAGE, out2)
    assert quiet(tmp_path / "supply.raw") == 0
    assert float(capsys.readouterr().out.split("out2_peak_mv = ")[1].split()[0]) == pytest.approx(12, rel=0.01)


@pytest.mark.parametrize("edges, initial", [([], 0.0), ([(2.5e-6, 50e-6, 0.0)], 1.8),
                                            ([(4e-6, 8e-6, 0.0), (8e-6, 50e-6, 1.8)], 1.8)])
def test_quiet_fails_unless_the_message_raised_and_dropped_the_flag(tmp_path, edges, initial):
    # The last case falls and then rises during the message, which is no rise followed by a fall.
    quiet_raw(tmp_path / "supply.raw", edges, initial=initial)
    assert quiet(tmp_path / "supply.raw") == 1


# Message end

def ending_raw(path, tail, end=40e-6):
    quiet_raw(path, MESSAGE[:3] + tail, end=end)


def test_message_end_last_pulse_then_low(tmp_path, capsys):
    ending_raw(tmp_path / "end.raw", [(7.2e-6, 8.4e-6, 1.8)])
    assert measure.main(["message_end", "--vdd", "1.8", "--case", str(tmp_path / "end.raw"), "2e-6", "7e-6"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("flag_low_us = ")[1].split()[0]) == pytest.approx(1.4, abs=0.01)
    assert "late_edges = 0" in printed


def test_message_end_flag_left_high(tmp_path, capsys):
    ending_raw(tmp_path / "end.raw", [(8.8e-6, 50e-6, 1.8)])
    assert measure.main(["message_end", "--vdd", "1.8", "--case", str(tmp_path / "end.raw"), "2e-6", "7e-6"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("flag_low_us = ")[1].split()[0]) == pytest.approx(25, abs=0.01)


def test_message_end_counts_late_edges(tmp_path, capsys):
    ending_raw(tmp_path / "end.raw", [(13e-6, 13.5e-6, 1.8), (20e-6, 21e-6, 1.8)])
    assert measure.main(["message_end", "--vdd", "1.8", "--case", str(tmp_path / "end.raw"), "2e-6", "7e-6"]) == 0
    printed = capsys.readouterr().out
    assert "late_edges = 4" in printed
    assert float(printed.split("flag_low_us = ")[1].split()[0]) == pytest.approx(14, abs=0.01)


@pytest.mark.parametrize("slow_first", [True, False])
def test_message_end_prints_the_worst_case(tmp_path, capsys, slow_first):
    ending_raw(tmp_path / "slow.raw", [(7.2e-6, 10e-6, 1.8)])
    ending_raw(tmp_path / "fast.raw", [(7.2e-6, 8e-6, 1.8)])
    cases = [["--case", str(tmp_path / "slow.raw"), "2e-6", "7e-6"], ["--case", str(tmp_path / "fast.raw"), "2e-6", "7e-6"]]
    if not slow_first:
        cases.reverse()
    assert measure.main(["message_end", "--vdd", "1.8", *cases[0], *cases[1]]) == 0
    assert float(capsys.readouterr().out.split("flag_low_us = ")[1].split()[0]) == pytest.approx(3, abs=0.01)


def test_message_end_fails_on_a_dead_flag_or_a_short_run(tmp_path):
    quiet_raw(tmp_path / "dead.raw", [])
    assert measure.main(["message_end", "--vdd", "1.8", "--case", str(tmp_path / "dead.raw"), "2e-6", "7e-6"]) == 1
    ending_raw(tmp_path / "short.raw", [], end=30e-6)
    assert measure.main(["message_end", "--vdd", "1.8", "--case", str(tmp_path / "short.raw"), "2e-6", "7e-6"]) == 1
    assert measure.main(["message_end", "--vdd", "1.8", "--case", str(tmp_path / "none.raw"), "2e-6", "7e-6"]) == 1
