"""Tests of the estimator's time benchmark"""

import numpy as np
import pytest

from galpilot import benchmark


@pytest.mark.parametrize("spent", [[1e-3, 3e-3, 2e-3], [3e-3, 2e-3, 1e-3]])
def test_summary_gives_minimum_median_and_maximum_in_any_order(spent):
    lines = benchmark.summary_lines(4, 10, np.array(spent))
    assert lines == ["code4_10ns_min_ms = 1", "code4_10ns_median_ms = 2",
                     "code4_10ns_max_ms = 3"]


def test_benchmark_prints_every_code_and_step(capsys):
    assert benchmark.main(["--seeds", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 * len(benchmark.CODES) * len(benchmark.STEPS_NS)
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    for code in benchmark.CODES:
        for step in benchmark.STEPS_NS:
            name = f"code{code}_{step}ns"
            low = values[f"{name}_min_ms"]
            assert 0 < low <= values[f"{name}_median_ms"] <= values[f"{name}_max_ms"]


@pytest.mark.parametrize("seeds", ["0", "-2", "many"])
def test_benchmark_refuses_a_seed_count_that_is_no_positive_whole_number(seeds):
    with pytest.raises(SystemExit) as stop:
        benchmark.main(["--seeds", seeds])
    assert stop.value.code == 2


def test_benchmark_fails_when_the_estimator_refuses(monkeypatch, capsys):
    def refuse(*arguments):
        raise ValueError("no ringing in the record")
    monkeypatch.setattr(benchmark, "estimate", refuse)
    assert benchmark.main(["--seeds", "2"]) == 1
    assert capsys.readouterr().out == ""
