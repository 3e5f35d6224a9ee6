"""Tests of the record of the test-mode f0 error against the records averaged"""

import math

import numpy as np
import pytest

from galpilot import testnoise
from galpilot.synthetic import clean_record
from galpilot.testnoise import (CODES, COUNTS, STEPS_NS, decimated,
                                folder_name, record_text, smallest_count)


def steps(f0=(0.9, 1.1, 1.3), q=(2.0, 2.2, 2.4)):
    return {step: {"f0": f0_pct, "q": q_pct, "refused": 0}
            for step, f0_pct, q_pct in zip(STEPS_NS, f0, q)}


def figures(percentiles, refused=None, load_tau=20e-9, step_figures=None):
    return {
        "period_s": 1e-6,
        "f0_ac_mhz": 0.95,
        "q_ac": 0.995,
        "load_tau_s": load_tau,
        "noise_uv": 344.0,
        "band": (1e3, 500e6),
        "clean_pct": 0.46,
        "counts": list(COUNTS),
        "percentile": list(percentiles),
        "refused": refused or [0] * len(COUNTS),
        "steps": step_figures or steps(),
    }


def falling(first):
    """Percentiles that halve with every fourfold count, from first at one record."""
    return [first / math.sqrt(count) for count in COUNTS]


def results(by_point):
    return {corner: {code: (by_point(corner, code), None) for code in CODES}
            for corner in ("tt", "slow")}


@pytest.mark.parametrize("first, expected", [(3.0, 4), (5.0, 8), (1.5, 1), (2.0, 1)])
def test_smallest_count_is_the_first_count_within_two_percent(first, expected):
    assert smallest_count(figures(falling(first))) == expected


def test_smallest_count_is_none_when_no_count_holds():
    assert smallest_count(figures([5.0] * len(COUNTS))) is None


def test_smallest_count_skips_a_refused_percentile():
    values = [1.0] + [math.inf] * (len(COUNTS) - 1)
    assert smallest_count(figures(values)) == 1
    values = [math.inf, math.inf] + [1.0] * (len(COUNTS) - 2)
    assert smallest_count(figures(values)) == COUNTS[2]


@pytest.mark.parametrize("worst", [("tt", 0), ("slow", 15)])
def test_record_takes_the_count_of_the_worst_point_wherever_it_lies(worst):
    def by_point(corner, code):
        return figures(falling(5.0 if (corner, code) == worst else 3.0))
    text, failures = record_text(results(by_point), ["tt", "slow"], "abc1234", "2026-12-25")
    assert failures == []
    assert "every point holds 2 % is N = 8." in text
    assert "| 0 | 3.000 | 144 |" in text
    assert "| 15 | 0.353 | 17 |" in text


def test_record_lists_a_failed_point_and_names_no_count():
    def by_point(corner, code):
        return figures(falling(3.0))
    points = results(by_point)
    points["slow"][4] = (None, "signoff sim testmode at slow stopped with exit 2")
    text, failures = record_text(points, ["tt", "slow"], "abc1234", "2026-12-25")
    assert failures == ["slow 1 pF code 4: signoff sim testmode at slow stopped with exit 2"]
    assert "| slow | 1 | 4 | failed: signoff sim" in text
    assert "No power of two" in text


def test_record_lists_a_point_that_no_count_holds():
    def by_point(corner, code):
        return figures([9.0] * len(COUNTS) if code == 15 else falling(3.0))
    text, failures = record_text(results(by_point), ["tt", "slow"], "abc1234", "2026-12-25")
    assert len(failures) == 2
    assert "no N up to 64" in failures[0]
    assert "| tt | 15 | 9.00 |" in text
    assert "No power of two" in text


def test_record_marks_refusals_in_its_cells():
    refused = [200] + [0] * (len(COUNTS) - 1)
    values = [math.inf] + falling(3.0)[1:]

    def by_point(corner, code):
        return figures(values, refused)
    text, _ = record_text(results(by_point), ["tt", "slow"], "abc1234", "2026-12-25")
    assert "| tt | 0 | refused (200) | 2.12 |" in text


def test_record_names_its_commit_and_seed():
    text, _ = record_text(results(lambda corner, code: figures(falling(3.0))),
                          ["tt", "slow"], "abc1234", "2026-12-25")
    assert "commit abc1234, on 2026-12-25" in text
    assert f"seed {testnoise.SEED}" in text


def heavy_points(step_figures=None):
    return {code: (figures([1.0], [0], 200e-9, step_figures), None)
            for code in CODES}


def test_record_gives_the_heavy_load_beside_the_bench_load():
    text, failures = record_text(results(lambda corner, code: figures(falling(3.0))),
                                 ["tt", "slow"], "abc1234", "2026-12-25",
                                 heavy_points(steps((1.4, 1.5, 1.6), (3.1, 3.2, 3.3))))
    assert failures == []
    assert "| tt | 1 | 20 | 4 | 0.90 | 1.10 | 1.30 | 2.00 | 2.20 | 2.40 |" in text
    assert "| tt | 10 | 200 | 4 | 1.40 | 1.50 | 1.60 | 3.10 | 3.20 | 3.30 |" in text
    assert "| tt | 10 | 15 | 1 kHz to 500 MHz | 344 | 0.9500 | 0.995 | 0.46 |" in text


