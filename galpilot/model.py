"""Model bench"""

import argparse
import cmath
import json
import math
import os
import re
import subprocess
import sys

from galpilot.records import reporter

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

CODE = 4
DRIVES = ("inp", "inn", "z1", "z2", "vref", "isp", "isn")
SENSES = ("sip", "sin", "z1", "z2", "isp", "isn", "iout")
# internal net of the core that the block runs hold, brought out as a port
INNER_PORT = "z2"

progress = reporter("model")


class ModelError(Exception):
    pass


# Fitting

def thermal_voltage(temp_c):
    """Return kT/q in volts at a temperature in Celsius."""
    if not math.isfinite(temp_c) or temp_c < -273.15:
        raise ModelError(f"temperature {temp_c} C is not physical")
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def one_pole(value, omega):
    """Return the gain and time constant of g / (1 + j omega tau) = value."""
    if value == 0 or not cmath.isfinite(value):
        raise ModelError(f"no gain to fit: {value}")
    inverse = 1 / value
    gain = 1 / inverse.real
    tau = inverse.imag * gain / omega
    return gain, tau


def port(admittance, omega):
    """Return rp, lsp and cp of a port: a series R-L branch with C across.

    One complex admittance fixes two elements, so a capacitive port gets
    rp and cp, and an inductive one (a common-base emitter) rp and lsp.
    """
    if not cmath.isfinite(admittance) or admittance.real <= 0:
        raise ModelError(f"port admittance {admittance} has no positive conductance")
    if admittance.imag >= 0:
        return 1 / admittance.real, 0.0, admittance.imag / omega
    impedance = 1 / admittance
    return impedance.real, impedance.imag / omega, 0.0


def differencer(into_port, into_z, drives, omega):
    """Return the port elements and the two differencer gains and poles.

    into_port[drive][side] is the current into each port, into_z[drive] the
    current into z, for 1 V on each port in turn. Ports are fitted to their
    differential admittance, which is what the filter drives, and the gains
    to both runs, so that the coupling through the shared base line counts.
    """
    plus, minus = drives
    admittance_p = into_port[plus]["p"] - into_port[minus]["p"]
    admittance_n = into_port[minus]["n"] - into_port[plus]["n"]
    rp, lsp, cp = port(admittance_p, omega)
    rn, lsn, cn = port(admittance_n, omega)

    # branch currents, without the port capacitance
    branch = {}
    for drive in drives:
        branch[drive] = (
            into_port[drive]["p"] - (1j * omega * cp if drive == plus else 0),
            into_port[drive]["n"] - (1j * omega * cn if drive == minus else 0))

    # into_z = alphap bp - alphan bn, for both runs
    (a, b), (c, d) = branch[plus], branch[minus]
    determinant = -a * d + b * c
    if abs(determinant) == 0 or not cmath.isfinite(determinant):
        raise ModelError("port runs give no independent currents")
    alpha_p = (-into_z[plus] * d + b * into_z[minus]) / determinant
    alpha_n = (a * into_z[minus] - c * into_z[plus]) / determinant
    alphap, taup = one_pole(alpha_p, omega)
    alphan, taun = one_pole(alpha_n, omega)
    return {"rp": rp, "rn": rn, "lsp": lsp, "lsn": lsn, "cp": cp, "cn": cn,
            "alphap": alphap, "alphan": alphan, "taup": taup, "taun": taun}


