"""Tests of the model records"""

import json
import math
import os
import re
import stat

import numpy as np
import pytest

from galpilot import sweep
from galpilot.sweep import SweepError

LOW_HZ, PILOT_HZ, HIGH_HZ = 0.1e6, 1e6, 10e6
NAMES = ("f_low", "f_pilot", "f_high")
WINDOW_S = 20e-6
STEP_S = 1e-9
SETTLE_S = 3e-6
FITTED = {"rp": 3200.0, "rn": 3300.0, "lsp": 0.0, "lsn": 8.7e-7, "alphap": 0.999,
          "cz": 3.4e-13, "ib": 24e-6, "beta1": -0.53, "tau1": 2.7e-9}


def model_record():
    """Return a model.json record whose tail currents differ at every code."""
    return {
        "code": 4, "temp_c": 27.0, "f0_fit_hz": 0.955e6, "q_core": 0.99,
        "c1": 37.8e-12, "c2": 18.9e-12,
        "capacitors": {"z1": ["cap_cmim l=28u w=28u"] * 2, "z2": ["cap_cmim l=28u w=28u"]},
        "models": {"cccdta1": dict(FITTED), "cccdta2": dict(FITTED, ib=6e-6, rp=9000.0)},
        "ib13_by_code": [(8 + 4 * code) * 1e-6 for code in range(16)],
        "ib23_by_code": [(2 + code) * 1e-6 for code in range(16)],
    }


def write_record(folder, record):
    path = folder / "model.json"
    path.write_text(json.dumps(record))
    return path


def card_values(library, name):
    for line in library.splitlines():
        words = line.split()
        if words[:3] == [".model", name, "cccdta"]:
            return {key: float(value) for key, value in (word.split("=") for word in words[3:])}
    raise AssertionError(f"no card {name}")


def tones(amplitudes, extra=(), record_s=SETTLE_S + WINDOW_S, step=STEP_S):
    """Return three tones and extra (frequency, amplitude) lines, sampled as wrdata would."""
    time = np.arange(0, record_s + step / 2, step)
    value = 0.4e-6 * np.ones_like(time)
    for index, (frequency, amplitude) in enumerate(
            list(zip((LOW_HZ, PILOT_HZ, HIGH_HZ), amplitudes)) + list(extra)):
        value += amplitude * np.sin(2 * np.pi * frequency * time + 0.3 * index)
    return time, value


def spectrum_of(amplitudes, extra=()):
    time, value = tones(amplitudes, extra)
    line_amplitudes = sweep.line_spectrum(time, value, WINDOW_S, STEP_S, HIGH_HZ)
    return sweep.spectrum_lines(line_amplitudes, 1 / WINDOW_S, (LOW_HZ, PILOT_HZ, HIGH_HZ), NAMES)


def by_name(lines):
    return {line["name"]: line for line in lines}


# Printed figures

def test_printed_reads_each_name_whatever_the_spacing():
    print("reading printed figures")
    text = ("gmax                =  4.567266e-04 at=  9.549926e+05\n"
            "fr_f0_hz = 9.544922346777e+05\n"
            "  fr_q =   1.003052198313e+00  \n"
            "f0_code4_mhz = 0.953429\n")
    assert sweep.printed(text, ("fr_f0_hz", "fr_q", "f0_code4_mhz")) == [
        9.544922346777e5, 1.003052198313, 0.953429]


def test_printed_fails_on_a_missing_name():
    with pytest.raises(SweepError, match="no figure fr_q"):
        sweep.printed("fr_f0_hz = 1e6\n", ("fr_f0_hz", "fr_q"))


def test_printed_fails_on_a_name_given_twice():
    with pytest.raises(SweepError, match="twice"):
        sweep.printed("thd_db = -52\nthd_db = -53\n", ("thd_db",))


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "1.2.3"])
def test_printed_fails_on_a_garbled_number(value):
    with pytest.raises(SweepError, match="not a number"):
        sweep.printed(f"reject_db = {value}\n", ("reject_db",))


def test_response_figures_return_f0_and_q():
    assert sweep.response_figures("fr_f0_hz = 2.5e6\nfr_q = 1.2\n") == (2.5e6, 1.2)


