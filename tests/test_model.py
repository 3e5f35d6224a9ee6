"""Tests of the model bench's fit"""

import cmath
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from galpilot import model
from galpilot.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "osdi" / "cccdta.osdi"
F0_HZ = 0.955e6
OMEGA = 2 * math.pi * F0_HZ
TEMP_C = 27.0
VT = model.thermal_voltage(TEMP_C)
C1, C2 = 37.8e-12, 18.9e-12

MODEL1 = {"rp": 3228.0, "rn": 3299.0, "lsp": 0.0, "lsn": 8.7e-7, "cp": 2.0e-13, "cn": 0.0,
          "alphap": 0.9987, "alphan": 0.9981, "taup": 6.6e-9, "taun": 5.2e-9,
          "cz": 3.4e-13, "gz": 6.1e-8, "ib": 24.0e-6,
          "beta1": -0.529, "tau1": 2.7e-9, "beta2": 0.202, "tau2": 3.1e-9,
          "beta3": -0.201, "tau3": 3.4e-9, "beta4": 0.963, "tau4": 4.0e-9}
MODEL2 = {"rp": 9061.0, "rn": 9112.0, "lsp": 2.0e-6, "lsn": 0.0, "cp": 0.0, "cn": 1.6e-13,
          "alphap": 0.9946, "alphan": 0.9931, "taup": 8.8e-9, "taun": 4.8e-9,
          "cz": 4.3e-13, "gz": 8.1e-8, "ib": 6.0e-6, "beta1": -1.2085, "tau1": 4.2e-9}


def pole(gain, tau):
    return gain / (1 + 1j * OMEGA * tau)


def branch(resistance, inductance):
    return 1 / (resistance + 1j * OMEGA * inductance)


def transconductance(parameters, index):
    gm = parameters[f"beta{index}"] * parameters["ib"] / (2 * VT)
    return pole(gm, parameters[f"tau{index}"])


def block_runs(first, second, cross=0j):
    """Return the currents that the block runs of two known CCCDTAs give.

    cross is a current into the other port of a pair for 1 V on one port,
    as the shared base line of the circuit gives.
    """
    responses = {drive: {sense: 0j for sense in model.SENSES} for drive in model.DRIVES}
    g = {index: transconductance(first, index) for index in range(1, 5)}
    loop = transconductance(second, 1)

    # cccdta1 ports, currents into the core
    for drive, side, other in (("inp", "p", "n"), ("inn", "n", "p")):
        own = branch(first[f"r{side}"], first[f"ls{side}"])
        alpha = {key: pole(first[f"alpha{key}"], first[f"tau{key}"]) for key in ("p", "n")}
        coupled = cross * branch(first[f"r{other}"], first[f"ls{other}"]) * first[f"r{other}"]
        responses[drive]["s" + ("ip" if side == "p" else "in")] = own + 1j * OMEGA * first[f"c{side}"]
        responses[drive]["s" + ("ip" if other == "p" else "in")] = coupled
        currents = {side: own, other: coupled}
        responses[drive]["z1"] = alpha["p"] * currents["p"] - alpha["n"] * currents["n"]

    # OTA1 outputs and the z1 node
    responses["z1"]["isp"], responses["z1"]["isn"], responses["z1"]["iout"] = g[2], g[3], g[4]
    responses["z1"]["z1"] = g[1] - (first["gz"] + 1j * OMEGA * (first["cz"] + C1))
    responses["vref"]["z1"] = -g[1] - loop
    responses["vref"]["isp"], responses["vref"]["isn"] = -g[2], -g[3]

    # OTA2 and the z2 node
    responses["z2"]["z1"] = loop
    responses["z2"]["z2"] = -(second["gz"] + 1j * OMEGA * (second["cz"] + C2))

    # cccdta2 ports, currents into the held nodes
    for drive, side, other in (("isp", "p", "n"), ("isn", "n", "p")):
        own = branch(second[f"r{side}"], second[f"ls{side}"])
        alpha = {key: pole(second[f"alpha{key}"], second[f"tau{key}"]) for key in ("p", "n")}
        coupled = cross * branch(second[f"r{other}"], second[f"ls{other}"]) * second[f"r{other}"]
        responses[drive][drive] = -(own + 1j * OMEGA * second[f"c{side}"])
        responses[drive]["isn" if side == "p" else "isp"] = -coupled
        currents = {side: own, other: coupled}
        responses[drive]["z2"] = alpha["p"] * currents["p"] - alpha["n"] * currents["n"]
    return responses


