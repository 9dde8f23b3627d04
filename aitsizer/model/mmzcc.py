"""Small-signal model of ota_mmzcc"""

import math

import sympy
from scipy.optimize import brentq

from aitsizer.model.circuit import Circuit, ModelError, Response

# Per-device small-signal values, in S and F. Each gate-to-drain capacitance is an
# element of its own, and cgg - cgd and cdd - cgd go to ground, so every
# capacitance that the tables give is kept once.
PARAMETERS = {
    # bulk-driven pfet pair, each side: drain on X or Y, gate on G, source on S and its
    # own n-well (the input) as bulk
    "gm1": "pair transconductance from the gate", "gmb1": "pair transconductance from the bulk",
    "gds1": "pair output conductance", "cgs1": "pair gate-source capacitance",
    "cgd1": "pair gate-drain capacitance", "cgb1": "pair gate to its own well",
    "cbs1": "pair source to its own well", "cbd1": "pair drain to its own well",
    "cwell": "n-well of each input device to the substrate",
    "cduma": "dummies of the pair, on S, in the INP well",
    "cdumb": "dummies of the pair, on S, in the INN well",
    # tail pfet on S, and the servo that holds S: the nfet MG senses S and drives G
    # against the pfet source MPG
    "gdst": "tail output conductance", "cddt": "tail drain capacitance",
    "gmg": "servo nfet transconductance", "gdsg": "servo nfet conductance",
    "cggg": "servo nfet gate capacitance", "cgdg": "servo nfet gate-drain capacitance",
    "cddg": "servo nfet drain capacitance", "gdspg": "servo pfet source conductance",
    "cddpg": "servo pfet source drain capacitance",
    # nfet mirror load: diode on Y, output on X
    "gmm": "mirror transconductance", "gdsm": "mirror output conductance",
    "cggm": "mirror gate capacitance", "cgdm": "mirror gate-drain capacitance",
    "cddm": "mirror drain capacitance",
    # cross-coupled nfet, gate on X and drain on Y: partial positive feedback on X
    "gmc": "cross-coupled transconductance", "gdsc": "cross-coupled output conductance",
    "cggc": "cross-coupled gate capacitance", "cgdc": "cross-coupled gate-drain capacitance",
    "cddc": "cross-coupled drain capacitance",
    # output stage: nfet common source, gate on X, with a pfet current-source load
    "gm2": "output transconductance", "gds2": "output nfet conductance",
    "cgg2": "output gate capacitance", "cgd2": "output gate-drain capacitance",
    "cdd2": "output drain capacitance", "gdsl": "output load conductance",
    "cddl": "output load drain capacitance",
    # current-reuse auxiliary branch: nfet gate on Y into a pfet diode Z, mirrored to OUT
    "gmf": "auxiliary nfet transconductance", "gdsf": "auxiliary nfet conductance",
    "cggf": "auxiliary gate capacitance", "cgdf": "auxiliary gate-drain capacitance",
    "cddf": "auxiliary drain capacitance",
    "gmz": "pfet diode transconductance", "gdsz": "pfet diode conductance",
    "cggz": "pfet diode gate capacitance", "cgdz": "pfet diode gate-drain capacitance",
    "cddz": "pfet diode drain capacitance",
    "gmo": "pfet mirror output transconductance", "gdso": "pfet mirror output conductance",
    "cggo": "pfet mirror output gate capacitance", "cgdo": "pfet mirror output gate-drain capacitance",
    "cddo": "pfet mirror output drain capacitance",
    # compensation, load and wiring
    "cc": "Miller capacitor from OUT to X", "cbot": "Cc's plate on X to the substrate",
    "cl": "load capacitance", "cwx": "wiring at X", "cwy": "wiring at Y", "cwo": "wiring at OUT",
    "cws": "wiring at S", "cwg": "wiring at G", "cwz": "wiring at Z",
    "cwxy": "wiring from X to Y", "cwxo": "wiring from X to OUT", "cwxs": "wiring from X to S",
    "cwys": "wiring from Y to S",
}

SYMBOLS = {name: sympy.Symbol(name, positive=True) for name in PARAMETERS}

FEEDFORWARD = ("gmf", "gdsf", "cggf", "cgdf", "cddf", "gmz", "gdsz", "cggz", "cgdz", "cddz",
               "gmo", "gdso", "cggo", "cgdo", "cddo", "cwz")