@pytest.mark.parametrize("text", ["fr_f0_hz = -2.5e6\nfr_q = 1.2\n", "fr_f0_hz = 2.5e6\nfr_q = -1.2\n"])
def test_response_figures_fail_on_a_negative_figure(text):
    with pytest.raises(SweepError, match="positive"):
        sweep.response_figures(text)


# Model parameters at each code

def test_library_moves_only_ib_of_each_model(tmp_path):
    print("writing the library at codes 0 and 15")
    record = sweep.load_model(write_record(tmp_path, model_record()))
    for code in (0, 15):
        library = sweep.library_at(record, code)
        first = card_values(library, "galpilot_cccdta1")
        second = card_values(library, "galpilot_cccdta2")
        assert first["ib"] == pytest.approx((8 + 4 * code) * 1e-6, rel=1e-9)
        assert second["ib"] == pytest.approx((2 + code) * 1e-6, rel=1e-9)
        for key in FITTED:
            if key != "ib":
                assert first[key] == pytest.approx(FITTED[key], rel=1e-9)
        assert second["rp"] == pytest.approx(9000.0)
        assert library.count("cap_cmim") == 3
        assert "N1 inp inn z1 0 z1 isp isn iout galpilot_cccdta1" in library


def test_library_at_the_fit_code_keeps_every_parameter(tmp_path):
    record = sweep.load_model(write_record(tmp_path, model_record()))
    models = sweep.models_at(record, 4)
    assert models["cccdta1"] == FITTED
    assert models["cccdta2"]["ib"] == pytest.approx(6e-6)


@pytest.mark.parametrize("code", [-1, 16, 4.5, "4"])
def test_library_refuses_a_code_out_of_range(tmp_path, code):
    record = sweep.load_model(write_record(tmp_path, model_record()))
    with pytest.raises(SweepError, match="code"):
        sweep.models_at(record, code)


def broken_records():
    record = model_record()
    del record["ib23_by_code"]
    yield "ib23_by_code missing", record
    record = model_record()
    record["ib13_by_code"] = record["ib13_by_code"][:15]
    yield "16 currents", record
    record = model_record()
    record["ib13_by_code"][3] = -1e-6
    yield "positive current", record
    record = model_record()
    record["models"]["cccdta2"]["beta1"] = "x"
    yield "not a number", record
    record = model_record()
    del record["models"]["cccdta1"]
    yield "cccdta1", record
    record = model_record()
    record["code"] = 3
    yield "code 3", record
    record = model_record()
    record["capacitors"]["z2"] = []
    yield "capacitors of z2", record


@pytest.mark.parametrize("message, record", list(broken_records()))
def test_load_model_fails_on_a_broken_record(tmp_path, message, record):
    with pytest.raises(SweepError, match=message):
        sweep.load_model(write_record(tmp_path, record))