def fit(responses, ib13=MODEL1["ib"], ib23=MODEL2["ib"]):
    return model.fit(responses, F0_HZ, ib13, ib23, C1, C2, TEMP_C)


def assert_close(found, expected, keys=None):
    for key in keys or expected:
        assert found[key] == pytest.approx(expected[key], rel=1e-9, abs=1e-21), key


def test_fit_returns_known_parameters():
    print("fitting block runs of two known CCCDTAs")
    models = fit(block_runs(MODEL1, MODEL2))
    assert_close(models["cccdta1"], MODEL1)
    assert_close(models["cccdta2"], MODEL2)


def test_fit_keeps_unequal_ports_apart_in_both_orders():
    print("fitting with the p and n ports swapped")
    swapped = dict(MODEL1)
    for first, second in (("rp", "rn"), ("lsp", "lsn"), ("cp", "cn"),
                          ("alphap", "alphan"), ("taup", "taun")):
        swapped[first], swapped[second] = MODEL1[second], MODEL1[first]
    for parameters in (MODEL1, swapped):
        assert_close(fit(block_runs(parameters, MODEL2))["cccdta1"], parameters)


def test_port_picks_capacitor_or_inductor_by_sign():
    print("fitting a capacitive and an inductive port")
    resistance, capacitance, inductance = 3200.0, 2e-13, 9e-7
    assert model.port(1 / resistance + 1j * OMEGA * capacitance, OMEGA) == pytest.approx(
        (resistance, 0.0, capacitance))
    assert model.port(branch(resistance, inductance), OMEGA) == pytest.approx(
        (resistance, inductance, 0.0))


def test_one_pole_keeps_the_sign_of_the_gain():
    print("fitting a sourcing and a sinking output")
    for gain in (2.3e-4, -1.4e-4):
        assert model.one_pole(pole(gain, 3e-9), OMEGA) == pytest.approx((gain, 3e-9))


def test_fit_follows_tail_current_and_catches_a_factor_of_two():
    print("fitting with IB13 doubled")
    models = fit(block_runs(MODEL1, MODEL2), ib13=2 * MODEL1["ib"])
    assert models["cccdta1"]["beta4"] == pytest.approx(MODEL1["beta4"] / 2, rel=1e-9)
    assert models["cccdta1"]["ib"] == 2 * MODEL1["ib"]


def test_fit_catches_a_swapped_sign():
    print("fitting a loop copy of the wrong sign")
    responses = block_runs(MODEL1, MODEL2)
    responses["z2"]["z1"] = -responses["z2"]["z1"]
    models = fit(responses)
    assert models["cccdta2"]["beta1"] == pytest.approx(-MODEL2["beta1"], rel=1e-9)


def test_differential_drive_is_reproduced_with_coupled_ports():
    print("fitting ports that couple through their base line")
    cross = -0.045 + 0.01j
    responses = block_runs(MODEL1, MODEL2, cross=cross)
    fitted = fit(responses)["cccdta1"]

    # drive p with +0.5 V and n with -0.5 V in the circuit and in the fitted model
    circuit_p = 0.5 * (responses["inp"]["sip"] - responses["inn"]["sip"])
    circuit_z = 0.5 * (responses["inp"]["z1"] - responses["inn"]["z1"])
    own_p = branch(fitted["rp"], fitted["lsp"]) * 0.5
    own_n = branch(fitted["rn"], fitted["lsn"]) * -0.5
    model_p = own_p + 1j * OMEGA * fitted["cp"] * 0.5
    model_z = (pole(fitted["alphap"], fitted["taup"]) * own_p
               - pole(fitted["alphan"], fitted["taun"]) * own_n)
    assert model_p == pytest.approx(circuit_p, rel=1e-9)
    assert model_z == pytest.approx(circuit_z, rel=1e-9)


@pytest.mark.parametrize("damage", ["missing drive", "missing sense", "nan"])
def test_fit_refuses_incomplete_runs(damage):
    print(f"fitting runs with a {damage}")
    responses = block_runs(MODEL1, MODEL2)
    if damage == "missing drive":
        del responses["vref"]
    elif damage == "missing sense":
        del responses["isp"]["z2"]
    else:
        responses["z1"]["iout"] = complex(math.nan, 0)
    with pytest.raises(ModelError):
        fit(responses)


def test_fit_refuses_a_port_without_conductance():
    responses = block_runs(MODEL1, MODEL2)
    responses["inp"]["sip"] = -responses["inp"]["sip"]
    with pytest.raises(ModelError):
        fit(responses)


