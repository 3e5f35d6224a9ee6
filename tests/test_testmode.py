"""Tests of the testmode post script"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from galpilot import testmode

ROOT = Path(__file__).resolve().parent.parent
TRUE_F0_HZ = 0.96e6
PERIOD_S = 1e-6
PAD_TAU_S = 20e-9


def write_tout(folder, lines=None):
    """Write a code 4 ringing through the pad pole as ngspice wrdata does."""
    if lines is None:
        w0 = 2 * np.pi * TRUE_F0_HZ
        s = complex(-w0 / 2, w0 * np.sqrt(0.75))
        time = np.arange(0, 4 * PERIOD_S, 1e-9)
        gain = 1 / (1 + s * PAD_TAU_S)
        waves = np.exp(s * time) - np.exp(-time / PAD_TAU_S)
        voltage = 0.022 * np.imag(gain * waves) + 1.5e-3
        lines = [f" {t:.8e}\t{v:.8e} " for t, v in zip(time, voltage)]
    (folder / "tout.txt").write_text("\n".join(lines) + "\n")


def write_figures(folder, lines):
    (folder / "testmode.txt").write_text("\n".join(lines) + "\n")


def good_run(folder, f0_ac_mhz):
    write_tout(folder)
    write_figures(folder, [f"f0_ac_mhz = {f0_ac_mhz}",
                           f"period_s = {PERIOD_S}"])


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in pairs}


@pytest.mark.parametrize("f0_ac_mhz", [0.93, 0.99])
def test_testmode_prints_three_figures_and_an_unsigned_error(
        tmp_path, capsys, f0_ac_mhz):
    good_run(tmp_path, f0_ac_mhz)
    assert testmode.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["f0_test_mhz", "q_test", "f0_err_pct"]
    result = figures(out)
    assert result["f0_test_mhz"] == pytest.approx(0.96, rel=0.01)
    assert result["q_test"] == pytest.approx(1.0, rel=0.03)
    expected = 100 * abs(result["f0_test_mhz"] - f0_ac_mhz) / f0_ac_mhz
    assert result["f0_err_pct"] > 0
    assert result["f0_err_pct"] == pytest.approx(expected, rel=1e-4)


def test_testmode_runs_as_a_module_from_signoff_dir(tmp_path):
    good_run(tmp_path, 0.96)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "galpilot.testmode"],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert list(figures(done.stdout)) == ["f0_test_mhz", "q_test",
                                          "f0_err_pct"]
    assert figures(done.stdout)["f0_err_pct"] < 1
    assert "testmode:" in done.stderr


def test_testmode_dir_overrides_signoff_dir(tmp_path, monkeypatch, capsys):
    good_run(tmp_path, 0.96)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert testmode.main(["--dir", str(tmp_path)]) == 0
    assert "f0_err_pct" in capsys.readouterr().out


def expect_failure(folder, capsys):
    assert testmode.main(["--dir", str(folder)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err
    return captured.err


def test_testmode_fails_without_tout(tmp_path, capsys):
    good_run(tmp_path, 0.96)
    (tmp_path / "tout.txt").unlink()
    assert "tout.txt" in expect_failure(tmp_path, capsys)


def test_testmode_fails_without_figures_file(tmp_path, capsys):
    good_run(tmp_path, 0.96)
    (tmp_path / "testmode.txt").unlink()
    assert "testmode.txt" in expect_failure(tmp_path, capsys)


def test_testmode_fails_without_f0_ac(tmp_path, capsys):
    good_run(tmp_path, 0.96)
    write_figures(tmp_path, [f"period_s = {PERIOD_S}"])
    assert "f0_ac_mhz" in expect_failure(tmp_path, capsys)


def test_testmode_fails_without_period(tmp_path, capsys):
    good_run(tmp_path, 0.96)
    write_figures(tmp_path, ["f0_ac_mhz = 0.96"])
    assert "period_s" in expect_failure(tmp_path, capsys)


@pytest.mark.parametrize("line", ["f0_ac_mhz = 0.9x6", "f0_ac_mhz 0.96",
                                  "f0_ac_mhz = nan", "= 0.96"])
def test_testmode_fails_on_a_garbled_figure_line(tmp_path, capsys, line):
    good_run(tmp_path, 0.96)
    write_figures(tmp_path, [line, f"period_s = {PERIOD_S}"])
    expect_failure(tmp_path, capsys)


@pytest.mark.parametrize("position", [0, 2000])
@pytest.mark.parametrize("garble", ["1.0e-6 abc", "1.0e-6", "1 2 3"])
def test_testmode_fails_on_a_garbled_tout_line(
        tmp_path, capsys, position, garble):
    good_run(tmp_path, 0.96)
    lines = (tmp_path / "tout.txt").read_text().splitlines()
    lines[position] = garble
    write_tout(tmp_path, lines)
    assert "tout.txt line" in expect_failure(tmp_path, capsys)


def test_testmode_fails_when_the_estimate_fails(tmp_path, capsys):
    good_run(tmp_path, 0.96)
    time = np.arange(0, 4 * PERIOD_S, 1e-9)
    write_tout(tmp_path, [f"{t:.8e} 0.0" for t in time])
    assert "flat" in expect_failure(tmp_path, capsys)


def test_testmode_fails_on_an_empty_tout(tmp_path, capsys):
    good_run(tmp_path, 0.96)
    (tmp_path / "tout.txt").write_text("")
    expect_failure(tmp_path, capsys)


def test_testmode_fails_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert testmode.main([]) != 0
    assert capsys.readouterr().out == ""


def test_testmode_exits_non_zero_as_a_module(tmp_path):
    write_figures(tmp_path, ["f0_ac_mhz = 0.96", f"period_s = {PERIOD_S}"])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "galpilot.testmode"],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "tout.txt" in done.stderr


def test_testmode_drops_samples_before_the_edge(tmp_path, capsys):
    good_run(tmp_path, 0.96)
    assert testmode.main(["--dir", str(tmp_path)]) == 0
    plain = capsys.readouterr().out
    lines = (tmp_path / "tout.txt").read_text().splitlines()
    before = [f"{-1e-9 * k:.8e} 0.0" for k in range(500, 0, -1)]
    write_tout(tmp_path, before + lines)
    assert testmode.main(["--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out == plain


def test_testmode_fails_on_a_record_that_starts_after_the_edge(
        tmp_path, capsys):
    good_run(tmp_path, 0.96)
    lines = (tmp_path / "tout.txt").read_text().splitlines()
    write_tout(tmp_path, lines[100:])
    assert "edge" in expect_failure(tmp_path, capsys)
