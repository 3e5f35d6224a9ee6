"""Tests of the THD and trim record readers of the plots"""

import numpy as np
import pytest

from galpilot import plots
from galpilot.plots import PlotError, read_thd_checks, read_thd_record

HEADER = "corner,amplitude_mv,thd_db\n"


def record(tmp_path, text):
    path = tmp_path / "thd_amplitude.csv"
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("lines", [
    ["tt,5,-65.0", "tt,20,-41.0", "slow,10,-51.4", "tt,10,-52.8"],
    ["tt,10,-52.8", "slow,10,-51.4", "tt,20,-41.0", "tt,5,-65.0"],
])
def test_points_are_sorted_by_amplitude_in_any_order(tmp_path, lines):
    curves = read_thd_record(record(tmp_path, HEADER + "\n".join(lines) + "\n"))
    assert sorted(curves) == ["slow", "tt"]
    amplitude, thd = curves["tt"]
    assert list(amplitude) == [5, 10, 20]
    assert list(thd) == [-65.0, -52.8, -41.0]


def test_missing_record_fails(tmp_path):
    with pytest.raises(PlotError, match="not found"):
        read_thd_record(str(tmp_path / "thd_amplitude.csv"))


@pytest.mark.parametrize("text, message", [
    ("corner,amplitude,thd_db\ntt,10,-52.8\n", "header"),
    (HEADER + "tt,10\n", "2 fields"),
    (HEADER + "tt,ten,-52.8\n", "not numbers"),
    (HEADER + "tt,10,nan\n", "unusable"),
    (HEADER + "tt,10,-52.8\ntt,10,-52.7\n", "repeats"),
    (HEADER, "no points"),
])
def test_garbled_record_fails(tmp_path, text, message):
    with pytest.raises(PlotError, match=message):
        read_thd_record(record(tmp_path, text))


CHECK_HEADER = "corner,amplitude_mv,thd_db,bench\n"


def test_checks_are_read_in_their_order(tmp_path):
    path = tmp_path / "checks.csv"
    path.write_text(CHECK_HEADER + "slow,20.70,-40.00,dr\ntt,10.00,-52.80,thd\n")
    assert read_thd_checks(str(path)) == [("slow", 20.7, -40.0, "dr"), ("tt", 10.0, -52.8, "thd")]


@pytest.mark.parametrize("text, message", [
    ("corner,amplitude_mv,thd_db\ntt,10,-52.8\n", "header"),
    (CHECK_HEADER + "tt,failed,failed,dr\n", "no figure"),
    (CHECK_HEADER + "tt,10,-52.8\n", "3 fields"),
    (CHECK_HEADER + "tt,-10,-52.8,thd\n", "unusable"),
    (CHECK_HEADER, "no points"),
])
def test_garbled_checks_fail(tmp_path, text, message):
    path = tmp_path / "checks.csv"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        read_thd_checks(str(path))


def test_missing_checks_fail(tmp_path):
    with pytest.raises(PlotError, match="not found"):
        read_thd_checks(str(tmp_path / "checks.csv"))


# Trim factor record

def write_trim(path, codes, factors):
    path.write_text("".join(f" {code:.6e} {factor:.6e}\n" for code, factor in zip(codes, factors)))
    return str(path)


def test_trim_record_is_read_at_every_code(tmp_path):
    codes = np.arange(-128, 128)
    factors = 15 / (15 - codes / 16)
    read_codes, read_factors = plots.read_trim(write_trim(tmp_path / "trim_m.txt", codes, factors))
    assert read_codes[128] == 0 and read_factors[128] == pytest.approx(1.0)
    assert read_factors[255] == pytest.approx(15 / (15 - 127 / 16), rel=1e-6)


@pytest.mark.parametrize("codes", [np.arange(-128, 127), np.arange(-127, 129), np.arange(127, -129, -1)])
def test_trim_record_with_missing_or_unordered_codes_fails(tmp_path, codes):
    with pytest.raises(plots.PlotError, match="every code"):
        plots.read_trim(write_trim(tmp_path / "trim_m.txt", codes, np.ones(len(codes))))


def test_trim_record_with_a_negative_factor_fails(tmp_path):
    factors = np.ones(256)
    factors[7] = -1
    with pytest.raises(plots.PlotError, match="positive"):
        plots.read_trim(write_trim(tmp_path / "trim_m.txt", np.arange(-128, 128), factors))


def test_missing_trim_record_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        plots.read_trim(str(tmp_path / "trim_m.txt"))