def build(feedforward=True, follower=False, name="ota_mmzcc"):
    """The circuit's elements; follower breaks the unity-gain loop at the
    transconductance that INN controls, with INN's passive loads on OUT"""
    p = SYMBOLS
    circuit = Circuit(name)
    inn = "OUT" if follower else "INN"
    control_inn = "T" if follower else "INN"
    if follower:
        circuit.inputs = {"T": 1, "INP": 0}
        circuit.scale = -1

    # input pair: each pfet draws gm1 v(S, G) + gmb1 v(S, well) + gds1 v(S, drain) out
    # of S into its drain; INP's well into X, INN's into the diode side Y
    for side, drain, well, control, dummies in (("a", "X", "INP", "INP", "cduma"),
                                                ("b", "Y", inn, control_inn, "cdumb")):
        circuit.vccs(f"pg{side}", "S", drain, "S", "G", p["gm1"])
        circuit.vccs(f"p{side}", "S", drain, "S", control, p["gmb1"])
        circuit.g(f"ds{side}", "S", drain, p["gds1"])
        circuit.c(f"gs{side}", "G", "S", p["cgs1"])
        circuit.c(f"gd{side}", "G", drain, p["cgd1"])
        circuit.c(f"gb{side}", "G", well, p["cgb1"])
        circuit.c(f"bs{side}", well, "S", p["cbs1"])
        circuit.c(f"bd{side}", well, drain, p["cbd1"])
        circuit.c(f"well{side}", well, "0", p["cwell"])
        circuit.c(f"dum{side}", well, "S", p[dummies])

    # tail and servo: MT's output at S, MG from S into G, MPG's output at G
    circuit.g("dst", "S", "0", p["gdst"])
    circuit.c("dt", "S", "0", p["cddt"])
    circuit.vccs("sg", "G", "0", "S", "0", p["gmg"])
    circuit.g("dssg", "G", "0", p["gdsg"])
    circuit.c("sgg", "S", "0", p["cggg"] - p["cgdg"])
    circuit.c("sggd", "S", "G", p["cgdg"])
    circuit.c("sgd", "G", "0", p["cddg"] - p["cgdg"])
    circuit.g("dspg", "G", "0", p["gdspg"])
    circuit.c("pgd", "G", "0", p["cddpg"])

    # nfet mirror: diode on Y, output on X
    circuit.vccs("md", "Y", "0", "Y", "0", p["gmm"])
    circuit.g("dsmd", "Y", "0", p["gdsm"])
    circuit.c("mdy", "Y", "0", p["cggm"] - p["cgdm"] + p["cddm"] - p["cgdm"])
    circuit.vccs("mo", "X", "0", "Y", "0", p["gmm"])
    circuit.g("dsmo", "X", "0", p["gdsm"])
    circuit.c("mgo", "Y", "0", p["cggm"] - p["cgdm"])
    circuit.c("mgdo", "Y", "X", p["cgdm"])
    circuit.c("mdo", "X", "0", p["cddm"] - p["cgdm"])

    # cross-coupled nfet: X pulls Y down, which turns the mirror output off X
    circuit.vccs("pf", "Y", "0", "X", "0", p["gmc"])
    circuit.g("dspf", "Y", "0", p["gdsc"])
    circuit.c("pfg", "X", "0", p["cggc"] - p["cgdc"])
    circuit.c("pfgd", "X", "Y", p["cgdc"])
    circuit.c("pfd", "Y", "0", p["cddc"] - p["cgdc"])

    # output stage and its load
    circuit.vccs("o", "OUT", "0", "X", "0", p["gm2"])
    circuit.g("dso", "OUT", "0", p["gds2"])
    circuit.c("og", "X", "0", p["cgg2"] - p["cgd2"])
    circuit.c("ogd", "X", "OUT", p["cgd2"])
    circuit.c("od", "OUT", "0", p["cdd2"] - p["cgd2"])
    circuit.g("dsl", "OUT", "0", p["gdsl"])
    circuit.c("ld", "OUT", "0", p["cddl"])

    # auxiliary branch: Y drives Z, whose pfet mirror drives OUT in phase with X's path
    if feedforward:
        circuit.vccs("f", "Z", "0", "Y", "0", p["gmf"])
        circuit.g("dsf", "Z", "0", p["gdsf"])
        circuit.c("fg", "Y", "0", p["cggf"] - p["cgdf"])
        circuit.c("fgd", "Y", "Z", p["cgdf"])
        circuit.c("fd", "Z", "0", p["cddf"] - p["cgdf"])
        circuit.vccs("z", "Z", "0", "Z", "0", p["gmz"])
        circuit.g("dsz", "Z", "0", p["gdsz"])
        circuit.c("zd", "Z", "0", p["cggz"] - p["cgdz"] + p["cddz"] - p["cgdz"])
        circuit.vccs("m", "OUT", "0", "Z", "0", p["gmo"])
        circuit.g("dsm", "OUT", "0", p["gdso"])
        circuit.c("mg", "Z", "0", p["cggo"] - p["cgdo"])
        circuit.c("mgd", "Z", "OUT", p["cgdo"])
        circuit.c("md", "OUT", "0", p["cddo"] - p["cgdo"])
        circuit.c("wz", "Z", "0", p["cwz"])

    # compensation and load
    circuit.c("c", "OUT", "X", p["cc"])
    circuit.c("bot", "X", "0", p["cbot"])
    circuit.c("l", "OUT", "0", p["cl"])

    # Wiring to ground. PB's is left out because the diode MPB holds PB, which the
    # model takes as AC ground.
    circuit.c("wx", "X", "0", p["cwx"])
    circuit.c("wy", "Y", "0", p["cwy"])
    circuit.c("wo", "OUT", "0", p["cwo"])
    circuit.c("ws", "S", "0", p["cws"])
    circuit.c("wg", "G", "0", p["cwg"])

    # wiring couplings
    circuit.c("wxy", "X", "Y", p["cwxy"])
    circuit.c("wxo", "X", "OUT", p["cwxo"])
    circuit.c("wxs", "X", "S", p["cwxs"])
    circuit.c("wys", "Y", "S", p["cwys"])
    return circuit


