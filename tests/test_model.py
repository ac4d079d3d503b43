"""Model fit and comparison measurements"""

import math

import numpy as np
import pytest

from pocwake import measure, model

UT = 0.025852


def test_ekv_fit_recovers_known_device():
    voltage = np.linspace(0.3, 0.7, 30)
    current = model.ekv_current(voltage, 1.42, 0.45, 0.8e-6, UT)
    slope, threshold, specific = model.fit_ekv(voltage, current, UT)
    assert slope == pytest.approx(1.42, rel=1e-3)
    assert threshold == pytest.approx(0.45, abs=1e-3)
    assert specific == pytest.approx(0.8e-6, rel=1e-2)


def test_ekv_fit_refuses_falling_or_short_curve():
    voltage = np.linspace(0.3, 0.7, 30)
    current = model.ekv_current(voltage, 1.42, 0.45, 0.8e-6, UT)
    with pytest.raises(measure.MeasureError):
        model.fit_ekv(voltage[::-1], current, UT)
    with pytest.raises(measure.MeasureError):
        model.fit_ekv(voltage[:3], current[:3], UT)


def test_pole_from_two_gains():
    gain, pole = 40.0, 600e6
    at = [gain / (1 + (f / pole) ** 2) for f in (403e6, 915e6)]
    fitted_gain, fitted_pole = model.pole_from_gains(at[0], at[1], 403e6, 915e6)
    assert fitted_gain == pytest.approx(gain, rel=1e-6)
    assert fitted_pole == pytest.approx(pole, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        model.pole_from_gains(at[1], at[0], 403e6, 915e6)


def test_saturation_fit_inverts_the_describing_function():
    measured = model.tanh_fundamental(0.3, 0.2)
    assert measured < 0.3
    assert model.fit_saturation(0.3, measured) == pytest.approx(0.2, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        model.fit_saturation(0.3, 0.31)


def test_compression_point_takes_the_weakest_compressing_run():
    runs = [(-30.0, 0.54, 0.52), (-25.0, 0.96, 0.80)]
    assert model.compression_point(runs) == (-30.0, 0.54, 0.52)
    assert model.compression_point(list(reversed(runs))) == (-30.0, 0.54, 0.52)


def test_compression_point_passes_over_an_expanding_run():
    runs = [(-25.0, 0.96, 0.80), (-30.0, 0.5402, 0.5442)]
    assert model.compression_point(runs) == (-25.0, 0.96, 0.80)


def test_compression_point_fails_without_compression():
    with pytest.raises(measure.MeasureError, match="no compression"):
        model.compression_point([(-30.0, 0.54, 0.55), (-25.0, 0.96, 0.97)])
    with pytest.raises(measure.MeasureError):
        model.compression_point([(-30.0, 0.54, 0.0)])
    with pytest.raises(measure.MeasureError):
        model.compression_point([])


def test_band_pass_reads_gain_sign_and_corners():
    frequency = np.logspace(3, 8, 400)
    s = 2j * np.pi * frequency
    low, high = 2 * np.pi * 130e3, 2 * np.pi * 2.3e6
    response = -6.5 * (s / low) / (1 + s / low) / (1 + s / high)
    gain, sign, corner_low, corner_high = model.band_pass(frequency, response)
    assert sign == -1
    assert gain == pytest.approx(6.5, rel=0.02)
    assert corner_low == pytest.approx(130e3, rel=0.05)
    assert corner_high == pytest.approx(2.3e6, rel=0.05)
    gain, sign, _, _ = model.band_pass(frequency, -response)
    assert sign == 1


def test_band_pass_without_corner_fails():
    frequency = np.logspace(3, 8, 100)
    with pytest.raises(measure.MeasureError):
        model.band_pass(frequency, np.ones_like(frequency, dtype=complex))


def test_thresholds_on_a_ramp():
    time = np.linspace(0, 19e-6, 19001)
    ramp = np.interp(time, [0, 1e-6, 10e-6, 19e-6], [-0.05, -0.05, 0.15, -0.05])
    flag = np.zeros_like(time)
    high = False
    for index, value in enumerate(ramp):
        high = value > 0.07 if not high else value > 0.03
        flag[index] = 1.8 if high else 0.0
    rise, fall = model.thresholds(time, flag, ramp, 1.8)
    assert rise == pytest.approx(0.07, abs=1e-3)
    assert fall == pytest.approx(0.03, abs=1e-3)


def test_thresholds_of_a_stuck_flag_fail():
    time = np.linspace(0, 19e-6, 1000)
    with pytest.raises(measure.MeasureError):
        model.thresholds(time, np.zeros_like(time), time, 1.8)


def test_agreement_takes_the_worst_power_either_way():
    transistors = {-50.0: 1.0, -40.0: 10.0}
    assert model.agreement({-50.0: 1.1, -40.0: 10.0 * 10 ** (-1.2 / 20)}, transistors) == pytest.approx(1.2, rel=1e-6)
    assert model.agreement({-50.0: 10 ** (1.3 / 20), -40.0: 10.0}, transistors) == pytest.approx(1.3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        model.agreement({-50.0: 1.0}, transistors)
    with pytest.raises(measure.MeasureError):
        model.agreement({-50.0: 0.0, -40.0: 1.0}, transistors)


def test_law_range_of_a_square_law_with_floor_and_compression():
    powers = np.arange(-80.0, -19.0, 2.0)
    ideal = 10 ** ((powers + 23) / 10)
    # A pure square law is unit slope everywhere
    assert model.law_range(powers, ideal) == pytest.approx(60.0)
    # Clip above -40 dBm: the range ends there
    clipped = np.minimum(ideal, 10 ** ((-40 + 23) / 10))
    assert model.law_range(powers, clipped) == pytest.approx(42.0)
    # A slope of two (output taken as power) is no square law
    assert model.law_range(powers, ideal ** 2) < 4
    with pytest.raises(measure.MeasureError):
        model.law_range(powers[::-1], ideal)


def test_least_clearing_power_needs_every_stronger_power():
    powers = [-60.0, -58.0, -56.0, -54.0, -52.0]
    lobes = [0.01, 0.09, 0.05, 0.09, 0.2]
    assert model.least_clearing(powers, lobes, 0.08) == -54.0
    assert model.least_clearing(powers[::-1], lobes[::-1], 0.08) == -54.0
    assert model.least_clearing(powers, [0.01] * 5, 0.08) is None
    with pytest.raises(measure.MeasureError):
        model.least_clearing([], [], 0.08)


def test_figures_need_each_name():
    text = "gain = 3.5\nnoise = nan\n"
    assert model.figures(text, ["gain"]) == {"gain": 3.5}
    with pytest.raises(measure.MeasureError):
        model.figures(text, ["noise"])
    with pytest.raises(measure.MeasureError):
        model.figures(text, ["missing"])
