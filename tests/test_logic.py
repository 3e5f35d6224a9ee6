"""Tests of the logic bench's reading of Icarus output"""

import pytest

from galpilot import logic

BENCH_PASSED = """\
check balance half a step above t = -128: pass (balance 0.2605, trim -128, expected -128, 451 clocks)
check LOAD alone of -91: pass (trim -91, DONE 0)
check CALCMP rises just before its sampling edge: pass (CALCMP high 79.8 to 120.0 ns after CALINT fell, trim -64 after the first bit, -1 at the end)
checks = 3
failures = 0
tb/galcal_tb.sv:312: $finish called at 5131301000 (1ps)
"""

BENCH_FAILED = """\
check balance half a step above t = 3: FAIL (balance 1.0203, trim 16, expected 3, 451 clocks)
check balance half a step above t = 4: pass (balance 1.0261, trim 4, expected 4, 451 clocks)
check balance half a step above t = 5: FAIL (balance 1.0319, trim 16, expected 5, 451 clocks)
checks = 3
failures = 2
tb/galcal_tb.sv:312: $finish called at 5131301000 (1ps)
"""

RESET_CLEAN = """\
before reset: trim xxxxxxxx, code 1011, calen 0, calrst 0, calint 0, calchp 0, done x
after reset: trim 00000000, code 1011, calen 0, calrst 0, calint 0, calchp 0, done 0
unknowns = 0
tb/galcal_reset_tb.sv:61: $finish called at 1061000 (1ps)
"""

RESET_UNKNOWN = """\
before reset: trim xxxxxxxx, code 1011, calen 0, calrst 0, calint 0, calchp 0, done x
after reset: trim xxxxxxxx, code 1011, calen 0, calrst 0, calint 0, calchp 0, done x
unknown output bit 16
unknown output bit 9
unknown output bit 0
unknowns = 3
tb/galcal_reset_tb.sv:61: $finish called at 1061000 (1ps)
"""


def test_bench_reads_a_clean_run():
    assert logic.parse_bench(BENCH_PASSED) == (0, 3)


def test_bench_reads_its_failures():
    failures, checks = logic.parse_bench(BENCH_FAILED)
    print(f"read {failures} failures of {checks} checks")
    assert (failures, checks) == (2, 3)


def test_bench_refuses_a_count_that_disagrees_with_its_lines():
    with pytest.raises(logic.LogicError, match="failures"):
        logic.parse_bench(BENCH_FAILED.replace("failures = 2", "failures = 1"))
    with pytest.raises(logic.LogicError, match="checks"):
        logic.parse_bench(BENCH_PASSED.replace("checks = 3", "checks = 4"))


def test_bench_refuses_a_run_that_did_not_finish():
    unfinished = BENCH_PASSED.replace(
        "tb/galcal_tb.sv:312: $finish called at 5131301000 (1ps)\n", "")
    with pytest.raises(logic.LogicError, match="finish"):
        logic.parse_bench(unfinished)


def test_bench_refuses_a_missing_or_repeated_figure():
    with pytest.raises(logic.LogicError, match="failures = N"):
        logic.parse_bench(BENCH_PASSED.replace("failures = 0\n", ""))
    with pytest.raises(logic.LogicError, match="failures = N"):
        logic.parse_bench(BENCH_PASSED.replace("failures = 0\n", "failures = 0\nfailures = 0\n"))


def test_bench_refuses_an_unparsed_line():
    for garbled in ("failures = zero", "check reset state: maybe (trim 0)",
                    "ERROR: tb/galcal_tb.sv:40: assertion"):
        with pytest.raises(logic.LogicError, match="not understood"):
            logic.parse_bench(BENCH_PASSED.replace("failures = 0", garbled))


def test_bench_refuses_empty_output():
    with pytest.raises(logic.LogicError):
        logic.parse_bench("")


def test_reset_reads_a_clean_run():
    assert logic.parse_reset(RESET_CLEAN) == 0


def test_reset_counts_the_unknown_bits():
    assert logic.parse_reset(RESET_UNKNOWN) == 3


def test_reset_refuses_a_count_that_disagrees_with_its_lines():
    with pytest.raises(logic.LogicError, match="unknown bits"):
        logic.parse_reset(RESET_UNKNOWN.replace("unknowns = 3", "unknowns = 0"))


def test_reset_refuses_missing_states_and_garbled_lines():
    with pytest.raises(logic.LogicError, match="before and after"):
        logic.parse_reset(RESET_CLEAN.replace(RESET_CLEAN.splitlines()[1] + "\n", ""))
    with pytest.raises(logic.LogicError, match="not understood"):
        logic.parse_reset(RESET_CLEAN.replace("done 0", "done ?"))


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.LogicError, match="iverilog is not on the PATH"):
        logic.simulate(str(tmp_path), "galcal_tb", logic.BENCH_SOURCES)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a;\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate(str(tmp_path), "broken", (str(broken),))


def test_main_exits_non_zero_when_a_source_is_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "BENCH_SOURCES", ("rtl/none.sv",))
    assert logic.main(["--out", str(tmp_path)]) == 1
