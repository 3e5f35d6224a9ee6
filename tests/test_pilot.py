"""Tests of the pilot tone rejection"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from galpilot import pilot
from galpilot.spectrum import tone_amplitudes

ROOT = Path(__file__).resolve().parent.parent
LOW_HZ, PILOT_HZ, HIGH_HZ = 0.1e6, 1e6, 10e6
WINDOW_S = 20e-6
STEP_S = 1e-9
RECORD_S = 33e-6


def three_tones(low, middle, high, offset=0.0):
    time = np.arange(0, RECORD_S, STEP_S)
    value = (offset + low * np.sin(2 * np.pi * LOW_HZ * time + 0.2)
             + middle * np.sin(2 * np.pi * PILOT_HZ * time + 1.1)
             + high * np.sin(2 * np.pi * HIGH_HZ * time + 2.3))
    return time, value


def write_run(folder, low=0.5e-6, middle=5e-6, high=0.25e-6, keys=None,
              wave_lines=None):
    time, value = three_tones(low, middle, high)
    if wave_lines is None:
        wave_lines = [f" {t:.10e}  {v:.10e} " for t, v in zip(time, value)]
    (folder / "pilot_wave.txt").write_text("\n".join(wave_lines) + "\n")
    if keys is None:
        keys = {"f_low_hz": LOW_HZ, "f_pilot_hz": PILOT_HZ,
                "f_high_hz": HIGH_HZ, "window_s": WINDOW_S}
    (folder / "pilot.txt").write_text(
        "".join(f"{name} = {value}\n" for name, value in keys.items()))


def test_tone_amplitudes_read_each_tone():
    time, value = three_tones(1.0, 3.0, 0.5, offset=1.65)
    amplitudes = tone_amplitudes(
        time, value, [LOW_HZ, PILOT_HZ, HIGH_HZ], WINDOW_S)
    assert amplitudes == pytest.approx([1.0, 3.0, 0.5], rel=2e-3)


def test_rejection_uses_the_larger_out_of_band_tone_low_larger():
    time, value = three_tones(0.5, 5.0, 0.25)
    reject, _ = pilot.rejection_db(
        time, value, LOW_HZ, PILOT_HZ, HIGH_HZ, WINDOW_S)
    assert reject == pytest.approx(20.0, abs=0.02)


def test_rejection_uses_the_larger_out_of_band_tone_high_larger():
    time, value = three_tones(0.25, 5.0, 0.5)
    reject, _ = pilot.rejection_db(
        time, value, LOW_HZ, PILOT_HZ, HIGH_HZ, WINDOW_S)
    assert reject == pytest.approx(20.0, abs=0.02)


def test_rejection_is_negative_when_the_pilot_is_smaller():
    time, value = three_tones(2.0, 1.0, 0.1)
    reject, _ = pilot.rejection_db(
        time, value, LOW_HZ, PILOT_HZ, HIGH_HZ, WINDOW_S)
    assert reject == pytest.approx(-6.02, abs=0.02)


def test_pilot_at_twice_the_frequency_is_not_read():
    time, value = three_tones(0.5, 0.0, 0.25)
    value = value + 5.0 * np.sin(2 * np.pi * 2 * PILOT_HZ * time)
    reject, _ = pilot.rejection_db(
        time, value, LOW_HZ, PILOT_HZ, HIGH_HZ, WINDOW_S)
    assert reject < -40


def test_window_without_whole_periods_raises():
    time, value = three_tones(0.5, 5.0, 0.25)
    with pytest.raises(ValueError, match="whole number"):
        tone_amplitudes(time, value, [LOW_HZ, PILOT_HZ], 15e-6)


def test_record_shorter_than_the_window_raises():
    time, value = three_tones(0.5, 5.0, 0.25)
    with pytest.raises(ValueError, match="too short"):
        tone_amplitudes(time, value, [LOW_HZ], 40e-6)


def test_coarse_record_raises():
    time, value = three_tones(0.5, 5.0, 0.25)
    with pytest.raises(ValueError, match="too coarse"):
        tone_amplitudes(time[::10], value[::10], [HIGH_HZ], WINDOW_S)


def test_nan_in_record_raises():
    time, value = three_tones(0.5, 5.0, 0.25)
    value[100] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        tone_amplitudes(time, value, [PILOT_HZ], WINDOW_S)


def test_run_prints_the_rejection(tmp_path):
    write_run(tmp_path)
    lines = dict(line.split(" = ") for line in pilot.run(str(tmp_path)))
    assert float(lines["reject_db"]) == pytest.approx(20.0, abs=0.02)
    assert float(lines["tone_pilot_ua"]) == pytest.approx(5.0, rel=2e-3)


def test_module_runs_on_the_signoff_folder(tmp_path):
    write_run(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "galpilot.pilot"], cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert "reject_db = 20" in result.stdout


@pytest.mark.parametrize("damage", ["no_wave", "no_key", "garbled_wave",
                                    "garbled_key", "tones_out_of_order"])
def test_bad_run_folder_exits_non_zero(tmp_path, damage):
    keys = {"f_low_hz": LOW_HZ, "f_pilot_hz": PILOT_HZ,
            "f_high_hz": HIGH_HZ, "window_s": WINDOW_S}
    if damage == "no_key":
        del keys["window_s"]
    if damage == "tones_out_of_order":
        keys["f_low_hz"], keys["f_high_hz"] = HIGH_HZ, LOW_HZ
    write_run(tmp_path, keys=keys)
    if damage == "no_wave":
        (tmp_path / "pilot_wave.txt").unlink()
    if damage == "garbled_wave":
        with open(tmp_path / "pilot_wave.txt", "a") as stream:
            stream.write("1e-5 0.3 x\n")
    if damage == "garbled_key":
        with open(tmp_path / "pilot.txt", "a") as stream:
            stream.write("f_pilot_hz 1e6\n")
    assert pilot.main(["--dir", str(tmp_path)]) == 1
