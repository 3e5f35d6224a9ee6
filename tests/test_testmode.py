"""Tests of the testmode post script"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from galpilot import testmode
from galpilot.synthetic import step_response

ROOT = Path(__file__).resolve().parent.parent
TRUE_F0_HZ = 0.96e6
PERIOD_S = 1e-6
PAD_TAU_S = 20e-9
# A 4 ns step keeps the draws quick and still gives 250 samples a period
STEP_S = 4e-9
NYQUIST_HZ = 0.5 / STEP_S
# About the TOUT noise at code 4, tt: 97 nV/rtHz under the 8 MHz pad pole
NOISE_V = 97e-9
NAMES = ["noise_low_khz", "noise_high_mhz", "tout_noise_uv", "f0_clean_mhz",
         "f0_clean_err_pct", "f0_test_mhz", "q_test", "q_clean_err_pct",
         "records_averaged", "bursts", "refused", "refused_single",
         "f0_err_single_pct", "f0_err_pct", "q_err_pct"]
FIGURE_KEYS = ["f0_ac_mhz", "q_ac", "period_s", "load_tau_s"]


def ringing_lines(start=0.0, load_tau=PAD_TAU_S):
    """Return a code 4 ringing through the pad pole as ngspice wrdata writes it."""
    time = np.arange(start, 3 * PERIOD_S, STEP_S)
    after = np.clip(time, 0, None)
    voltage = step_response(after, TRUE_F0_HZ, 1.0, 0.022, load_tau) + 1.5e-3
    return [f" {t:.8e}\t{v:.8e} " for t, v in zip(time, voltage)]


def write_tout(folder, lines=None):
    if lines is None:
        lines = ringing_lines()
    (folder / "tout.txt").write_text("\n".join(lines) + "\n")


def write_density(folder, level=NOISE_V, high=1e9, lines=None):
    """Write a TOUT noise density under the pad pole as the bench's wrdata does."""
    if lines is None:
        frequency = np.geomspace(1e3, high, 121)
        density = level / np.sqrt(1 + (2 * np.pi * frequency * PAD_TAU_S) ** 2)
        lines = [f" {f:.10e}  {d:.10e} " for f, d in zip(frequency, density)]
    (folder / "tout_noise.txt").write_text("\n".join(lines) + "\n")


def write_figures(folder, lines):
    (folder / "testmode.txt").write_text("\n".join(lines) + "\n")


def figure_lines(f0_ac_mhz=0.96, q_ac=1.0, load_tau=PAD_TAU_S):
    return [f"f0_ac_mhz = {f0_ac_mhz}", f"q_ac = {q_ac}",
            f"period_s = {PERIOD_S}", f"load_tau_s = {load_tau}"]


def good_run(folder, f0_ac_mhz, level=NOISE_V, q_ac=1.0):
    write_tout(folder)
    write_density(folder, level)
    write_figures(folder, figure_lines(f0_ac_mhz, q_ac))


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in pairs}


@pytest.fixture
def quick(monkeypatch):
    """Draw fewer and shorter bursts, for cases that do not judge a percentile."""
    monkeypatch.setattr(testmode, "BURSTS", 20)
    monkeypatch.setattr(testmode, "SPAN_RECORDS", testmode.RECORDS)


def run_figures(folder, capsys):
    assert testmode.main(["--dir", str(folder)]) == 0
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("f0_ac_mhz", [0.93, 0.99])
def test_testmode_prints_its_figures_and_unsigned_errors(
        tmp_path, capsys, f0_ac_mhz):
    good_run(tmp_path, f0_ac_mhz)
    assert testmode.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in out.splitlines()] == NAMES
    result = figures(out)
    assert result["f0_clean_mhz"] == pytest.approx(0.96, rel=0.01)
    assert result["f0_test_mhz"] == pytest.approx(0.96, rel=0.01)
    assert result["q_test"] == pytest.approx(1.0, rel=0.05)
    expected = 100 * abs(result["f0_clean_mhz"] - f0_ac_mhz) / f0_ac_mhz
    assert result["f0_clean_err_pct"] == pytest.approx(expected, rel=1e-4)
    assert result["records_averaged"] == testmode.RECORDS
    assert result["bursts"] == testmode.BURSTS == 200
    assert result["refused"] == 0

    # The noise spreads the estimate about the noiseless error
    assert expected < result["f0_err_pct"] < expected + 2
    assert result["f0_err_pct"] < result["f0_err_single_pct"]


