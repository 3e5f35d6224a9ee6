"""Tests of the harmonic and THD measurement"""

import numpy as np
import pytest

from galpilot.spectrum import harmonics, thd_db

FREQUENCY_HZ = 1e6
STEP_S = 1e-9
AMPLITUDE_V = 0.01


def tone(parts, periods=7.3, offset=0.0, phase=0.4, step=STEP_S):
    """Return a record of a tone with harmonics given as {order: fraction}."""
    time = np.arange(0, periods / FREQUENCY_HZ, step)
    angle = 2 * np.pi * FREQUENCY_HZ * time + phase
    value = offset + AMPLITUDE_V * np.sin(angle)
    for order, fraction in parts.items():
        value = value + fraction * AMPLITUDE_V * np.sin(order * angle + 1.1)
    return time, value


def test_one_percent_third_harmonic_reads_minus_40_db():
    time, value = tone({3: 0.01})
    assert thd_db(time, value, FREQUENCY_HZ, 5) == pytest.approx(
        -40.0, abs=0.05)


def test_second_and_third_harmonics_add_as_root_sum_of_squares():
    time, value = tone({2: 0.001, 3: 0.002})
    expected = 20 * np.log10(np.hypot(0.001, 0.002))
    assert thd_db(time, value, FREQUENCY_HZ, 5) == pytest.approx(
        expected, abs=0.05)


def test_harmonics_returns_each_amplitude():
    time, value = tone({2: 0.001, 3: 0.002, 7: 0.0005})
    amplitudes = harmonics(time, value, FREQUENCY_HZ, 5)
    expected = np.zeros(10)
    expected[[0, 1, 2, 6]] = AMPLITUDE_V * np.array([1, 0.001, 0.002, 0.0005])
    assert amplitudes.shape == (10,)
    assert amplitudes == pytest.approx(expected, rel=1e-3, abs=1e-9)
    assert harmonics(time, value, FREQUENCY_HZ, 5, count=3).shape == (3,)


@pytest.mark.parametrize("periods", [6.37, 8.0, 11.81])
def test_a_record_of_any_length_uses_its_last_cycles(periods):
    time, value = tone({3: 0.01}, periods=periods)
    assert thd_db(time, value, FREQUENCY_HZ, 5) == pytest.approx(
        -40.0, abs=0.05)


def test_a_start_up_transient_before_the_window_does_not_matter():
    time, value = tone({3: 0.01}, periods=8.0)
    early = time < 2.5 / FREQUENCY_HZ
    value[early] += 0.02 * np.sin(2 * np.pi * 3.3e6 * time[early])
    assert thd_db(time, value, FREQUENCY_HZ, 5) == pytest.approx(
        -40.0, abs=0.05)
    # The transient is seen once the window reaches back into it
    assert thd_db(time, value, FREQUENCY_HZ, 7) > -30


def test_a_dc_offset_does_not_matter():
    plain = thd_db(*tone({3: 0.01}), FREQUENCY_HZ, 5)
    shifted = thd_db(*tone({3: 0.01}, offset=1.65), FREQUENCY_HZ, 5)
    assert shifted == pytest.approx(plain, abs=1e-3)


def test_the_frequency_matters():
    time, value = tone({}, periods=12.0)
    assert thd_db(time, value, FREQUENCY_HZ, 5) < -100
    # A pure sine analysed at half its frequency shows no fundamental at all
    with pytest.raises(ValueError, match="no fundamental"):
        thd_db(time, value, FREQUENCY_HZ / 2, 5)
    # At twice its frequency over 2.5 of its periods it reads as distortion
    assert thd_db(time, value, 2 * FREQUENCY_HZ, 5) > -20


def test_a_flat_record_has_no_fundamental():
    time = np.arange(0, 6e-6, STEP_S)
    with pytest.raises(ValueError, match="no fundamental"):
        thd_db(time, np.full(time.size, 1.65), FREQUENCY_HZ, 5)


def test_a_coarse_record_is_refused():
    time, value = tone({3: 0.01}, step=1 / FREQUENCY_HZ / 50)
    with pytest.raises(ValueError, match="too coarse"):
        thd_db(time, value, FREQUENCY_HZ, 5)


def test_a_record_at_exactly_the_requested_length_is_accepted():
    time = np.linspace(0, 5 / FREQUENCY_HZ, 5001)
    value = AMPLITUDE_V * np.sin(2 * np.pi * FREQUENCY_HZ * time)
    value += 0.01 * AMPLITUDE_V * np.sin(6 * np.pi * FREQUENCY_HZ * time)
    assert thd_db(time, value, FREQUENCY_HZ, 5) == pytest.approx(
        -40.0, abs=0.05)


def bad_cases():
    time, value = tone({3: 0.01})
    nan_value = value.copy()
    nan_value[100] = np.nan
    inf_time = time.copy()
    inf_time[-1] = np.inf
    backward = time.copy()
    backward[[10, 11]] = backward[[11, 10]]
    repeated = time.copy()
    repeated[11] = repeated[10]
    return {
        "no time": (None, value, FREQUENCY_HZ, 5),
        "no value": (time, None, FREQUENCY_HZ, 5),
        "no frequency": (time, value, None, 5),
        "no cycles": (time, value, FREQUENCY_HZ, None),
        "empty": ([], [], FREQUENCY_HZ, 5),
        "unequal": (time, value[:-1], FREQUENCY_HZ, 5),
        "backward": (backward, value, FREQUENCY_HZ, 5),
        "repeated": (repeated, value, FREQUENCY_HZ, 5),
        "nan": (time, nan_value, FREQUENCY_HZ, 5),
        "inf": (inf_time, value, FREQUENCY_HZ, 5),
        "text": (time, value, "fast", 5),
        "short": (time, value, FREQUENCY_HZ, 8),
        "zero frequency": (time, value, 0.0, 5),
        "negative frequency": (time, value, -FREQUENCY_HZ, 5),
        "nan frequency": (time, value, np.nan, 5),
        "zero cycles": (time, value, FREQUENCY_HZ, 0),
        "negative cycles": (time, value, FREQUENCY_HZ, -5),
        "part cycles": (time, value, FREQUENCY_HZ, 4.5),
        "two columns": (np.column_stack([time, time]), value, FREQUENCY_HZ, 5),
    }


@pytest.mark.parametrize("case", sorted(bad_cases()))
def test_bad_inputs_raise(case):
    arguments = bad_cases()[case]
    with pytest.raises(ValueError):
        thd_db(*arguments)
    with pytest.raises(ValueError):
        harmonics(*arguments)


@pytest.mark.parametrize("count", [0, -1, 128, 2.5, True])
def test_a_bad_harmonic_count_raises(count):
    time, value = tone({3: 0.01})
    with pytest.raises(ValueError, match="count"):
        harmonics(time, value, FREQUENCY_HZ, 5, count=count)
