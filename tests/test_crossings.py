"""Tests of the crossings record"""

import pytest

from galpilot import crossings

STARTUP_PASSED = """\
startup ss_bcs_cold_3v0 code=4 ramp_us=10.0: startup_us=0, vce_max_v=1.4617, veb_max_v=0.11076
startup ss_bcs_cold_3v0 code=15 ramp_us=10.0: startup_us=0, vce_max_v=1.4737, veb_max_v=0.11071
row startup, met on the schematic: 0 us (at most 50) at ss_bcs_cold_3v0 code=4 ramp_us=10.0; 2 values from 0 to 0
row npn_vce, met on the schematic: 1.47367 V (at most 1.6) at ss_bcs_cold_3v0 code=15 ramp_us=10.0; 2 values from 1.4617 to 1.4737
row port_veb, met on the schematic: 0.110764 V (at most 1.6) at ss_bcs_cold_3v0 code=4 ramp_us=10.0; 2 values from 0.11071 to 0.11076
Not a sign-off. Schematic of lshift, bias, dac, core, testblk and 1 more; runs in build/crossings/ss_bcs_cold_3v0/startup/spec
"""

AC_MISSED = """\
ac fast_3v0: gmax=0.00052358..0.0006128, f0_code0_mhz=0.39665, q_code0=1.0191, f0_code4_mhz=1.2818, q_code4=1.0656
row f0_code4, missed on the schematic: 1.2818 MHz (at least 0.75, at most 1.25) at fast_3v0
row q_code4, met on the schematic: 1.06565 (at least 0.8, at most 1.25) at fast_3v0
Not a sign-off. Schematic of lshift, bias, dac, core, testblk and 1 more; runs in build/crossings/fast_3v0/ac/spec
"""

STAB_CRASHED = """\
stab slow: ngspice: Error: RHS "v(xdut.xbias.amp)" invalid, Error: &pm: no such variable. and 1 more; see build/crossings/slow/stab/spec/stab/slow/run.log
row bias_pm, not measured: 1 of 1 runs gave no value: at slow, ngspice: Error: RHS "v(xdut.xbias.amp)" invalid, Error: &pm: no such variable. and 1 more; see build/crossings/slow/stab/spec/stab/slow/run.log
Not a sign-off. Schematic of lshift, bias, dac, core, testblk and 1 more; runs in build/crossings/slow/stab/spec
"""


def test_parse_reads_every_row_with_its_limit():
    runs, rows = crossings.parse(STARTUP_PASSED)
    print(f"read {len(runs)} runs and {len(rows)} rows")
    assert [run["fault"] for run in runs] == ["", ""]
    assert [row["name"] for row in rows] == ["startup", "npn_vce", "port_veb"]
    npn = rows[1]
    assert npn["status"] == "met" and npn["schematic"]
    assert npn["value"] == pytest.approx(1.47367)
    assert npn["unit"] == "V"
    assert npn["limits"] == "at most 1.6"
    assert crossings.condition_text(npn, "ss_bcs_cold_3v0") == "code=15 ramp_us=10"


def test_parse_keeps_a_miss_and_a_row_without_unit():
    _, rows = crossings.parse(AC_MISSED)
    assert rows[0]["status"] == "missed"
    assert crossings.result_text(rows[0]) == "**miss**"
    assert rows[1]["unit"] == ""
    assert rows[1]["limits"] == "at least 0.8, at most 1.25"
    result = {"corner": "fast_3v0", "bench": "ac", "runs": [], "rows": rows}
    assert crossings.breaks_of([result]) == [
        "fast_3v0, row f0_code4: 1.282 MHz (at least 0.75, at most 1.25)."]


def test_crashed_run_is_a_break_and_never_a_pass():
    runs, rows = crossings.parse(STAB_CRASHED)
    assert runs[0]["fault"].startswith("ngspice:")
    assert rows[0]["value"] is None
    assert crossings.result_text(rows[0]) != "pass"
    result = {"corner": "slow", "bench": "stab", "runs": runs, "rows": rows}
    found = crossings.breaks_of([result])
    assert len(found) == 1 and "the run failed" in found[0]


def test_missing_figure_in_a_run_is_a_fault():
    text = STARTUP_PASSED.replace("vce_max_v=1.4737", "vce_max_v=none")
    runs, _ = crossings.parse(text)
    assert "missing" in runs[1]["fault"]


@pytest.mark.parametrize("text, words", [
    ("", "did not finish"),
    (STARTUP_PASSED.replace("Not a sign-off.", "Traceback"), "did not finish"),
    ("Not a sign-off. Schematic of bias\n", "no run"),
    (STARTUP_PASSED.splitlines()[0] + "\nNot a sign-off.\n", "no row"),
    (STARTUP_PASSED.replace("0 us (at most 50)", "zero us at most 50"), "unread figure"),
    (STARTUP_PASSED.replace("row startup, met", "row startup met"), "unread row"),
    (STARTUP_PASSED.replace("0.110764 V", "nan V"), "not a number"),
    ("warning: something else\n" + STARTUP_PASSED, "unread line"),
])
def test_garbled_output_fails(text, words):
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.parse(text)


def test_corners_follow_the_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "base.toml").write_text(
        '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 3.0\ntemp = -20\nres = "wcs"\n')
    (tmp_path / "cross.toml").write_text(
        'include = "base.toml"\n[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = 3.0\ntemp = 85\n'
        'params = {vddd = 1.08}\n')
    corners = crossings.load_corners("cross.toml")
    assert list(corners) == ["hot", "slow"]
    assert crossings.own_corners("cross.toml") == ["hot"]
    assert crossings.describe(corners["hot"]) == "ff, 3 V, 85 C, vddd 1.08 V"
    assert crossings.describe(corners["slow"]) == "ss, wcs res, 3 V, -20 C"


def test_netlist_of_the_figures_is_named():
    _, rows = crossings.parse(STARTUP_PASSED)
    result = {"rows": rows}
    assert "from the schematic" in crossings.netlist_text([result])
    rows[0]["schematic"] = False
    assert "marked (schematic)" in crossings.netlist_text([result])


def test_schematic_blocks_read_from_the_last_line():
    print("reading the blocks of an extracted-core run and of a schematic run")
    extracted = "Not a sign-off. Schematic of lshift, bias, dac, testblk, sg13g2_buf_1; runs in build/x\n"
    assert crossings.schematic_blocks(extracted) == ["lshift", "bias", "dac", "testblk", "sg13g2_buf_1"]
    result = {"rows": [], "schematic_blocks": ["lshift", "bias"]}
    assert "core extracted" in crossings.netlist_text([result])
    result["schematic_blocks"].append("core")
    assert "core included" in crossings.netlist_text([result])


def test_schematic_blocks_fail_on_a_shortened_or_missing_line():
    print("reading a last line that names too few blocks, and output with no last line")
    with pytest.raises(crossings.CrossingError):
        crossings.schematic_blocks("Not a sign-off. Schematic of lshift, bias and 3 more; runs in build/x\n")
    with pytest.raises(crossings.CrossingError):
        crossings.schematic_blocks("row dr, met on the schematic: 40 dB (at least 40) at slow\n")