def test_testmode_integrates_the_noise_to_the_nyquist_frequency(
        tmp_path, capsys, quick):
    good_run(tmp_path, 0.96)
    frequency = np.geomspace(1e3, 1e9, 121)
    write_density(tmp_path, lines=[f"{f:.10e} 1e-7" for f in frequency])
    result = run_figures(tmp_path, capsys)
    assert result["noise_low_khz"] == pytest.approx(1.0)
    assert result["noise_high_mhz"] == pytest.approx(NYQUIST_HZ / 1e6)
    expected = 1e-7 * np.sqrt(NYQUIST_HZ - 1e3) * 1e6
    assert result["tout_noise_uv"] == pytest.approx(expected, rel=1e-3)


def test_testmode_without_noise_reads_the_noiseless_error(tmp_path, capsys, quick):
    good_run(tmp_path, 0.95, level=1e-15)
    result = run_figures(tmp_path, capsys)
    assert result["f0_err_pct"] == pytest.approx(result["f0_clean_err_pct"], abs=1e-3)
    assert result["f0_err_single_pct"] == pytest.approx(
        result["f0_clean_err_pct"], abs=1e-3)


def test_testmode_error_grows_with_the_noise(tmp_path, capsys, quick):
    good_run(tmp_path, 0.96, level=NOISE_V)
    low = run_figures(tmp_path, capsys)
    write_density(tmp_path, level=4 * NOISE_V)
    high = run_figures(tmp_path, capsys)
    assert high["tout_noise_uv"] == pytest.approx(4 * low["tout_noise_uv"], rel=1e-6)
    assert high["f0_err_pct"] > 2 * low["f0_err_pct"]


def refusing_single_records(monkeypatch):
    """Make the estimator refuse every single record, which the bench estimates
    first in each burst after the noiseless record."""
    calls = []
    real = testmode.estimate

    def estimate(time, voltage, period, load_tau):
        calls.append(None)
        if len(calls) % 2 == 0:
            raise ValueError("no ringing in the record")
        return real(time, voltage, period, load_tau)
    monkeypatch.setattr(testmode, "estimate", estimate)


def test_testmode_prints_a_refused_percentile_as_a_miss(
        tmp_path, capsys, quick, monkeypatch):
    good_run(tmp_path, 0.96)
    refusing_single_records(monkeypatch)
    result = run_figures(tmp_path, capsys)
    assert result["refused_single"] == testmode.BURSTS
    assert result["refused"] == 0
    assert result["f0_err_single_pct"] == testmode.REFUSED_PCT
    assert result["f0_err_pct"] < 3


def test_testmode_fails_when_every_averaged_record_is_refused(
        tmp_path, capsys, quick, monkeypatch):
    good_run(tmp_path, 0.96)
    real = testmode.estimate
    calls = []

    def estimate(time, voltage, period, load_tau):
        calls.append(None)
        if len(calls) > 1:
            raise ValueError("no ringing in the record")
        return real(time, voltage, period, load_tau)
    monkeypatch.setattr(testmode, "estimate", estimate)
    assert "every averaged record" in expect_failure(tmp_path, capsys)


def test_testmode_fails_without_the_noise_density(tmp_path, capsys):
    good_run(tmp_path, 0.96)
    (tmp_path / "tout_noise.txt").unlink()
    assert "tout_noise.txt" in expect_failure(tmp_path, capsys)


@pytest.mark.parametrize("garble", ["1e3 abc", "1e3", "1e3 1e-7 1"])
def test_testmode_fails_on_a_garbled_density_line(tmp_path, capsys, garble):
    good_run(tmp_path, 0.96)
    lines = (tmp_path / "tout_noise.txt").read_text().splitlines()
    lines[60] = garble
    write_density(tmp_path, lines=lines)
    assert "tout_noise.txt line" in expect_failure(tmp_path, capsys)


def test_testmode_fails_on_a_density_short_of_the_record_band(tmp_path, capsys):
    good_run(tmp_path, 0.96)
    write_density(tmp_path, high=100e6)
    assert "Nyquist" in expect_failure(tmp_path, capsys)


def test_testmode_fails_on_a_record_not_uniformly_sampled(tmp_path, capsys):
    good_run(tmp_path, 0.96)
    lines = (tmp_path / "tout.txt").read_text().splitlines()
    del lines[300]
    write_tout(tmp_path, lines)
    assert "uniformly" in expect_failure(tmp_path, capsys)


@pytest.mark.parametrize("errors", [list(range(1, 101)), list(range(100, 0, -1))])
def test_percentile_takes_the_nearest_rank_in_any_order(errors):
    assert testmode.percentile(errors) == 95
    assert testmode.percentile(errors, 50) == 50


