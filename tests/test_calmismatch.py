"""Tests of the record of the trim search over mismatch"""

import os

import pytest

from galpilot import calmismatch, sweep
from galpilot.calmismatch import read_samples, record, sample_figures, spread, worst
from galpilot.sweep import SweepError


def log(trim=9, uncal=0.956, cal=0.99224, err=None):
    if err is None:
        err = 100 * abs(cal - 1.0)
    return (f"trial at u 137, CALCMP 7.7E-08 V\n"
            f"trim_code = {trim}\nf0_uncal_mhz = {uncal}\n"
            f"f0_cal_mhz = {cal}\ncal_err_code4_pct = {err}\n")


def test_sample_figures_read_back():
    values = sample_figures(log(trim=-41, uncal=1.163, cal=1.003))
    assert values["trim_code"] == -41
    assert values["f0_uncal_mhz"] == pytest.approx(1.163)
    assert values["cal_err_code4_pct"] == pytest.approx(0.3)


@pytest.mark.parametrize("text", [
    log().replace("f0_cal_mhz = 0.99224\n", ""),            # a figure missing
    log().replace("trim_code = 9", "trim_code = nine"),      # garbled
    log(trim=200),                                           # not an 8-bit code
    log(trim=9.5),                                           # not a code
    log(cal=0.99224, err=0.388),                             # error halved, not from f0
    log(cal=-0.99224, err=199.224),                          # not a frequency
    log() + "trim_code = 9\n",                               # printed twice
    "",
])
def test_bad_sample_logs_fail(text):
    with pytest.raises(SweepError):
        sample_figures(text)


def test_spread_known_answer():
    mean, sigma, least, largest = spread([0.9, 1.1, 1.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(0.1)
    assert (least, largest) == (0.9, 1.1)
    with pytest.raises(SweepError):
        spread([1.0])


@pytest.mark.parametrize("errors", [(4.2, 0.5), (0.5, 4.2)])
def test_worst_in_both_orders(errors):
    results = {sample: {"cal_err_code4_pct": error} for sample, error in enumerate(errors, 1)}
    sample, error = worst(results)
    assert error == 4.2
    assert results[sample]["cal_err_code4_pct"] == 4.2
    with pytest.raises(SweepError):
        worst({})


def write_log(out, sample, text):
    folder = os.path.join(out, "spec", "cal_mismatch", f"tt_sample_{sample}")
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as stream:
        stream.write(text)


def test_record_lists_misses_and_missing_samples(tmp_path):
    out = str(tmp_path)
    write_log(out, 1, log(cal=0.99))
    write_log(out, 2, log(cal=1.06))
    write_log(out, 3, "error: 7 of 8 decisions read\n")
    results, failures = read_samples(out, 4)
    assert sorted(results) == [1, 2]
    assert sorted(failures) == [3, 4]
    text, problems = record(results, failures, 4, "abc1234", "2026-12-26", "signoff sim")
    assert len(problems) == 3
    assert any("sample 2: 6.00 %" in problem for problem in problems)
    assert "| 2 | 9 | 0.9560 | 1.0600 | 6.00 |" in text
    assert "Largest error after the search: 6.00 % (sample 2)" in text


def test_record_passes_when_every_sample_holds(tmp_path):
    out = str(tmp_path)
    for sample, cal in enumerate((0.99, 1.02, 1.0), 1):
        write_log(out, sample, log(cal=cal, uncal=0.9 + 0.1 * sample))
    results, failures = read_samples(out, 3)
    text, problems = record(results, failures, 3, "abc1234", "2026-12-26", "signoff sim")
    assert problems == []
    assert "| before the search | 1.1000 | 9.09 | 1.0000 | 1.2000 |" in text


def test_failed_signoff_run_fails(monkeypatch, tmp_path):
    class Done:
        returncode = 2
        stdout = ""
        stderr = "SIGNOFF ERROR"
    monkeypatch.setattr(sweep.subprocess, "run", lambda *a, **k: Done())
    monkeypatch.setattr(calmismatch, "provenance", lambda: "abc1234")
    assert calmismatch.main(["--out", str(tmp_path / "out"), "--records", str(tmp_path / "rec")]) == 1
    assert not os.path.exists(tmp_path / "rec")
