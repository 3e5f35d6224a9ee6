"""Tests of the test-mode estimator"""

import numpy as np
import pytest

from galpilot.estimate import estimate, skip_time

CODE_F0_HZ = [2e6 / 6, 6e6 / 6, 17e6 / 6]
AMPLITUDE_V = 0.02
PAD_TAU_S = 20e-9


def ringing(f0, q, time, offset=0.0, pole=False):
    """Damped sinusoid of a bandpass step, optionally through the pad pole."""
    w0 = 2 * np.pi * f0
    s = complex(-w0 / (2 * q), w0 * np.sqrt(1 - 1 / (4 * q * q)))
    if not pole:
        envelope = AMPLITUDE_V * np.exp(s.real * time)
        return envelope * np.sin(s.imag * time) + offset
    # Use the exact response of 1/(1 + s tau) to a sinusoid starting at zero
    gain = 1 / (1 + s * PAD_TAU_S)
    waves = np.exp(s * time) - np.exp(-time / PAD_TAU_S)
    return AMPLITUDE_V * np.imag(gain * waves) + offset


def record(f0, q, nominal_f0, offset=0.0, pole=False, periods=4.0,
           points_per_period=1000):
    period = 1 / nominal_f0
    time = np.arange(0, periods * period, period / points_per_period)
    return time, ringing(f0, q, time, offset, pole), period


def f0_tolerance(nominal_f0, pole):
    # The pad pole's residue after five time constants biases f0 low by
    # up to 1.4 percent at code 15 with Q = 0.8, so that case gets 1.5.
    if pole and nominal_f0 > 2e6:
        return 0.015
    return 0.01


@pytest.mark.parametrize("pole", [False, True])
@pytest.mark.parametrize("offset", [2e-3, -2e-3])
@pytest.mark.parametrize("q", [0.8, 1.0, 1.25])
@pytest.mark.parametrize("nominal_f0", CODE_F0_HZ)
def test_estimate_measures_f0_and_q_at_each_code_with_offset(
        nominal_f0, q, offset, pole):
    time, voltage, period = record(nominal_f0, q, nominal_f0, offset, pole)
    f0, q_measured = estimate(time, voltage, period)
    assert f0 == pytest.approx(nominal_f0, rel=f0_tolerance(nominal_f0, pole))
    assert q_measured == pytest.approx(q, rel=0.03)


@pytest.mark.parametrize("nominal_f0", CODE_F0_HZ)
def test_estimate_is_exact_without_pole_or_offset(nominal_f0):
    time, voltage, period = record(nominal_f0, 1.0, nominal_f0)
    f0, q = estimate(time, voltage, period)
    assert f0 == pytest.approx(nominal_f0, rel=1e-3)
    assert q == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("pole", [False, True])
@pytest.mark.parametrize("ratio", [0.9, 1.1])
def test_estimate_measures_f0_ten_percent_off_nominal(ratio, pole):
    true_f0 = ratio * 1e6
    time, voltage, period = record(true_f0, 1.0, 1e6, -2e-3, pole)
    f0, q = estimate(time, voltage, period)
    assert f0 == pytest.approx(true_f0, rel=0.01)
    assert q == pytest.approx(1.0, rel=0.03)


def test_estimate_ignores_a_constant_offset():
    time, voltage, period = record(1e6, 1.0, 1e6)
    plain = estimate(time, voltage, period)
    shifted = estimate(time, voltage + 0.5, period)
    assert shifted == pytest.approx(plain, rel=1e-6)


def test_estimate_ignores_the_edge_before_the_skip():
    time, voltage, period = record(1e6, 1.0, 1e6)
    spiked = voltage.copy()
    spiked[time < 0.9 * skip_time(period)] += 1.0
    assert estimate(time, spiked, period) == pytest.approx(
        estimate(time, voltage, period), rel=1e-9)


def test_skip_is_five_load_time_constants_or_a_tenth_period():
    assert skip_time(6 / 17e6) == pytest.approx(100e-9)
    assert skip_time(1e-6) == pytest.approx(1e-7)
    assert skip_time(3e-6) == pytest.approx(3e-7)


