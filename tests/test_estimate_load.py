"""Tests of the estimator on a tester's load and digitizer"""

import numpy as np
import pytest

from galpilot.estimate import estimate
from galpilot.synthetic import LOAD_OHMS, clean_record, seeded_records

CODES = [0, 4, 15]
LOADS_F = [1e-12, 2.5e-12, 5e-12, 10e-12]
STEPS_S = [1e-9, 5e-9, 10e-9]
SEEDS = range(60)
RECORDS = 8
CLEAN_TOLERANCE = 0.005
NOISY_P95_BOUND = 0.03
# A load stated 10 percent off
LOAD_ERROR = 0.1


@pytest.mark.parametrize("step", STEPS_S)
@pytest.mark.parametrize("load_f", LOADS_F)
@pytest.mark.parametrize("code", CODES)
def test_clean_ringing_through_a_stated_load(code, load_f, step):
    time, voltage, period = clean_record(code, load_f, step)
    f0, q = estimate(time, voltage, period, load_tau=LOAD_OHMS * load_f)
    assert f0 * period == pytest.approx(1.0, abs=CLEAN_TOLERANCE)
    assert q == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("load_f", [1e-12, 10e-12])
@pytest.mark.parametrize("ratio, q", [(0.8, 0.8), (1.25, 1.25)])
def test_clean_ringing_off_nominal_through_a_stated_load(ratio, q, load_f):
    time, voltage, period = clean_record(4, load_f, 5e-9, ratio, q)
    f0, q_measured = estimate(time, voltage, period,
                              load_tau=LOAD_OHMS * load_f)
    assert f0 * period == pytest.approx(ratio, rel=1e-3)
    assert q_measured == pytest.approx(q, rel=1e-3)


@pytest.mark.parametrize("step", STEPS_S)
@pytest.mark.parametrize("load_f", LOADS_F)
@pytest.mark.parametrize("code", CODES)
def test_averaged_noisy_records_through_a_stated_load(code, load_f, step):
    errors = []
    for time, voltage, period in seeded_records(code, load_f, step, RECORDS,
                                                SEEDS):
        f0, _ = estimate(time, voltage, period, load_tau=LOAD_OHMS * load_f)
        errors.append(abs(f0 * period - 1))
    assert np.percentile(errors, 95) <= NOISY_P95_BOUND


def test_the_testbench_load_needs_no_load_tau():
    time, voltage, period = clean_record(4, 1e-12, 1e-9)
    assert estimate(time, voltage, period) == pytest.approx(
        estimate(time, voltage, period, load_tau=20e-9), rel=1e-12)


@pytest.mark.parametrize("code, load_f", [(4, 5e-12), (15, 2.5e-12)])
def test_an_unstated_heavy_load_reads_f0_low(code, load_f):
    time, voltage, period = clean_record(code, load_f, 1e-9)
    f0, _ = estimate(time, voltage, period)
    assert f0 * period < 0.95


# At code 15 a heavy load stated wrong moves Q instead, below
SIGNED_F0_CASES = ([(code, load_f) for code in (0, 4) for load_f in LOADS_F]
                   + [(15, 1e-12), (15, 2.5e-12)])


@pytest.mark.parametrize("code, load_f", SIGNED_F0_CASES)
def test_a_load_stated_low_reads_f0_low_and_high_reads_high(code, load_f):
    time, voltage, period = clean_record(code, load_f, 1e-9)
    tau = LOAD_OHMS * load_f
    low, _ = estimate(time, voltage, period, load_tau=tau * (1 - LOAD_ERROR))
    high, _ = estimate(time, voltage, period, load_tau=tau * (1 + LOAD_ERROR))
    assert low * period < 1 - 2e-5
    assert high * period > 1 + 2e-5


@pytest.mark.parametrize("load_f", [5e-12, 10e-12])
def test_a_heavy_load_stated_wrong_moves_q_its_way_at_code_15(load_f):
    time, voltage, period = clean_record(15, load_f, 1e-9)
    tau = LOAD_OHMS * load_f
    _, low = estimate(time, voltage, period, load_tau=tau * (1 - LOAD_ERROR))
    _, high = estimate(time, voltage, period, load_tau=tau * (1 + LOAD_ERROR))
    assert low < 0.97
    assert high > 1.03


@pytest.mark.parametrize("band_hz, tolerance", [(40e6, 0.0005), (20e6, 0.003)])
def test_an_anti_alias_pole_above_20_mhz_leaves_f0(band_hz, tolerance):
    time, voltage, period = clean_record(15, 1e-12, 1e-9)

    # Filter by one more pole, then sample at 100 MS/s
    filtered = np.zeros_like(voltage)
    decay = np.exp(-1e-9 * 2 * np.pi * band_hz)
    for index in range(1, voltage.size):
        filtered[index] = (decay * filtered[index - 1]
                           + (1 - decay) * voltage[index])
    f0, _ = estimate(time[::10], filtered[::10], period)
    assert f0 * period == pytest.approx(1.0, abs=tolerance)


@pytest.mark.parametrize("load_tau", [
    "20n", "2e-8", None, [20e-9], True, 0.0, -20e-9, np.nan, np.inf, -np.inf])
def test_a_load_tau_that_is_no_positive_time_is_refused(load_tau):
    time, voltage, period = clean_record(4, 1e-12, 1e-9)
    with pytest.raises(ValueError, match="load_tau"):
        estimate(time, voltage, period, load_tau=load_tau)


def test_a_load_slower_than_the_period_is_refused():
    time, voltage, period = clean_record(15, 1e-12, 1e-9)
    with pytest.raises(ValueError, match="load_tau"):
        estimate(time, voltage, period, load_tau=1.01 * period)


def test_load_tau_is_the_fourth_argument():
    time, voltage, period = clean_record(4, 10e-12, 1e-9)
    assert estimate(time, voltage, period, 200e-9) == estimate(
        time, voltage, period, load_tau=200e-9)
