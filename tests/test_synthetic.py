"""Tests of the synthetic test-mode records"""

import numpy as np
import pytest

from galpilot.noise import band_rms
from galpilot.synthetic import (CODE_NOISE_V, load_density, nominal_period,
                                seeded_records, step_response)

TIME = 1e-9 * np.arange(3000)


def unloaded(f0, q, amplitude):
    natural = 2 * np.pi * f0
    decay = natural / (2 * q)
    return amplitude * np.exp(-decay * TIME) * np.sin(
        np.sqrt(natural ** 2 - decay ** 2) * TIME)


def test_a_fast_load_leaves_the_ringing():
    assert step_response(TIME, 1e6, 1.0, 0.05, 1e-13) == pytest.approx(
        unloaded(1e6, 1.0, 0.05), abs=1e-7)


@pytest.mark.parametrize("load_tau", [20e-9, 200e-9])
def test_the_load_follows_its_equation_from_rest(load_tau):
    voltage = step_response(TIME, 1e6, 0.8, 0.05, load_tau)
    assert voltage[0] == pytest.approx(0.0, abs=1e-12)

    # tau dv/dt + v is the ringing before the load
    slope = np.gradient(voltage, TIME)
    driven = load_tau * slope + voltage
    inner = slice(5, -5)
    assert driven[inner] == pytest.approx(unloaded(1e6, 0.8, 0.05)[inner],
                                          abs=2e-4)


@pytest.mark.parametrize("load_tau", [20e-9, 200e-9])
def test_the_load_density_integrates_to_its_rms(load_tau):
    frequency, density = load_density(300e-6, load_tau, 1e12)
    assert band_rms(frequency, density, frequency[0], 1e12) == pytest.approx(
        300e-6, rel=0.01)


@pytest.mark.parametrize("load_f, records", [(1e-12, 1), (10e-12, 1), (1e-12, 8)])
def test_seeded_noise_scales_as_kt_over_c_and_the_records(load_f, records):
    spreads = []
    for time, voltage, period in seeded_records(4, load_f, 1e-9, records,
                                                range(20)):
        clean = step_response(time, 1 / period, 1.0, 0.053, 20e3 * load_f)
        spreads.append(np.std(voltage - clean))
    expected = CODE_NOISE_V[4] * np.sqrt(1e-12 / load_f / records)
    assert np.mean(spreads) == pytest.approx(expected, rel=0.15)


def test_seeded_records_repeat_with_their_seed():
    first = [voltage for _, voltage, _ in seeded_records(15, 1e-12, 5e-9, 8, [3, 4])]
    again = [voltage for _, voltage, _ in seeded_records(15, 1e-12, 5e-9, 8, [3, 4])]
    assert np.array_equal(first[0], again[0])
    assert not np.array_equal(first[0], first[1])


@pytest.mark.parametrize("code, period", [(0, 3e-6), (4, 1e-6), (15, 6e-6 / 17)])
def test_nominal_period_of_a_code(code, period):
    assert nominal_period(code) == pytest.approx(period)
