"""Tests of the noise records drawn from a .noise density"""

import numpy as np
import pytest

from galpilot.noise import averaged_records, band_rms, draw, read_density

STEP_S = 1e-9
LOW_HZ = 1e3
HIGH_HZ = 1e9


def flat(level, low=LOW_HZ, high=HIGH_HZ):
    frequency = np.geomspace(low, high, 121)
    return frequency, np.full(frequency.size, level)


def spectrum_power(sequence, step, low, high):
    """Return the power of a sequence between two frequencies, by its DFT."""
    bins = np.fft.rfftfreq(sequence.size, step)
    power = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / sequence.size ** 2
    inside = (bins >= low) & (bins < high)
    return np.sum(power[inside])


def test_band_rms_of_a_flat_density_is_its_level_times_root_bandwidth():
    frequency, density = flat(100e-9)
    rms = band_rms(frequency, density, 1e3, 500e6)
    assert rms == pytest.approx(100e-9 * np.sqrt(500e6 - 1e3), rel=1e-3)


def test_band_rms_of_flicker_grows_with_the_log_of_the_band():
    frequency = np.geomspace(LOW_HZ, HIGH_HZ, 121)
    density = 1e-6 * np.sqrt(1e3 / frequency)
    rms = band_rms(frequency, density, 1e3, 1e6)
    assert rms == pytest.approx(1e-6 * np.sqrt(1e3 * np.log(1e3)), rel=1e-3)


@pytest.mark.parametrize("low, high", [(10.0, 1e6), (1e3, 2e9), (1e6, 1e3)])
def test_band_rms_refuses_a_band_outside_the_density(low, high):
    frequency, density = flat(100e-9)
    with pytest.raises(ValueError, match="band"):
        band_rms(frequency, density, low, high)


@pytest.mark.parametrize("level", [50e-9, 100e-9])
def test_draw_gives_the_rms_of_its_density(level):
    frequency, density = flat(level)
    sequence = draw(frequency, density, STEP_S, 2 ** 18, np.random.default_rng(1))
    expected = level * np.sqrt(0.5 / STEP_S - LOW_HZ)
    assert np.std(sequence) == pytest.approx(expected, rel=0.02)


def test_draw_follows_the_shape_of_the_density():
    # Use a step of 20 dB at 10 MHz
    frequency = np.geomspace(LOW_HZ, HIGH_HZ, 241)
    density = np.where(frequency < 10e6, 1e-6, 1e-7)
    sequence = draw(frequency, density, STEP_S, 2 ** 18, np.random.default_rng(2))
    below = spectrum_power(sequence, STEP_S, 1e6, 8e6)
    above = spectrum_power(sequence, STEP_S, 20e6, 90e6)
    assert below / 7e6 == pytest.approx(1e-12, rel=0.1)
    assert above / 70e6 == pytest.approx(1e-14, rel=0.1)


def test_draw_holds_nothing_below_the_density():
    frequency, density = flat(1e-6, low=1e6)
    sequence = draw(frequency, density, STEP_S, 2 ** 16, np.random.default_rng(3))
    total = spectrum_power(sequence, STEP_S, 1.0, 1e9)
    assert spectrum_power(sequence, STEP_S, 1.0, 0.9e6) < 1e-20 * total
    assert abs(np.mean(sequence)) < 1e-9 * np.std(sequence)


def test_draw_repeats_with_its_seed_and_changes_with_another():
    frequency, density = flat(1e-7)
    first = draw(frequency, density, STEP_S, 4096, np.random.default_rng(7))
    again = draw(frequency, density, STEP_S, 4096, np.random.default_rng(7))
    other = draw(frequency, density, STEP_S, 4096, np.random.default_rng(8))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("count", [4095, 4096])
def test_draw_returns_the_count_asked(count):
    frequency, density = flat(1e-7)
    assert draw(frequency, density, STEP_S, count,
                np.random.default_rng(0)).size == count


def test_draw_refuses_a_density_that_ends_below_the_nyquist_frequency():
    frequency, density = flat(1e-7, high=400e6)
    with pytest.raises(ValueError, match="Nyquist"):
        draw(frequency, density, STEP_S, 4096, np.random.default_rng(0))


@pytest.mark.parametrize("step", [0.0, -1e-9, np.inf])
def test_draw_refuses_a_bad_step(step):
    frequency, density = flat(1e-7)
    with pytest.raises(ValueError, match="step"):
        draw(frequency, density, step, 4096, np.random.default_rng(0))


def test_draw_refuses_a_single_sample():
    frequency, density = flat(1e-7)
    with pytest.raises(ValueError, match="two samples"):
        draw(frequency, density, STEP_S, 1, np.random.default_rng(0))


@pytest.mark.parametrize("frequency, density, message", [
    ([0.0, 1e3, 1e9], [1e-7, 1e-7, 1e-7], "positive"),
    ([1e3, 1e6, 1e9], [1e-7, 0.0, 1e-7], "positive"),
    ([1e3, 1e9], [1e-7], "samples"),
    ([1e9, 1e3], [1e-7, 1e-7], "increasing"),
    ([1e3, 1e9], [1e-7, np.nan], "NaN"),
    ([1e3], [1e-7], "two points"),
])
def test_draw_refuses_a_bad_density(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        draw(frequency, density, STEP_S, 4096, np.random.default_rng(0))


def test_read_density_reads_wrdata_columns(tmp_path):
    path = tmp_path / "tout_noise.txt"
    path.write_text(" 1.0e+03  2.0e-07 \n 1.0e+09  1.0e-08 \n")
    frequency, density = read_density(str(path))
    assert list(frequency) == [1e3, 1e9]
    assert list(density) == [2e-7, 1e-8]


@pytest.mark.parametrize("text", ["", "1e3 2e-7\n1e9 x\n", "1e3 2e-7 5\n"])
def test_read_density_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "tout_noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_density(str(path))


def test_read_density_fails_without_the_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_density(str(tmp_path / "tout_noise.txt"))


def test_averaged_records_take_the_mean_of_slices_a_pitch_apart():
    sequence = np.arange(30.0)
    assert list(averaged_records(sequence, 10, 3, 2)) == [5.0, 6.0, 7.0]
    assert list(averaged_records(sequence, 10, 3, 1)) == [0.0, 1.0, 2.0]


def test_averaged_records_divide_uncorrelated_noise_by_root_count():
    sequence = np.random.default_rng(4).standard_normal(16 * 1000)
    mean = averaged_records(sequence, 1000, 1000, 16)
    assert np.std(mean) == pytest.approx(0.25, rel=0.1)


@pytest.mark.parametrize("pitch, length, records", [
    (10, 3, 4), (2, 3, 2), (10, 0, 2), (10, 3, 0)])
def test_averaged_records_refuse_slices_that_do_not_fit(pitch, length, records):
    with pytest.raises(ValueError):
        averaged_records(np.arange(30.0), pitch, length, records)
