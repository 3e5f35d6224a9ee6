"""Tests of the record of the test-mode f0 error against the records averaged"""

import math

import pytest

from galpilot import testnoise
from galpilot.testnoise import CODES, COUNTS, record_text, smallest_count


def figures(percentiles, refused=None):
    return {
        "period_s": 1e-6,
        "f0_ac_mhz": 0.95,
        "noise_uv": 344.0,
        "band": (1e3, 500e6),
        "clean_pct": 0.46,
        "percentile": list(percentiles),
        "refused": refused or [0] * len(COUNTS),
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
    assert failures == ["slow code 4: signoff sim testmode at slow stopped with exit 2"]
    assert "| slow | 4 | failed: signoff sim" in text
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