def test_estimate_accepts_plain_lists():
    time, voltage, period = record(1e6, 1.0, 1e6)
    f0, q = estimate(list(time), list(voltage), period)
    assert f0 == pytest.approx(1e6, rel=1e-3)


def test_estimate_starts_at_the_first_sample():
    time, voltage, period = record(1e6, 1.0, 1e6)
    f0, q = estimate(time + 5e-6, voltage, period)
    assert f0 == pytest.approx(1e6, rel=1e-3)
    assert q == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("which", ["time", "voltage", "period"])
def test_estimate_rejects_missing_input(which):
    arguments = dict(zip(["time", "voltage", "period"], record(1e6, 1, 1e6)))
    arguments[which] = None
    with pytest.raises(ValueError, match="required"):
        estimate(**arguments)


def test_estimate_rejects_empty_input():
    with pytest.raises(ValueError, match="empty"):
        estimate([], [], 1e-6)


def test_estimate_rejects_lengths_that_differ():
    time, voltage, period = record(1e6, 1.0, 1e6)
    with pytest.raises(ValueError, match="samples"):
        estimate(time, voltage[:-1], period)


def test_estimate_rejects_a_short_record():
    time, voltage, period = record(1e6, 1.0, 1e6, periods=1.5)
    with pytest.raises(ValueError, match="too short"):
        estimate(time, voltage, period)


def test_estimate_rejects_a_record_too_coarse_to_interpolate():
    time, voltage, period = record(1e6, 1.0, 1e6, points_per_period=100)
    with pytest.raises(ValueError, match="too coarse"):
        estimate(time, voltage, period)


@pytest.mark.parametrize("index", [0, 1000, 3999])
def test_estimate_rejects_time_not_increasing(index):
    time, voltage, period = record(1e6, 1.0, 1e6)
    time[index] = time[index - 1] if index else time[1]
    with pytest.raises(ValueError, match="increasing"):
        estimate(time, voltage, period)


def test_estimate_rejects_decreasing_time():
    time, voltage, period = record(1e6, 1.0, 1e6)
    with pytest.raises(ValueError, match="increasing"):
        estimate(time[::-1], voltage, period)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
@pytest.mark.parametrize("which", ["time", "voltage"])
def test_estimate_rejects_values_that_are_not_finite(which, bad):
    time, voltage, period = record(1e6, 1.0, 1e6)
    target = time if which == "time" else voltage
    target[2000] = bad
    with pytest.raises(ValueError, match="NaN or inf"):
        estimate(time, voltage, period)


@pytest.mark.parametrize("level", [0.0, 1.65])
def test_estimate_rejects_a_flat_record(level):
    time, voltage, period = record(1e6, 1.0, 1e6)
    with pytest.raises(ValueError, match="flat"):
        estimate(time, np.full_like(time, level), period)


def test_estimate_rejects_ringing_under_a_nanovolt():
    time, voltage, period = record(1e6, 1.0, 1e6)
    with pytest.raises(ValueError, match="flat"):
        estimate(time, voltage * 1e-8, period)


def test_estimate_rejects_a_single_exponential():
    time, voltage, period = record(1e6, 1.0, 1e6)
    settling = 0.02 * np.exp(-time / 300e-9) + 1e-3
    with pytest.raises(ValueError, match="no ringing"):
        estimate(time, settling, period)


def test_estimate_rejects_an_overdamped_record():
    time, voltage, period = record(1e6, 1.0, 1e6)
    settling = 0.02 * (np.exp(-time / 1e-6) - np.exp(-time / 100e-9))
    with pytest.raises(ValueError, match="no ringing"):
        estimate(time, settling, period)


@pytest.mark.parametrize("period", [0.0, -1e-6, np.nan, np.inf])
def test_estimate_rejects_a_period_that_is_not_positive(period):
    time, voltage, _ = record(1e6, 1.0, 1e6)
    with pytest.raises(ValueError, match="period"):
        estimate(time, voltage, period)