def test_load_model_fails_on_garbled_or_missing_files(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"code": 4, "models": ')
    with pytest.raises(SweepError, match="not JSON"):
        sweep.load_model(path)
    with pytest.raises(SweepError, match="not found"):
        sweep.load_model(tmp_path / "missing.json")


# Decks

def test_tone_deck_runs_ten_periods_and_keeps_the_last_four():
    deck = sweep.tone_deck("header.spice", "model.lib", 0.01, 2e6)
    assert "Vd vd 0 dc 0 sin(0 0.01 2000000)" in deck
    step, stop, start, largest = (float(word) for word in
                                  re.search(r"^\s*tran (.*)$", deck, re.MULTILINE)[1].split())
    assert step == pytest.approx(0.5e-6 / 400)
    assert largest == step
    assert stop == pytest.approx(10 * 0.5e-6)
    assert start == pytest.approx(5.9 * 0.5e-6)
    assert stop - start >= sweep.CYCLES * 0.5e-6


def test_spectrum_deck_holds_the_three_tones_and_a_whole_window():
    deck = sweep.spectrum_deck("header.spice", "model.lib")
    for frequency in ("100000", "1e+06", "1e+07"):
        assert f"sin(0 0.003 {frequency})" in deck
    step, stop, start, _ = (float(word) for word in
                            re.search(r"^\s*tran (.*)$", deck, re.MULTILINE)[1].split())
    assert stop - start == pytest.approx(sweep.WINDOW_S)
    for frequency in (LOW_HZ, PILOT_HZ, HIGH_HZ):
        assert sweep.WINDOW_S * frequency == pytest.approx(round(sweep.WINDOW_S * frequency))
    assert 1 / HIGH_HZ / step >= sweep.MIN_SOURCE_SAMPLES


def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def test_run_deck_fails_on_an_error_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, 'echo "fr_f0_hz = 1e6"\necho "Error: no such vector g3"\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SweepError, match="no such vector"):
        sweep.run_deck(str(tmp_path / "run"), "* deck\n.end\n", str(tmp_path))


def test_run_deck_fails_on_an_exit_code(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "exit 3\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SweepError, match="exited with 3"):
        sweep.run_deck(str(tmp_path / "run"), "* deck\n.end\n", str(tmp_path))


def test_run_deck_returns_the_log_and_sets_the_init_folder(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, 'echo "init $SPICE_USERINIT_DIR"\ncat "$2" >/dev/null\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    log = sweep.run_deck(str(tmp_path / "run"), "* deck\n.end\n", "/some/spice")
    assert "init /some/spice" in log
    assert (tmp_path / "run" / "run.sp").read_text() == "* deck\n.end\n"


# Mixing products

def test_products_name_the_third_order_lines_of_the_pilot_tones():
    found = {round(frequency): (coefficients, order)
             for frequency, coefficients, order in sweep.products((LOW_HZ, PILOT_HZ, HIGH_HZ), 3)}
    assert found[800000] == ((-2, 1, 0), 3)
    assert found[1900000] == ((-1, 2, 0), 3)
    assert found[9100000] == ((1, -1, 1), 3)
    assert found[1000000] == ((0, 1, 0), 1)
    assert 1700000 not in found
    assert all(frequency > 0 for frequency in found)


def test_products_keep_the_lower_order_where_two_coincide():
    found = {round(frequency): (coefficients, order)
             for frequency, coefficients, order in sweep.products((1.0, 3.0), 3)}
    assert found[3] == ((0, 1), 1)
    assert found[2] in (((2, 0), 2), ((-1, 1), 2))
    assert found[4] == ((1, 1), 2)


@pytest.mark.parametrize("coefficients, text", [
    ((-2, 1, 0), "f_pilot - 2f_low"),
    ((1, -1, 1), "f_low + f_high - f_pilot"),
    ((0, 2, -1), "2f_pilot - f_high"),
    ((-1, 0, 0), "-f_low"),
    ((0, 0, 3), "3f_high"),
])
def test_product_names_put_positive_terms_first(coefficients, text):
    assert sweep.product_name(coefficients, NAMES) == text


def test_product_name_fails_without_a_tone():
    with pytest.raises(SweepError):
        sweep.product_name((0, 0, 0), NAMES)


# Spectrum

def test_spectrum_reads_tones_harmonics_and_products():
    print("reading a synthetic three-tone spectrum")
    lines = by_name(spectrum_of((0.2e-6, 1e-6, 0.1e-6),
                                [(3 * PILOT_HZ, 0.01e-6), (0.8e6, 3e-9), (1.2e6, 2e-9),
                                 (2.6e6, 1e-10)]))
    assert lines["f_low"]["amplitude"] == pytest.approx(0.2e-6, rel=1e-3)
    assert lines["f_pilot"]["amplitude"] == pytest.approx(1e-6, rel=1e-3)
    assert lines["f_high"]["amplitude"] == pytest.approx(0.1e-6, rel=3e-3)
    assert lines["f_pilot"]["dbc"] == pytest.approx(0.0)
    assert lines["f_low"]["dbc"] == pytest.approx(-13.98, abs=0.02)
    assert lines["3f_pilot"]["dbc"] == pytest.approx(-40.0, abs=0.02)
    assert lines["3f_pilot"]["frequency"] == pytest.approx(3e6)
    assert lines["f_pilot - 2f_low"]["amplitude"] == pytest.approx(3e-9, rel=1e-2)
    assert lines["f_pilot - 2f_low"]["order"] == 3
    assert lines["2f_low + f_pilot"]["amplitude"] == pytest.approx(2e-9, rel=1e-2)
    other = lines["largest other bin"]
    assert other["frequency"] == pytest.approx(2.6e6)
    assert other["amplitude"] == pytest.approx(1e-10, rel=0.1)


@pytest.mark.parametrize("lower, upper, first", [
    (3e-9, 2e-9, "f_pilot - 2f_low"),
    (2e-9, 3e-9, "2f_low + f_pilot"),
])
def test_spectrum_lists_the_larger_product_first(lower, upper, first):
    lines = spectrum_of((0.2e-6, 1e-6, 0.1e-6), [(0.8e6, lower), (1.2e6, upper)])
    ranked = lines[9:-1]
    assert [line["kind"] for line in lines[:9]] == ["tone"] * 3 + ["harmonic"] * 6
    assert ranked[0]["name"] == first
    assert len(ranked) == sweep.LISTED_PRODUCTS
    assert ranked[0]["amplitude"] >= ranked[1]["amplitude"] >= ranked[-1]["amplitude"]


def test_spectrum_fails_without_the_pilot():
    time, value = tones((0.2e-6, 0.0, 0.1e-6))
    value = np.full_like(time, 1e-6)
    amplitudes = sweep.line_spectrum(time, value, WINDOW_S, STEP_S, HIGH_HZ)
    with pytest.raises(SweepError, match="reference tone"):
        sweep.spectrum_lines(amplitudes, 1 / WINDOW_S, (LOW_HZ, PILOT_HZ, HIGH_HZ), NAMES)


def test_spectrum_fails_on_a_tone_between_bins():
    time, value = tones((0.2e-6, 1e-6, 0.1e-6))
    amplitudes = sweep.line_spectrum(time, value, WINDOW_S, STEP_S, HIGH_HZ)
    with pytest.raises(SweepError, match="not on a bin"):
        sweep.spectrum_lines(amplitudes, 1 / WINDOW_S, (LOW_HZ, 1.01e6, HIGH_HZ), NAMES)


def test_spectrum_fails_on_a_short_record():
    time, value = tones((0.2e-6, 1e-6, 0.1e-6), record_s=WINDOW_S / 2)
    with pytest.raises(SweepError, match="too short"):
        sweep.line_spectrum(time, value, WINDOW_S, STEP_S, HIGH_HZ)


def test_spectrum_fails_on_a_coarse_record():
    time, value = tones((0.2e-6, 1e-6, 0.1e-6), step=10e-9)
    with pytest.raises(SweepError, match="too coarse"):
        sweep.line_spectrum(time, value, WINDOW_S, 10e-9, HIGH_HZ)


@pytest.mark.parametrize("low, high", [(0.2e-6, 0.1e-6), (0.1e-6, 0.2e-6)])
def test_rejection_uses_the_larger_out_of_band_tone(low, high):
    lines = [{"kind": "tone", "name": "f_low", "amplitude": low},
             {"kind": "tone", "name": "f_pilot", "amplitude": 1e-6},
             {"kind": "tone", "name": "f_high", "amplitude": high}]
    assert sweep.rejection(lines) == pytest.approx(20 * math.log10(5))


def test_rejection_fails_on_a_missing_tone():
    with pytest.raises(SweepError, match="f_high"):
        sweep.rejection([{"kind": "tone", "name": "f_low", "amplitude": 1e-7},
                         {"kind": "tone", "name": "f_pilot", "amplitude": 1e-6}])


# Records

@pytest.mark.parametrize("pairs, label, difference", [
    ([("a", 0.98, 1.0), ("b", 1.01, 1.0)], "a", -2.0),
    ([("b", 1.01, 1.0), ("a", 0.98, 1.0)], "a", -2.0),
    ([("a", 1.03, 1.0), ("b", 0.99, 1.0)], "a", 3.0),
    ([("b", 0.99, 1.0), ("a", 1.03, 1.0)], "a", 3.0),
])
def test_largest_difference_keeps_the_sign_of_the_largest(pairs, label, difference):
    found = sweep.largest_difference(pairs)
    assert found[0] == label
    assert found[1] == pytest.approx(difference)


def test_largest_difference_of_nothing_is_none():
    assert sweep.largest_difference([]) is None


def fake_results(corners, broken_corner=None):
    """Return results of a whole sweep, with one corner's model bench failed."""
    results = {"model": {}, "ac": {}, "dr_bench": {}, "thd_bench": {"tt": (-52.8, None)},
               "pilot_bench": {"tt": ((0.17, 1.37, 0.12, 18.2), None)},
               "codes": {}, "amplitude": {}, "frequency": {}, "spectrum": {}}
    for corner in corners:
        why = "model bench failed: exit 2" if corner == broken_corner else None
        results["model"][corner] = (None, why) if why else ({}, None)
        results["codes"][corner] = {code: (None, why) if why else (((2 + code) / 6 * 1e6, 1.0), None)
                                    for code in range(16)}
        results["amplitude"][corner] = {amplitude: (None, why) if why else (-80 + 1.5 * amplitude, None)
                                        for amplitude in sweep.AMPLITUDES_MV}
        results["frequency"][corner] = {ratio: (None, why) if why else (-60.0, None)
                                        for ratio in sweep.FREQUENCY_RATIOS}
        results["ac"][corner] = ({code: ((2 + code) / 6 * 1e6 * 1.01, 0.99) for code in (0, 4, 15)}, None)
        results["dr_bench"][corner] = (24.0, None)
    results["spectrum"]["tt"] = {4: (spectrum_of((0.2e-6, 1e-6, 0.1e-6), [(0.8e6, 3e-9)]), None)}
    return results


def test_records_keep_every_failed_point(tmp_path):
    print("writing records with the slow corner failed")
    corners = ("tt", "slow", "fast")
    failures = sweep.write_records(fake_results(corners, "slow"), corners, str(tmp_path),
                                   "abc1234", "2026-12-25")
    # every point of slow, and the model's -40 dB amplitude there
    assert len(failures) == 16 + len(sweep.AMPLITUDES_MV) + len(sweep.FREQUENCY_RATIOS) + 1
    response = (tmp_path / "response.md").read_text()
    assert response.count("| failed |") >= 16
    assert "model, code 15, slow | model bench failed: exit 2" in response
    rows = (tmp_path / "thd_amplitude.csv").read_text().splitlines()
    assert rows[0] == "corner,amplitude_mv,thd_db"
    assert len(rows) == 1 + 3 * len(sweep.AMPLITUDES_MV)
    assert "slow,10,failed" in rows
    assert "tt,10,-65.00" in rows
    assert "fast,40,-20.00" in rows
    checks = (tmp_path / "thd_amplitude_checks.csv").read_text().splitlines()
    assert checks == ["corner,amplitude_mv,thd_db,bench", "tt,24.00,-40.00,dr",
                      "slow,24.00,-40.00,dr", "fast,24.00,-40.00,dr", "tt,10.00,-52.80,thd"]
    amplitude = (tmp_path / "thd_amplitude.md").read_text()
    assert "| Amplitude at -40 dB THD, slow (mV peak) | failed | 24.0 |" in amplitude
    # -50 dB at 20 mV and -35 dB at 30 mV put the crossing two thirds of the way in log
    assert "| Amplitude at -40 dB THD, tt (mV peak) | 26.2 | 24.0 |" in amplitude


def test_records_say_where_the_figures_come_from(tmp_path):
    corners = ("tt",)
    failures = sweep.write_records(fake_results(corners), corners, str(tmp_path), "abc1234", "2026-12-25")
    assert failures == []
    for name in ("response.md", "thd_amplitude.md", "thd_frequency.md", "spectrum.md"):
        opening = "\n".join((tmp_path / name).read_text().splitlines()[:3])
        assert "Verilog-A" in opening and "fitted at code 4" in opening
        assert "`make sweep`" in opening and "abc1234" in opening and "2026-12-25" in opening
    response = (tmp_path / "response.md").read_text()
    assert "only the tail current ib of each model is moved" in response
    assert "| tt | 15 | 2.8333 | 2.8617 | -0.99 % | 1.000 | 0.990 |" in response
    frequency = (tmp_path / "thd_frequency.md").read_text()
    assert "| THD, 10 mV at f0, tt (dB) | -60.0 | -52.8 |" in frequency
    spectrum = (tmp_path / "spectrum.md").read_text()
    assert "| Pilot rejection (dB) | 14.0 | 18.2 |" in spectrum
    assert "| f_pilot - 2f_low | 0.8 |" in spectrum


# Sweep

def fake_benches(monkeypatch, broken_corner=None, broken_code=None):
    """Replace every simulation of the sweep with fixed figures."""
    def model_bench(out, corner):
        if corner == broken_corner:
            raise SweepError("signoff sim model at slow stopped with exit 2")
        return {"record": model_record(), "header": "header.spice", "spiceinit": "spice"}

    def response_point(out, bench, corner, code):
        if code == broken_code:
            raise SweepError("no figure fr_f0_hz")
        return (2 + code) / 6 * 1e6, 1.0

    monkeypatch.setattr(sweep, "model_bench", model_bench)
    monkeypatch.setattr(sweep, "response_point", response_point)
    monkeypatch.setattr(sweep, "ac_bench", lambda out, corner: {code: (1e6, 1.0) for code in (0, 4, 15)})
    monkeypatch.setattr(sweep, "thd_bench", lambda out, corner: -52.8)
    monkeypatch.setattr(sweep, "dr_bench", lambda out, corner: 24.0)
    monkeypatch.setattr(sweep, "pilot_bench", lambda out, corner: (0.17, 1.37, 0.12, 18.2))
    monkeypatch.setattr(sweep, "tone_point",
                        lambda out, bench, corner, name, amplitude, frequency: -frequency / 1e5)
    monkeypatch.setattr(sweep, "spectrum_point", lambda out, bench, corner: ["lines"])


def test_sweep_keeps_every_point_of_a_failed_model_bench(tmp_path, monkeypatch):
    print("running a sweep with the slow model bench failed")
    fake_benches(monkeypatch, broken_corner="slow")
    results = sweep.sweep(str(tmp_path), ("tt", "slow", "fast"))
    for kind, count in (("codes", 16), ("amplitude", len(sweep.AMPLITUDES_MV)),
                        ("frequency", len(sweep.FREQUENCY_RATIOS))):
        assert len(results[kind]["slow"]) == count
        assert all(figures is None and "exit 2" in why for figures, why in results[kind]["slow"].values())
        assert all(why is None for _, why in results[kind]["tt"].values())
    assert results["codes"]["fast"][15] == ((17 / 6 * 1e6, 1.0), None)
    # tone_point gives minus the tone in units of 100 kHz, and f0 at code 4 is 1 MHz
    assert results["frequency"]["tt"][2.0][0] == pytest.approx(-20)
    assert results["frequency"]["tt"][0.5][0] == pytest.approx(-5)
    assert results["amplitude"]["tt"][40][0] == pytest.approx(-10)
    assert results["spectrum"]["tt"][4] == (["lines"], None)
    assert results["pilot_bench"]["tt"][0][3] == 18.2


def test_sweep_fails_the_thd_points_without_f0_at_code_4(tmp_path, monkeypatch):
    fake_benches(monkeypatch, broken_code=4)
    results = sweep.sweep(str(tmp_path), ("tt",))
    assert results["codes"]["tt"][4] == (None, "no figure fr_f0_hz")
    assert results["codes"]["tt"][5][1] is None
    for kind in ("amplitude", "frequency"):
        assert all(why == "no f0 at code 4: no figure fr_f0_hz" for _, why in results[kind]["tt"].values())
    assert results["spectrum"]["tt"][4] == (["lines"], None)


def test_fresh_folder_leaves_no_earlier_file(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "wave.txt").write_text("0 1\n")
    sweep.fresh_folder(str(folder))
    assert list(folder.iterdir()) == []


def test_model_crossing_interpolates_in_log_amplitude():
    print("finding the -40 dB amplitude of the model's points")
    points = {amplitude: (-80 + amplitude, None) for amplitude in sweep.AMPLITUDES_MV}
    points[30], points[40] = (-50.0, None), (-30.0, None)
    amplitude, why = sweep.model_crossing(points)
    assert why is None
    # half way from -50 dB at 30 mV to -30 dB at 40 mV, in log of the amplitude
    assert amplitude == pytest.approx(10 ** ((math.log10(30) + math.log10(40)) / 2))


def test_model_crossing_fails_without_a_crossing_or_a_point():
    points = {amplitude: (-90.0, None) for amplitude in sweep.AMPLITUDES_MV}
    assert sweep.model_crossing(points)[0] is None
    points[6] = (None, "ngspice exited with 1")
    figure, why = sweep.model_crossing(points)
    assert figure is None and "6 mV" in why
