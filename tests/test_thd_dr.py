"""Tests of the thd and dr post scripts"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from galpilot import dr, thd

ROOT = Path(__file__).resolve().parent.parent
TONE_HZ = 1e6
CYCLES = 5
STEP_S = 2e-9
PERIODS = 7.4
NOISE_V = 50e-6
# Third harmonic of 1 percent at 20 mV, rising as the amplitude squared
KNEE_V = 20e-3
AMPLITUDES_V = [5e-3, 10e-3, 15e-3, 25e-3, 40e-3]
GAIN = 2.0
OUTPUT_DC_V = 0.9


def third_fraction(amplitude):
    return 0.01 * (amplitude / KNEE_V) ** 2


def write_wave(path, amplitude=10e-3, fraction=None, lines=None):
    """Write a tone with a third harmonic as ngspice wrdata does."""
    if lines is None:
        if fraction is None:
            fraction = third_fraction(amplitude)
        time = np.arange(0, PERIODS / TONE_HZ, STEP_S)
        angle = 2 * np.pi * TONE_HZ * time + 0.3
        value = OUTPUT_DC_V + GAIN * amplitude * (
            np.sin(angle) + fraction * np.sin(3 * angle + 0.7))
        lines = [f" {t:.8e}\t{v:.8e} " for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in pairs}


# thd

def thd_run(folder, fraction=0.01):
    write_wave(folder / "thd_wave.txt", fraction=fraction)
    write_lines(folder / "thd.txt",
                [f"f_tone_hz = {TONE_HZ}", f"cycles = {CYCLES}"])


def expect_thd_failure(folder, capsys):
    assert thd.main(["--dir", str(folder)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err
    return captured.err


def test_thd_prints_minus_40_db_for_one_percent_third(tmp_path, capsys):
    thd_run(tmp_path)
    assert thd.main(["--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert list(result) == ["thd_db"]
    assert result["thd_db"] == pytest.approx(-40.0, abs=0.05)


def test_thd_runs_as_a_module_from_signoff_dir(tmp_path):
    thd_run(tmp_path, fraction=0.003)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "galpilot.thd"],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, check=False)
    assert done.returncode == 0, done.stderr
    expected = 20 * math.log10(0.003)
    assert figures(done.stdout)["thd_db"] == pytest.approx(expected, abs=0.05)
    assert "thd:" in done.stderr


def test_thd_fails_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert thd.main([]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["thd.txt", "thd_wave.txt"])
def test_thd_fails_without_a_file(tmp_path, capsys, name):
    thd_run(tmp_path)
    (tmp_path / name).unlink()
    assert name in expect_thd_failure(tmp_path, capsys)


@pytest.mark.parametrize("key", ["f_tone_hz", "cycles"])
def test_thd_fails_without_a_key(tmp_path, capsys, key):
    thd_run(tmp_path)
    lines = [f"f_tone_hz = {TONE_HZ}", f"cycles = {CYCLES}"]
    write_lines(tmp_path / "thd.txt",
                [line for line in lines if not line.startswith(key)])
    assert key in expect_thd_failure(tmp_path, capsys)


@pytest.mark.parametrize("lines", [
    ["f_tone_hz = 1e6x", "cycles = 5"],
    ["f_tone_hz 1e6", "cycles = 5"],
    ["f_tone_hz = 1e6", "cycles = 5", "cycles = 5"],
    ["f_tone_hz = 0", "cycles = 5"],
    ["f_tone_hz = 1e6", "cycles = 4.5"],
    ["f_tone_hz = 1e6", "cycles = 0"],
    ["f_tone_hz = 1e6", "cycles = 8"],
])
def test_thd_fails_on_bad_figures(tmp_path, capsys, lines):
    thd_run(tmp_path)
    write_lines(tmp_path / "thd.txt", lines)
    expect_thd_failure(tmp_path, capsys)


@pytest.mark.parametrize("garble", ["1.0e-6 abc", "1.0e-6", "1 2 3"])
def test_thd_fails_on_a_garbled_wave_line(tmp_path, capsys, garble):
    thd_run(tmp_path)
    lines = (tmp_path / "thd_wave.txt").read_text().splitlines()
    lines[1000] = garble
    write_lines(tmp_path / "thd_wave.txt", lines)
    assert "thd_wave.txt line" in expect_thd_failure(tmp_path, capsys)


def test_thd_fails_on_an_empty_wave(tmp_path, capsys):
    thd_run(tmp_path)
    (tmp_path / "thd_wave.txt").write_text("")
    assert "thd_wave.txt" in expect_thd_failure(tmp_path, capsys)


def test_thd_fails_on_a_wave_that_goes_back_in_time(tmp_path, capsys):
    thd_run(tmp_path)
    lines = (tmp_path / "thd_wave.txt").read_text().splitlines()
    lines[2000], lines[2001] = lines[2001], lines[2000]
    write_lines(tmp_path / "thd_wave.txt", lines)
    assert "increasing" in expect_thd_failure(tmp_path, capsys)


# dr

def dr_run(folder, amplitudes=AMPLITUDES_V, noise=NOISE_V):
    for index, amplitude in enumerate(amplitudes, start=1):
        write_wave(folder / f"dr_wave_{index}.txt", amplitude)
    lines = [f"f_tone_hz = {TONE_HZ}", f"cycles = {CYCLES}",
             f"noise_v = {noise}", f"count = {len(amplitudes)}"]
    lines += [f"amp_{index}_v = {amplitude}"
              for index, amplitude in enumerate(amplitudes, start=1)]
    write_lines(folder / "dr.txt", lines)
    return lines


def expect_dr_failure(folder, capsys):
    assert dr.main(["--dir", str(folder)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "dr_db" not in captured.err
    assert "error" in captured.err
    return captured.err


def test_dr_finds_20_mv_and_the_range_over_the_noise(tmp_path, capsys):
    dr_run(tmp_path)
    assert dr.main(["--dir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    result = figures(captured.out)
    count = len(AMPLITUDES_V)
    assert list(result) == ([f"thd_{index}_db" for index in
                             range(1, count + 1)]
                            + ["amp_mv", "noise_uv", "dr_db"])
    for index, amplitude in enumerate(AMPLITUDES_V, start=1):
        expected = 20 * math.log10(third_fraction(amplitude))
        assert result[f"thd_{index}_db"] == pytest.approx(expected, abs=0.05)
    assert result["amp_mv"] == pytest.approx(20.0, rel=0.01)
    assert result["noise_uv"] == pytest.approx(50.0, rel=1e-6)
    assert result["dr_db"] == pytest.approx(
        20 * math.log10(20e-3 / NOISE_V), abs=0.1)
    assert "dr:" in captured.err


def test_dr_runs_as_a_module_from_signoff_dir(tmp_path):
    dr_run(tmp_path, amplitudes=[12e-3, 30e-3], noise=20e-6)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "galpilot.dr"],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, check=False)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["amp_mv"] == pytest.approx(20.0, rel=0.01)
    assert result["dr_db"] == pytest.approx(
        20 * math.log10(20e-3 / 20e-6), abs=0.1)


def test_dr_takes_the_first_crossing_from_below():
    amplitude = dr.crossing([1e-3, 2e-3, 4e-3, 8e-3], [-50, -30, -50, -30])
    assert amplitude == pytest.approx(10 ** (-3 + 0.5 * math.log10(2)))


def test_dr_takes_a_run_at_the_limit_as_the_crossing():
    assert dr.crossing([1e-3, 2e-3, 4e-3], [-45, -40, -35]) == pytest.approx(2e-3)


@pytest.mark.parametrize("amplitudes", [
    [40e-3, 25e-3, 15e-3, 10e-3],
    [10e-3, 25e-3, 15e-3, 40e-3],
    [10e-3, 15e-3, 15e-3, 40e-3],
])
def test_dr_refuses_amplitudes_that_do_not_increase(
        tmp_path, capsys, amplitudes):
    dr_run(tmp_path, amplitudes=amplitudes)
    assert "increase" in expect_dr_failure(tmp_path, capsys)


@pytest.mark.parametrize("amplitudes", [[2e-3, 4e-3, 8e-3],
                                        [30e-3, 45e-3, 60e-3]])
def test_dr_fails_without_a_crossing(tmp_path, capsys, amplitudes):
    dr_run(tmp_path, amplitudes=amplitudes)
    assert "no crossing" in expect_dr_failure(tmp_path, capsys)


def test_dr_fails_without_a_wave_file(tmp_path, capsys):
    dr_run(tmp_path)
    (tmp_path / "dr_wave_3.txt").unlink()
    assert "dr_wave_3.txt" in expect_dr_failure(tmp_path, capsys)


def test_dr_fails_without_the_figures_file(tmp_path, capsys):
    dr_run(tmp_path)
    (tmp_path / "dr.txt").unlink()
    assert "dr.txt" in expect_dr_failure(tmp_path, capsys)


@pytest.mark.parametrize("key", ["f_tone_hz", "cycles", "noise_v", "count",
                                 "amp_2_v"])
def test_dr_fails_without_a_key(tmp_path, capsys, key):
    lines = dr_run(tmp_path)
    write_lines(tmp_path / "dr.txt",
                [line for line in lines if not line.startswith(key)])
    assert key in expect_dr_failure(tmp_path, capsys)


@pytest.mark.parametrize("replace, line", [
    ("noise_v", "noise_v = 5e-5 V"),
    ("noise_v", "noise_v 5e-5"),
    ("noise_v", "noise_v = inf"),
    ("noise_v", "noise_v = 0"),
    ("noise_v", "noise_v = -5e-5"),
    ("count", "count = 4.5"),
    ("count", "count = 1"),
    ("count", "count = 4"),
    ("amp_3_v", "amp_3_v = -0.015"),
    ("amp_3_v", "= 0.015"),
])
def test_dr_fails_on_a_garbled_figure_line(tmp_path, capsys, replace, line):
    lines = dr_run(tmp_path)
    lines = [line if old.startswith(replace) else old for old in lines]
    write_lines(tmp_path / "dr.txt", lines)
    expect_dr_failure(tmp_path, capsys)


@pytest.mark.parametrize("garble", ["1.0e-6 abc", "1.0e-6", "1 2 3"])
def test_dr_fails_on_a_garbled_wave_line(tmp_path, capsys, garble):
    dr_run(tmp_path)
    path = tmp_path / "dr_wave_2.txt"
    lines = path.read_text().splitlines()
    lines[500] = garble
    write_lines(path, lines)
    assert "dr_wave_2.txt line" in expect_dr_failure(tmp_path, capsys)


def test_dr_fails_on_a_short_wave(tmp_path, capsys):
    dr_run(tmp_path)
    path = tmp_path / "dr_wave_4.txt"
    lines = path.read_text().splitlines()
    write_lines(path, lines[:1000])
    message = expect_dr_failure(tmp_path, capsys)
    assert "dr_wave_4.txt" in message
    assert "too short" in message


def test_dr_exits_non_zero_as_a_module(tmp_path):
    dr_run(tmp_path, amplitudes=[2e-3, 4e-3])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "galpilot.dr"],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no crossing" in done.stderr