def test_check_models_refuses_a_lead():
    models = fit(block_runs(MODEL1, {**MODEL2, "tau1": -1e-9}))
    with pytest.raises(ModelError, match="tau1"):
        model.check_models(models)


def test_thermal_voltage():
    assert model.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    with pytest.raises(ModelError):
        model.thermal_voltage(-300.0)


# Reading the runs

LOG = """Circuit: * block runs
ac_inp_sip_re = 2.96450000000e-04
ac_inp_sip_im = -2.92865000000e-06
dc_ib13 = 2.40197000000e-05
fr_f0_hz = 9.55075000000e+05
"""


def test_parse_log_reads_values():
    dc, ac, figures = model.parse_log(LOG)
    assert ac["inp"]["sip"] == complex(2.9645e-4, -2.92865e-6)
    assert dc == {"ib13": 2.40197e-5}
    assert figures == {"f0_hz": 9.55075e5}


@pytest.mark.parametrize("line", [
    "ac_inp_sip_re = 2.9e-04,0.0",
    "dc_ib13 = ",
    "ac_inp_re = 1e-3",
    "fr_f0_hz = 9.55e5\nfr_f0_hz = 9.56e5",
])
def test_parse_log_refuses_garbled_lines(line):
    with pytest.raises(ModelError):
        model.parse_log(f"{line}\n")


def test_parse_log_refuses_half_a_complex_value():
    with pytest.raises(ModelError, match="ac_inp_sip_im"):
        model.parse_log("ac_inp_sip_re = 1e-4\n")


NETLIST = """* cells
.subckt core vdd vss inp inn z1 iout
X1 z1 vss cap_cmim l=28u w=28u
X2 z2 vss cap_cmim l=28u w=28u
X3 z1 vss cap_cmim l=28u w=28u
X4 z2 vcp x2_szp vdd sg13_hv_pmos w=6u l=2u
.ends
.subckt dac vdd vss
X1 z1 vss cap_cmim l=9u w=9u
.ends
"""


def test_capacitors_of_the_core_only():
    found = model.capacitors(NETLIST)
    assert found == {"z1": ["cap_cmim l=28u w=28u"] * 2, "z2": ["cap_cmim l=28u w=28u"]}


def test_capacitors_refuse_a_missing_c2():
    with pytest.raises(ModelError, match="z2"):
        model.capacitors(NETLIST.replace("X2 z2 vss", "X2 z1 vss"))


def test_expose_adds_the_inner_net():
    text = model.expose(NETLIST)
    assert ".subckt core vdd vss inp inn z1 iout z2\n" in text
    with pytest.raises(ModelError):
        model.expose(NETLIST.replace("z2", "zz"))
    with pytest.raises(ModelError):
        model.expose(NETLIST, subckt="nokit")


# The compiled model against the fit

def test_compiled_model_gives_back_its_parameters(tmp_path):
    """Simulate the block runs on the Verilog-A model itself and fit them."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} not built, run make osdi")
    print("simulating block runs of the compiled model")

    cards = [model.model_card("first", MODEL1), model.model_card("second", MODEL2)]
    nodes = ("inp", "inn", "z1", "z2", "vref", "isp", "isn", "iout")
    lines = ["* block runs of the model", *cards,
             "N1 inpc innc z1 vref z1 isp isn iout first",
             "N2 isp isn z2 vref z1 0 0 0 second",
             "Vsip inp inpc 0", "Vsin inn innc 0",
             f"C1 z1 0 {C1}", f"C2 z2 0 {C2}", f".temp {TEMP_C}"]
    lines += [f"Vh{node} {node} 0 0 ac 0" for node in nodes]
    senses = {"sip": "i(vsip)", "sin": "i(vsin)", "z1": "i(vhz1)", "z2": "i(vhz2)",
              "isp": "i(vhisp)", "isn": "i(vhisn)", "iout": "i(vhiout)"}
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "set numdgt=12", "op"]
    lines += model.block_runs(senses, F0_HZ)
    lines += [".endc", ".end"]
    deck = tmp_path / "blocks.sp"
    deck.write_text("\n".join(lines) + "\n")

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, check=False, env={**os.environ, "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    _, responses, _ = model.parse_log(result.stdout)
    models = fit(responses)
    for name, parameters in (("cccdta1", MODEL1), ("cccdta2", MODEL2)):
        for key, value in parameters.items():
            assert models[name][key] == pytest.approx(value, rel=1e-6, abs=1e-20), key