def test_percentile_falls_on_a_refusal_only_beyond_five_percent():
    assert testmode.percentile([1.0] * 95 + [np.inf] * 5) == 1.0
    assert testmode.percentile([1.0] * 94 + [np.inf] * 6) == np.inf


def test_percentile_fails_on_no_estimates():
    with pytest.raises(ValueError, match="no estimates"):
        testmode.percentile([])


def test_averaging_more_records_lowers_the_error(tmp_path):
    write_tout(tmp_path)
    time, voltage = testmode.edge_record(str(tmp_path), PERIOD_S)
    frequency = np.geomspace(1e3, 1e9, 121)
    density = NOISE_V / np.sqrt(1 + (2 * np.pi * frequency * PAD_TAU_S) ** 2)
    counts, f0, _ = testmode.burst_estimates(
        time, voltage, PERIOD_S, frequency, density, (16, 1), bursts=40, span=16)
    assert counts == [1, 16]
    spread = np.std(f0, axis=0)
    assert spread[1] == pytest.approx(spread[0] / 4, rel=0.5)


@pytest.mark.parametrize("counts", [(0, 4), (1, 65), ()])
def test_burst_estimates_refuse_counts_outside_the_span(tmp_path, counts):
    write_tout(tmp_path)
    time, voltage = testmode.edge_record(str(tmp_path), PERIOD_S)
    frequency = np.geomspace(1e3, 1e9, 121)
    with pytest.raises(ValueError, match="counts"):
        testmode.burst_estimates(time, voltage, PERIOD_S, frequency,
                                 np.full(121, NOISE_V), counts, bursts=2)


def test_testmode_runs_as_a_module_from_signoff_dir(tmp_path):
    good_run(tmp_path, 0.96)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "galpilot.testmode"],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert list(figures(done.stdout)) == NAMES
    assert figures(done.stdout)["f0_err_pct"] < 3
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


@pytest.mark.parametrize("key", FIGURE_KEYS)
def test_testmode_fails_without_a_figure(tmp_path, capsys, key):
    good_run(tmp_path, 0.96)
    write_figures(tmp_path, [line for line in figure_lines()
                             if not line.startswith(key)])
    assert key in expect_failure(tmp_path, capsys)


@pytest.mark.parametrize("value", ["0", "-1e-6"])
@pytest.mark.parametrize("key", FIGURE_KEYS)
def test_testmode_fails_on_a_figure_that_is_not_positive(
        tmp_path, capsys, key, value):
    good_run(tmp_path, 0.96)
    lines = [f"{key} = {value}" if line.startswith(key) else line
             for line in figure_lines()]
    write_figures(tmp_path, lines)
    assert key in expect_failure(tmp_path, capsys)


@pytest.mark.parametrize("line", ["f0_ac_mhz = 0.9x6", "f0_ac_mhz 0.96",
                                  "f0_ac_mhz = nan", "= 0.96",
                                  "load_tau_s = 20n"])
def test_testmode_fails_on_a_garbled_figure_line(tmp_path, capsys, line):
    good_run(tmp_path, 0.96)
    key = line.split()[0] if line[0] != "=" else "f0_ac_mhz"
    lines = [line if item.startswith(key) else item
             for item in figure_lines()]
    write_figures(tmp_path, lines)
    expect_failure(tmp_path, capsys)


@pytest.mark.parametrize("q_ac", [0.9, 1.1])
def test_testmode_measures_q_against_the_ac_q(tmp_path, capsys, quick, q_ac):
    good_run(tmp_path, 0.96, q_ac=q_ac)
    result = run_figures(tmp_path, capsys)
    expected = 100 * abs(1.0 - q_ac) / q_ac
    assert result["q_clean_err_pct"] == pytest.approx(expected, abs=0.2)
    assert expected - 0.5 < result["q_err_pct"] < expected + 5


def test_testmode_fits_the_load_that_the_bench_states(tmp_path, capsys, quick):
    good_run(tmp_path, 0.96)
    write_tout(tmp_path, ringing_lines(load_tau=200e-9))
    write_figures(tmp_path, figure_lines(load_tau=200e-9))
    stated = run_figures(tmp_path, capsys)
    assert stated["f0_clean_err_pct"] < 0.1

    # Read the same record as if the load were the bench's 1 pF
    write_figures(tmp_path, figure_lines(load_tau=PAD_TAU_S))
    unstated = run_figures(tmp_path, capsys)
    assert unstated["f0_clean_err_pct"] > 10


@pytest.mark.parametrize("position", [0, 500])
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
    write_figures(tmp_path, figure_lines())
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