def check_values(values, feedforward=True):
    needed = [name for name in PARAMETERS if feedforward or name not in FEEDFORWARD]
    missing = [name for name in needed if name not in values]
    unknown = [name for name in values if name not in PARAMETERS]
    if missing or unknown:
        raise ModelError(f"missing values: {', '.join(missing) or 'none'}; "
                         f"unknown names: {', '.join(unknown) or 'none'}")
    for name in needed:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} = {value!r} is not a finite value of 0 or more")
    return {SYMBOLS[name]: float(values[name]) for name in needed}


def exact(values, feedforward=True):
    """Gain, poles and zeros from the exact roots of the transfer function"""
    return build(feedforward).numeric(check_values(values, feedforward))


def loop(values, feedforward=True):
    """Loop gain of the unity-gain follower, OUT fed back to INN"""
    return build(feedforward, follower=True).numeric(check_values(values, feedforward))


def node_capacitances(v, feedforward=True):
    """Total capacitance to ground of each node, the couplings counted whole except
    those from X to OUT, which join Cc"""
    x = (v["cgd1"] + v["cbd1"] + v["cddm"] + v["cgg2"] + v["cggc"] + v["cbot"] + v["cwx"]
         + v["cwxy"] + v["cwxs"])
    y = (v["cgd1"] + v["cbd1"] + 2 * v["cggm"] + v["cddm"] - v["cgdm"] + v["cddc"] + v["cwy"]
         + v["cwxy"] + v["cwys"] + (v["cggf"] if feedforward else 0))
    out = v["cdd2"] + v["cddl"] + v["cl"] + v["cwo"] + (v["cddo"] if feedforward else 0)
    z = v["cddf"] + v["cggz"] + v["cddz"] - v["cgdz"] + v["cggo"] + v["cwz"] if feedforward else 0.0
    return {"X": x, "Y": y, "OUT": out, "Z": z}


def feedforward_gm(v):
    """The auxiliary path's transconductance from the differential input to OUT"""
    return v["gmo"] / v["gmz"] * v["gmf"] * v["gmb1"] / (2 * v["gmm"])


def x_conductance(v):
    """Conductance at X, less the negative conductance that the cross-coupled nfet
    returns through the mirror"""
    mirror = v["gmm"] / (v["gmm"] + v["gds1"] + v["gdsm"] + v["gdsc"])
    return v["gds1"] + v["gdsm"] - v["gmc"] * mirror


def feedback_factor(v):
    """Loop factor of the positive feedback on X; the stage latches at 1"""
    return 1 - x_conductance(v) / (v["gds1"] + v["gdsm"])


def closed_form(values, feedforward=True):
    """Widely spaced poles: the Miller pole, the output pole, the mirror and
    auxiliary poles, the compensation zero and the mirror's doublet zero"""
    v = {name: float(values[name]) for name in values}
    caps = node_capacitances(v, feedforward)
    gm1 = v["gmb1"]
    gx = x_conductance(v)
    gout = v["gds2"] + v["gdsl"] + (v["gdso"] if feedforward else 0)
    gff = feedforward_gm(v) if feedforward else 0.0
    cc = v["cc"] + v["cgd2"] + v["cwxo"]

    gain = (gm1 * v["gm2"] + gff * gx) / (gx * gout)
    dominant = gx * gout / (v["gm2"] * cc)
    output = v["gm2"] * cc / (cc * (caps["X"] + caps["OUT"]) + caps["X"] * caps["OUT"])
    mirror = (v["gmm"] + v["gds1"] + v["gdsm"]) / caps["Y"]
    poles = [-dominant, -output, -mirror]
    zeros = [-2 * mirror]

    if feedforward:
        auxiliary = (v["gmz"] + v["gdsz"] + v["gdsf"]) / caps["Z"]
        poles.append(-auxiliary)
    else:
        auxiliary = math.inf

    # N(s) = (gm1 gm2 - s gm1 cc)(1 + s / pz) + gff (gx + s cc), to first order in s,
    # with the mirror taken as ideal
    slope = cc * (gff - gm1) + gm1 * v["gm2"] / auxiliary
    if slope == 0:
        raise ModelError("the compensation zero is at infinity at these values")
    zeros.append(-(gm1 * v["gm2"] + gff * gx) / slope)
    return Response(gain, poles, zeros)