@pytest.mark.parametrize("f0", [(3.5, 1.0, 1.0), (1.0, 1.0, 3.5)])
def test_record_lists_a_step_over_the_limit(f0):
    text, failures = record_text(results(lambda corner, code: figures(falling(3.0))),
                                 ["tt", "slow"], "abc1234", "2026-12-25",
                                 heavy_points(steps(f0)))
    step = STEPS_NS[f0.index(3.5)]
    assert len(failures) == len(CODES)
    assert f"tt 10 pF code 0 at {step} ns: f0 error 3.50 over 3 %" in failures


def test_record_without_the_heavy_load_has_the_bench_load_alone():
    text, _ = record_text(results(lambda corner, code: figures(falling(3.0))),
                          ["tt", "slow"], "abc1234", "2026-12-25")
    assert "| tt | 10 |" not in text
    assert "| slow | 1 | 20 | 15 |" in text


def test_record_lists_a_failed_heavy_point():
    heavy = heavy_points()
    heavy[15] = (None, "signoff sim testmode at tt stopped with exit 2")
    _, failures = record_text(results(lambda corner, code: figures(falling(3.0))),
                              ["tt", "slow"], "abc1234", "2026-12-25", heavy)
    assert failures == ["tt 10 pF code 15: signoff sim testmode at tt stopped with exit 2"]


@pytest.mark.parametrize("corner, code, load_pf, name", [
    ("tt", 4, 1, "tt"), ("slow", 0, 1, "slow_code_0"),
    ("tt", 4, 10, "tt_ctout_10.0"), ("tt", 15, 10, "tt_code_15_ctout_10.0")])
def test_folder_names_follow_signoff_sim(corner, code, load_pf, name):
    assert folder_name(corner, code, load_pf) == name


@pytest.mark.parametrize("step_ns, size", [(1, 3000), (5, 600), (10, 300)])
def test_decimation_keeps_every_few_samples_from_the_edge(step_ns, size):
    time = 1e-9 * np.arange(3000)
    coarse_time, coarse_voltage = decimated(time, time * 2, step_ns)
    assert coarse_time.size == size
    assert coarse_time[0] == 0
    assert np.diff(coarse_time) == pytest.approx(step_ns * 1e-9)
    assert coarse_voltage == pytest.approx(2 * coarse_time)


@pytest.mark.parametrize("step_ns", [0.5, 2.5])
def test_decimation_refuses_a_step_that_is_no_multiple(step_ns):
    time = 2e-9 * np.arange(3000)
    with pytest.raises(ValueError, match="multiple"):
        decimated(time, time, step_ns)


def test_misstated_loads_read_f0_low_when_stated_low_at_code_4():
    errors = testnoise.misstated_loads()
    assert len(errors) == len(CODES) * len(testnoise.SYNTHETIC_LOADS_PF) * 2
    for load_pf in testnoise.SYNTHETIC_LOADS_PF:
        low, high = (errors[4, load_pf, part] for part in testnoise.LOAD_ERRORS)
        assert low[0] < 0 < high[0]


def test_record_gives_the_misstated_loads_signed():
    misstated = {(code, load_pf, part): (part * 10 * load_pf, -part * 20)
                 for code in CODES for load_pf in testnoise.SYNTHETIC_LOADS_PF
                 for part in testnoise.LOAD_ERRORS}
    text, _ = record_text(results(lambda corner, code: figures(falling(3.0))),
                          ["tt", "slow"], "abc1234", "2026-12-25", None, misstated)
    assert "| f0, 10 % under | f0, 10 % over |" in text
    assert "| 15 | 2.5 | -2.50 | +2.50 | +2.00 | -2.00 |" in text


def write_run(folder, f0_ac_mhz=0.96, q_ac=1.0):
    """Write a testmode run folder of a clean code 4 ringing through 20 ns."""
    time, voltage, period = clean_record(4, 1e-12, 1e-9, f0_ratio=0.96)
    (folder / "tout.txt").write_text(
        "\n".join(f"{t:.10e} {v:.10e}" for t, v in zip(time, voltage)) + "\n")
    frequency = np.geomspace(1e3, 1e9, 121)
    density = 97e-9 / np.sqrt(1 + (2 * np.pi * frequency * 20e-9) ** 2)
    (folder / "tout_noise.txt").write_text(
        "\n".join(f"{f:.10e} {d:.10e}" for f, d in zip(frequency, density)) + "\n")
    (folder / "testmode.txt").write_text(
        f"f0_ac_mhz = {f0_ac_mhz}\nq_ac = {q_ac}\nperiod_s = {period}\n"
        "load_tau_s = 2e-08\n")


def test_point_takes_the_bench_step_from_the_counts(tmp_path):
    write_run(tmp_path)
    figures = testnoise.point(str(tmp_path), (1, testnoise.RECORDS))
    column = figures["counts"].index(testnoise.RECORDS)
    assert figures["steps"][1]["f0"] == figures["percentile"][column]
    assert figures["clean_pct"] < 0.05
    assert figures["noise_uv"] == pytest.approx(
        97e-3 * np.sqrt(np.pi / 2 / (2 * np.pi * 20e-9)), rel=0.02)

    # Each step's noise spreads f0 and Q about the true figures
    for step in STEPS_NS:
        assert 0.05 < figures["steps"][step]["f0"] < 3
        assert 0.5 < figures["steps"][step]["q"] < 10
        assert figures["steps"][step]["refused"] == 0


def test_point_measures_q_against_the_ac_q(tmp_path):
    write_run(tmp_path, q_ac=1.25)
    figures = testnoise.point(str(tmp_path), (testnoise.RECORDS,))
    for step in STEPS_NS:
        assert 20 - 2 < figures["steps"][step]["q"] < 20 + 8