def fit(responses, f0_hz, ib13, ib23, c1, c2, temp_c):
    """Return the parameters of both CCCDTA models from the block runs.

    responses[drive][sense] is the complex current at f0 for 1 V on the drive:
    into the core at the port senses sip and sin, and into the node from the
    rest of the circuit at every held node.
    """
    for name, value in (("f0", f0_hz), ("ib13", ib13), ("ib23", ib23),
                        ("C1", c1), ("C2", c2)):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} must be positive, got {value}")
    for drive in DRIVES:
        if drive not in responses:
            raise ModelError(f"block run {drive} missing")
        for sense in SENSES:
            if sense not in responses[drive]:
                raise ModelError(f"block run {drive}: current {sense} missing")
            if not cmath.isfinite(responses[drive][sense]):
                raise ModelError(f"block run {drive}: current {sense} is not a number")

    omega = 2 * math.pi * f0_hz
    vt = thermal_voltage(temp_c)
    r = responses

    # cccdta1 ports into z1, cccdta2 ports (with all that loads isp and isn) into z2
    ports1 = differencer(
        {drive: {"p": r[drive]["sip"], "n": r[drive]["sin"]} for drive in ("inp", "inn")},
        {drive: r[drive]["z1"] for drive in ("inp", "inn")}, ("inp", "inn"), omega)
    ports2 = differencer(
        {drive: {"p": -r[drive]["isp"], "n": -r[drive]["isn"]} for drive in ("isp", "isn")},
        {drive: r[drive]["z2"] for drive in ("isp", "isn")}, ("isp", "isn"), omega)

    # OTA outputs: the loop copy from z2, the ref drive gives damping plus loop
    loop = r["z2"]["z1"]
    damping = -r["vref"]["z1"] - loop
    outputs1 = (damping, r["z1"]["isp"], r["z1"]["isn"], r["z1"]["iout"])

    # z nodes without the OTA's own return, and without C1 and C2
    node1 = damping - r["z1"]["z1"]
    node2 = -r["z2"]["z2"]

    def ota(transconductance, ib):
        gm, tau = one_pole(transconductance, omega)
        return 2 * vt * gm / ib, tau

    model1 = dict(ports1, cz=node1.imag / omega - c1, gz=node1.real, ib=ib13)
    for index, transconductance in enumerate(outputs1, start=1):
        model1[f"beta{index}"], model1[f"tau{index}"] = ota(transconductance, ib13)
    model2 = dict(ports2, cz=node2.imag / omega - c2, gz=node2.real, ib=ib23)
    model2["beta1"], model2["tau1"] = ota(loop, ib23)
    return {"cccdta1": model1, "cccdta2": model2}


def check_models(models):
    """Refuse parameters that the Verilog-A model can't take."""
    for name, model in models.items():
        for key, value in model.items():
            if not math.isfinite(value):
                raise ModelError(f"{name}.{key} is not a number")
        for key in ("rp", "rn", "ib"):
            if model[key] <= 0:
                raise ModelError(f"{name}.{key} = {model[key]:.4g} must be positive")
        for key in ("lsp", "lsn", "cp", "cn", "cz", "gz"):
            if model[key] < 0:
                raise ModelError(f"{name}.{key} = {model[key]:.4g} is negative")
        for key in (key for key in model if key.startswith("tau")):
            if model[key] < 0:
                raise ModelError(
                    f"{name}.{key} = {model[key]:.4g} is negative, a lead that one pole can't fit")


def model_card(name, model):
    """Return an ngspice .model card of the Verilog-A CCCDTA."""
    fields = " ".join(f"{key}={value:.10g}" for key, value in model.items())
    return f".model {name} cccdta {fields}"


# Reading the runs

LINE = re.compile(r"^(?P<name>(?:dc|ac|fr)_\w+) = (?P<value>\S+)$")
AC_NAME = re.compile(r"^ac_(?P<drive>[a-z0-9]+)_(?P<sense>[a-z0-9]+)_(?P<part>re|im)$")