def compensation_zero(response, values, feedforward=True):
    """The zero of the response that the compensation places, nearest its closed form"""
    estimate = closed_form(values, feedforward).zeros[-1]
    return min(response.zeros, key=lambda zero: abs(zero - estimate) / abs(estimate))


def textbook(values):
    """The hand figures: GBW near gm1 / (2 pi Cc), the output pole near gm2 / (2 pi CL)
    and, without the feed-forward path, the Miller zero at gm2 / (2 pi Cc), in Hz"""
    return {"gbw_hz": values["gmb1"] / (2 * math.pi * values["cc"]),
            "output_pole_hz": values["gm2"] / (2 * math.pi * values["cl"]),
            "miller_zero_hz": values["gm2"] / (2 * math.pi * values["cc"])}


# Nominal values near the operating points of the schematic trial: 20 nA in each
# pair device, 450 nA in the output stage, Cc 0.9 pF and CL 15 pF
NOMINAL = {
    "gm1": 250e-9, "gmb1": 80e-9, "gds1": 2e-9, "cgs1": 3e-15, "cgd1": 4e-15, "cgb1": 70e-15,
    "cbs1": 5e-15, "cbd1": 6e-15, "cwell": 12.4e-15, "cduma": 72e-15, "cdumb": 36e-15,
    "gdst": 1e-9, "cddt": 10e-15, "gmg": 0.2e-6, "gdsg": 2e-9, "cggg": 20e-15, "cgdg": 1e-15,
    "cddg": 3e-15, "gdspg": 0.5e-9, "cddpg": 5e-15,
    "gmm": 0.5e-6, "gdsm": 1e-9, "cggm": 40e-15, "cgdm": 2e-15, "cddm": 6e-15,
    "gmc": 1.2e-9, "gdsc": 0.05e-9, "cggc": 1.5e-15, "cgdc": 0.1e-15, "cddc": 0.6e-15,
    "gm2": 11e-6, "gds2": 30e-9, "cgg2": 120e-15, "cgd2": 6e-15, "cdd2": 20e-15,
    "gdsl": 20e-9, "cddl": 25e-15,
    "gmf": 0.6e-6, "gdsf": 1.5e-9, "cggf": 30e-15, "cgdf": 1.5e-15, "cddf": 5e-15,
    "gmz": 0.6e-6, "gdsz": 1.5e-9, "cggz": 40e-15, "cgdz": 2e-15, "cddz": 5e-15,
    "gmo": 4.8e-6, "gdso": 12e-9, "cggo": 320e-15, "cgdo": 8e-15, "cddo": 30e-15,
    "cc": 0.9e-12, "cbot": 0.039e-12, "cl": 15e-12, "cwx": 5e-15, "cwy": 5e-15, "cwo": 10e-15,
    "cws": 5e-15, "cwg": 5e-15, "cwz": 5e-15, "cwxy": 0.5e-15, "cwxo": 1e-15, "cwxs": 1e-15,
    "cwys": 1e-15,
}


def zero_on_second_pole(values):
    """Values with the pfet mirror's gain scaled so that the compensation zero sits
    on the second pole, both from the exact roots"""
    def apart(log_scale):
        v = scaled(values, 10 ** log_scale)
        response = exact(v)
        second = sorted(response.poles, key=abs)[1]
        return math.log(abs(compensation_zero(response, v)) / abs(second))

    return scaled(values, 10 ** brentq(apart, -0.5, 1.0, xtol=1e-6))


def scaled(values, scale):
    v = dict(values)
    for name in ("gmo", "gdso", "cggo", "cgdo", "cddo"):
        v[name] = values[name] * scale
    return v


# the pfet mirror 1.6445 times wider than nominal, from zero_on_second_pole(NOMINAL)
ZERO_ON_SECOND_POLE_SCALE = 1.6445


def cases():
    return {
        "nominal": (NOMINAL, True),
        "zero_on_second_pole": (scaled(NOMINAL, ZERO_ON_SECOND_POLE_SCALE), True),
        "no_feedforward": (NOMINAL, False),
        # a small Cc and a slow mirror crowd the poles, where the closed forms fail
        "crowded": ({**NOMINAL, "cc": 0.15e-12, "gmm": 0.08e-6, "cggm": 150e-15}, True),
    }