def parse_log(text):
    """Return the dc values, ac responses and response figures that a run printed."""
    dc, parts, figures = {}, {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.match(line.strip())
        if not match:
            if re.match(r"^(dc|ac|fr)_", line.strip()):
                raise ModelError(f"line {number}: unread value line {line.strip()!r}")
            continue
        name = match["name"]
        try:
            value = float(match["value"])
        except ValueError:
            raise ModelError(f"line {number}: {name} is not a number: {match['value']!r}") from None
        if name.startswith("ac_"):
            fields = AC_NAME.match(name)
            if not fields:
                raise ModelError(f"line {number}: unread response name {name!r}")
            key = (fields["drive"], fields["sense"], fields["part"])
            store, key_name = parts, key
        else:
            store, key_name = (dc if name.startswith("dc_") else figures), name[3:]
        if key_name in store:
            raise ModelError(f"line {number}: {name} given twice")
        store[key_name] = value

    ac = {}
    for (drive, sense, part) in parts:
        other = "im" if part == "re" else "re"
        if (drive, sense, other) not in parts:
            raise ModelError(f"ac_{drive}_{sense}_{other} missing")
        ac.setdefault(drive, {})[sense] = complex(
            parts[(drive, sense, "re")], parts[(drive, sense, "im")])
    return dc, ac, figures


def require(values, keys, what):
    for key in keys:
        if key not in values:
            raise ModelError(f"{what}: {key} missing")
        if not math.isfinite(values[key]):
            raise ModelError(f"{what}: {key} is not a number")
    return [values[key] for key in keys]


def capacitors(netlist_text, subckt="core"):
    """Return the cap_cmim instance lines on z1 and on z2 inside a subcircuit."""
    found = {"z1": [], "z2": []}
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x") and "cap_cmim" in words:
            if len(words) < 4 or words[3] != "cap_cmim":
                raise ModelError(f"unread capacitor line {line.strip()!r}")
            top, bottom = words[1], words[2]
            if top in found:
                if bottom != "vss":
                    raise ModelError(f"{top} capacitor not to vss: {line.strip()!r}")
                found[top].append(" ".join(words[3:]))
    for node, lines in found.items():
        if not lines:
            raise ModelError(f"no cap_cmim on {node} in subcircuit {subckt}")
    return found


def expose(netlist_text, subckt="core", net=INNER_PORT):
    """Return the netlist with an inner net of a subcircuit added to its ports."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == subckt:
            if net in words[2:]:
                raise ModelError(f"{net} is already a port of {subckt}")
            body = []
            for other in lines[index + 1:]:
                if other.split()[:1] and other.split()[0].lower() == ".ends":
                    break
                body.append(other.split())
            if not any(net in words[1:] for words in body if words):
                raise ModelError(f"no net {net} inside {subckt}")
            lines[index] = line.rstrip() + f" {net}"
            return "\n".join(lines) + "\n"
    raise ModelError(f"no subcircuit {subckt}")


# Decks

# The trim rails at t = 0, each bit low and its complement at vdd
TRIM_ZERO = " ".join(["0 vdd"] * 8)


def code_bits():
    """Return the dac's bit and complement rails, set by the parameter code."""
    lines = [f".param code={CODE}"]
    for bit in range(4):
        level = f"(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))"
        lines += [f"Vb{bit} b{bit} 0 {{vdd*{level}}}",
                  f"Vb{bit}b b{bit}b 0 {{vdd*(1-{level})}}"]
    return lines


def core_circuit(netlist, holds):
    """Return the bias, dac and core with the input network, and holds when asked."""
    lines = [
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        *code_bits(),
        "xbias vdd 0 iu is1 is2 vbp vref vcc vcp vcn vcmi ir vdd bias",
        "xdac vdd 0 iu b0 b0b b1 b1b b2 b2b b3 b3b " + TRIM_ZERO + " 0 ib13d ib23d isp isn itr vgd vcp dac",
        # The calibration is off, as in every row: string copy and replica sink off, trim t = 0.
        "Vitr itr 0 1",
        "Vir ir 0 0",
        "Vib13 ib13 ib13d 0",
        "Vib23 ib23 ib23d 0",
        "xcore vdd 0 inpc innc z1 iout ib13 ib23 isp isn is1 is2 vbp vref vcc vcp vcn "
        f"{INNER_PORT} core",
        "Vsip inp inpc 0",
        "Vsin inn innc 0",
        "XCcm vcmi 0 cap_cmim w=81.6u l=81.6u",
        "Ecm cm 0 vcmi 0 1",
        "Ep sp cm vd 0 0.5",
        "En sn cm vd 0 -0.5",
        "XRsp sp inp 0 rppd w=2u l=7.47u b=0",
        "XRsn sn inn 0 rppd w=2u l=7.47u b=0",
        "Vmid mid 0 {vdd/2}",
        "Vout iout mid 0",
    ]
    if holds:
        lines.append("Vd vd 0 0")
        # Each hold is an AC source behind 1 F, which leaves the operating point alone.
        for node in DRIVES:
            lines.append(f"Vh{node} {node} h{node} 0 ac 0")
            lines.append(f"Ch{node} h{node} 0 1")
    else:
        lines.append("Vd vd 0 0 ac 1")
    return lines


RESPONSE = [
    "  let g = mag(i(vout))",
    "  meas ac gmax max g",
    "  let g3 = gmax/sqrt(2)",
    "  meas ac flo when g=g3 rise=1",
    "  meas ac fhi when g=g3 fall=1",
    "  let f0 = sqrt(flo*fhi)",
    "  let q = f0/(fhi-flo)",
    "  let fr_f0_hz = f0",
    "  let fr_q = q",
    "  let fr_gain_s = gmax",
    "  print fr_f0_hz fr_q fr_gain_s",
]


def core_deck(header, netlist):
    lines = ["* Extracted core at code 4, closed loop", f".include {header}"]
    lines += core_circuit(netlist, holds=False)
    lines += [".save i(vib13) i(vib23) i(vout)"]
    lines += [".control", "  set num_threads=1", "  set numdgt=12", "  op"]
    for name, vector in (("ib13", "i(vib13)"), ("ib23", "i(vib23)")):
        lines += [f"  let dc_{name} = {vector}", f"  print dc_{name}"]
    lines += ["  ac dec 200 1e4 1e8"] + RESPONSE + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def codes_deck(header, netlist):
    lines = ["* Tail currents of the extracted core at every code", f".include {header}"]
    lines += core_circuit(netlist, holds=False)
    lines += [".save i(vib13) i(vib23)"]
    lines += [".control", "  set num_threads=1", "  set numdgt=12"]
    for code in range(16):
        lines += [f"  alterparam code={code}", "  reset", "  op",
                  f"  let dc_ib13_c{code} = i(vib13)", f"  let dc_ib23_c{code} = i(vib23)",
                  f"  print dc_ib13_c{code} dc_ib23_c{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_runs(senses, f0_hz):
    """Return the control lines that drive each hold vh<drive> in turn and print every sense."""
    lines = []
    for drive in DRIVES:
        lines += [f"  alter vh{drive} acmag=1", f"  ac lin 1 {f0_hz:.10g} {f0_hz:.10g}"]
        for sense, vector in senses.items():
            lines += [f"  let ac_{drive}_{sense}_re = real({vector})",
                      f"  let ac_{drive}_{sense}_im = imag({vector})",
                      f"  print ac_{drive}_{sense}_re ac_{drive}_{sense}_im"]
        lines += [f"  alter vh{drive} acmag=0"]
    return lines


def blocks_deck(header, netlist, f0_hz, caps):
    lines = ["* Extracted core at code 4, block runs at f0", f".include {header}"]
    lines += core_circuit(netlist, holds=True)
    lines += [f"XC1{index} c1 0 {card}" for index, card in enumerate(caps["z1"])]
    lines += [f"XC2{index} c2 0 {card}" for index, card in enumerate(caps["z2"])]
    lines += ["Vc1 c1 0 0 ac 1", "Vc2 c2 0 0 ac 1"]
    senses = {"sip": "i(vsip)", "sin": "i(vsin)", "z1": "i(vhz1)", "z2": "i(vhz2)",
              "isp": "i(vhisp)", "isn": "i(vhisn)", "iout": "i(vout)"}
    lines += [".save " + " ".join([*senses.values(), "i(vc1)", "i(vc2)"])]
    lines += [".control", "  set num_threads=1", "  set numdgt=12", "  op"]
    lines += block_runs(senses, f0_hz)
    lines += ["  let dc_c1 = real(-imag(i(vc1))/(2*pi*frequency))",
              "  let dc_c2 = real(-imag(i(vc2))/(2*pi*frequency))",
              "  print dc_c1 dc_c2", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def biquad_subckt(caps):
    lines = [".subckt galpilot_model inp inn iout",
             "N1 inp inn z1 0 z1 isp isn iout galpilot_cccdta1",
             "N2 isp isn z2 0 z1 0 0 0 galpilot_cccdta2"]
    lines += [f"XC1u{index:02d} z1 0 {card}" for index, card in enumerate(caps["z1"])]
    lines += [f"XC2u{index:02d} z2 0 {card}" for index, card in enumerate(caps["z2"])]
    lines.append(".ends galpilot_model")
    return lines


def model_library(models, caps,
                  title="CCCDTA models fitted to block runs of the extracted core (written by galpilot.model)"):
    lines = [f"* {title}"]
    lines += [model_card(f"galpilot_{name}", model) for name, model in models.items()]
    lines += biquad_subckt(caps)
    return "\n".join(lines) + "\n"


def source_lines(sources):
    """Return the 1 kOhm differential drive of the model biquad and its output sense."""
    return [*sources,
            "Ep sp 0 vd 0 0.5",
            "En sn 0 vd 0 -0.5",
            "XRsp sp inp 0 rppd w=2u l=7.47u b=0",
            "XRsn sn inn 0 rppd w=2u l=7.47u b=0",
            "Vout iout 0 0",
            "Xmodel inp inn iout galpilot_model"]


def biquad_deck(header, library, title=f"Model biquad at code {CODE}"):
    lines = [f"* {title}", f".include {header}", f".include {library}"]
    lines += source_lines(["Vd vd 0 0 ac 1"])
    lines += [".save i(vout)", ".control", "  set num_threads=1", "  set numdgt=12", "  op",
              "  ac dec 200 1e4 1e8", *RESPONSE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def simulate(folder, name, deck, spiceinit=None):
    """Run one deck in the folder and return its log, failing on any error.

    spiceinit names the folder of a .spiceinit to load, as signoff's runs have.
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(deck)
    progress(f"ngspice {name}.sp")
    environment = dict(os.environ, SPICE_USERINIT_DIR=spiceinit) if spiceinit else None
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8") as stream:
        stream.write(log)
    if result.returncode != 0:
        raise ModelError(f"{name}.sp: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise ModelError(f"{name}.sp: {line.strip()}")
    return log


def run(folder, header, netlist_path, temp_c):
    with open(netlist_path, encoding="utf-8") as stream:
        netlist_text = stream.read()
    caps = capacitors(netlist_text)
    netlist = os.path.join(folder, "cells_z2.spice")
    with open(netlist, "w", encoding="utf-8") as stream:
        stream.write(expose(netlist_text))
    progress(f"C1 of {len(caps['z1'])} units, C2 of {len(caps['z2'])} units")

    # closed loop
    dc, _, figures = parse_log(simulate(folder, "core", core_deck(header, netlist)))
    ib13, ib23 = require(dc, ("ib13", "ib23"), "core.sp")
    f0_core, q_core, gain_core = require(figures, ("f0_hz", "q", "gain_s"), "core.sp")
    progress(f"core f0 {f0_core / 1e6:.4f} MHz, Q {q_core:.4f}, "
             f"IB13 {ib13 * 1e6:.3f} uA, IB23 {ib23 * 1e6:.3f} uA")

    # block runs at f0
    dc, responses, _ = parse_log(simulate(folder, "blocks", blocks_deck(header, netlist, f0_core, caps)))
    c1, c2 = require(dc, ("c1", "c2"), "blocks.sp")
    models = fit(responses, f0_core, ib13, ib23, c1, c2, temp_c)
    check_models(models)
    # tail currents at every code, for records at other codes
    dc, _, _ = parse_log(simulate(folder, "codes", codes_deck(header, netlist)))
    tails = {}
    for code in range(16):
        tails[code] = require(dc, (f"ib13_c{code}", f"ib23_c{code}"), "codes.sp")
    progress(f"IB13 {tails[0][0] * 1e6:.3f} uA at code 0 to {tails[15][0] * 1e6:.3f} uA at code 15")

    library = os.path.join(folder, "model.lib")
    with open(library, "w", encoding="utf-8") as stream:
        stream.write(model_library(models, caps))
    record = {"code": CODE, "temp_c": temp_c, "f0_fit_hz": f0_core, "q_core": q_core,
              "c1": c1, "c2": c2, "capacitors": caps, "models": models,
              "ib13_by_code": [tails[code][0] for code in range(16)],
              "ib23_by_code": [tails[code][1] for code in range(16)]}
    with open(os.path.join(folder, "model.json"), "w", encoding="utf-8") as stream:
        json.dump(record, stream, indent=2)
    progress("parameters written to model.lib and model.json")

    # model biquad
    _, _, figures = parse_log(simulate(folder, "biquad", biquad_deck(header, library)))
    f0_model, q_model, gain_model = require(figures, ("f0_hz", "q", "gain_s"), "biquad.sp")

    error = 100 * abs(f0_model - f0_core) / f0_core
    return [f"f0_err_pct = {error:.6g}",
            f"f0_model_mhz = {f0_model / 1e6:.6g}",
            f"f0_core_mhz = {f0_core / 1e6:.6g}",
            f"q_model = {q_model:.6g}",
            f"q_core = {q_core:.6g}",
            f"gain_model_us = {gain_model * 1e6:.6g}",
            f"gain_core_us = {gain_core * 1e6:.6g}"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m galpilot.model",
        description="Fit the CCCDTA model to block runs of the extracted core and compare f0.")
    parser.parse_args(arguments)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        temp_c = float(environment("SIGNOFF_TEMP"))
        progress(f"run folder {folder}")
        lines = run(folder, header, netlist, temp_c)
    except (OSError, ValueError, ModelError) as error:
        progress(f"error: {error}")
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
