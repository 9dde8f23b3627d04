"""Figures and constraints of sized candidates at every corner"""

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

from aitsizer.designs import PAIR_DUMMIES
from aitsizer.kit import mim_capacitance_ff, pdk_root
from aitsizer.layout import floorplan
from aitsizer.model import mmzcc
from aitsizer.size import area, parasitics
from aitsizer.size.fastlook import Corner
from aitsizer.size.op import latch_curve, small_signal, solve, thermal_voltage
from aitsizer.size.response import dc_gain, respond
from aitsizer.size.topology import NFET, PFET

# Margins that the sizer keeps beyond each limit
MARGINS = {
    "dc_gain": 1.5,          # dB
    "gbw": 0.10,             # fraction of the limit, at the high MIM corner
    "phase_margin": 2.0,     # deg, at the low MIM corner; the model reads the loop bench up
                             # to 1.52 deg high (Sizing, "Testbenches on the schematic")
    "supply_current": 0.10,  # fraction of the limit
    "area": 0.10,            # fraction of the limit
    "headroom": 0.005,       # V beyond 4 UT, tail and pair
    "saturation": 0.005,     # V beyond 3 UT, mirror outputs
    "diode": 0.005,          # V beyond the tables' least VDS, diodes
    "latch": 0.8,            # the cross-coupled loop factor at +3 sigma, at most, at the
                             # balanced X and along X's way up to S
    "noise": 0.10,           # fraction of the limit, under --stretch
    "offset_sigma": 0.10,    # fraction of the limit, under --stretch
    "area_small": 0.10,      # fraction of the limit, under --stretch
}

# cap_mim_m3_1 against its typical value at the kit's ll and hh corners
MIM_LOW = -0.116
MIM_HIGH = 0.122

# Parasitics from the RC extraction of the central cells (signoff run of make test):
# cmim 30 um by 30 um adds 78.3 fF from BOT to TOP (4.3 %), and 17.2 fF from BOT and
# 4.11 fF from TOP to the substrate. The wiring of the other cells and of the channels
# between them is each candidate's own (cell_wiring).
MIM_TOP_BOTTOM = 0.043
MIM_BOTTOM_SUBSTRATE = 17.2e-15 / 900
MIM_TOP_SUBSTRATE = 4.11e-15 / 900
# A channel track of the floorplan taken as a met3 track inside the cells, from the fit
# of their extraction (Sizing, "Parasitic allowances from extraction")
CHANNEL_TRACK = parasitics.COEFFICIENTS["track"]

# n-well of each input device to the substrate, scaled with the pair's drawn area from
# the larger of the two at the sized bd_pair (5 um, 52 fingers, L 4 um, four islands a
# device): 349.7 fF on BB and 343.2 fF on BA (signoff extract, 2026-12-25)
WELL = 349.7e-15
WELL_AREA = area.pair_box(5.0, 52, 4.0)

# The combined library that every simulation here reads (the tables' and signoff's)
# shifts each device's Vth by sw_mm_vth0_<model> * AGAUSS(0, 1, 1) / sqrt(l w mult),
# with l and w in um: one constant a model, for every bin. (The kit's other library,
# libs.tech/ngspice, has a slope a bin, up to 37 % higher for nfet_01v8_lvt.)
SLOPES = re.compile(r"^\+\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([0-9.eE+-]+)", re.M)


def mismatch_library():
    return pdk_root() / "libs.tech" / "combined" / "continuous" / "models_global.spice"


@lru_cache(maxsize=None)
def vth_slope(model):
    """sigma(Vth) times sqrt(W L), in V um, as the combined library draws it"""
    path = mismatch_library()
    found = [float(value) for name, value in SLOPES.findall(path.read_text()) if name == model]
    if len(found) != 1 or not math.isfinite(found[0]) or found[0] <= 0:
        raise ValueError(f"{path} gives no single positive sw_mm_vth0 of {model}: {found}")
    return found[0]


def cc_value(side):
    return mim_capacitance_ff(side, side) * 1e-15


@dataclass
class Result:
    """Figures over candidates and common modes at each corner, and the least slack of
    each constraint at each corner"""
    figures: dict = field(default_factory=dict)
    slack: dict = field(default_factory=dict)
    area: np.ndarray = None
    points: dict = field(default_factory=dict)


# name, how the slack is read, and its unit of normalisation
CONSTRAINTS = {
    "dc_gain": "dB", "dc_gain_ppf": "dB", "gbw": "relative", "phase_margin": "deg",
    "supply_current": "relative", "tail_headroom": "V", "pair_headroom": "V",
    "saturation": "V", "diode": "V", "reference": "V", "latch": "factor", "latch_swing": "factor",
    "converged": "count", "inside_tables": "count",
    "area": "relative", "noise": "relative", "offset_sigma": "relative", "area_small": "relative",
}
SCALES = {"dB": 1.0, "relative": 0.1, "deg": 2.0, "V": 0.01, "factor": 0.1, "count": 1.0}

# Mirror outputs must keep VDS of 3 UT. The servo's two devices are exempt: MG may
# enter triode where the pair's gates sit near VSS (slow pfets, cold), and MPG where
# they sit near VDD (fast pfets, hot), because the pair's VSG spans more over corners
# and common modes than the rails leave G. The operating point takes their currents
# as they are, and the tail and pair headroom hold S.
SATURATED = ("M4", "MO", "MPO")
# A diode's gate must stay inside the rails: its VDS (its VGS) above the tables' least
# VDS. A pfet diode cannot also keep 3 UT: at a fixed current density pfet_01v8_lvt
# needs about 0.45 V more VSG at sf_0c than at fs_70c, so a diode that leaves its
# nfet feed 3 UT at sf_0c sits at tens of mV at fs_70c (Sizing, "Diodes at the skew
# corners").
# The nfets that feed the pfet diodes, MNB and MF, are held like the diodes: at sf_0c
# the diodes need nearly all of VDD, and a feed's output resistance means nothing into
# a diode, while the operating point takes its current at its own VDS.
DIODES = ("MNR", "MPB", "M3", "MZ", "MNB", "MF")
DIODE_FLOOR = 0.010


# the quantities of each device that the model takes; capbd is the drain's junction
DEVICE_QUANTITIES = ("gm", "gmb", "gds", "cgg", "cgd", "cdd", "capbd")
PAIR_QUANTITIES = DEVICE_QUANTITIES + ("cgs", "cbs", "capbs")


def entry_of(sizes, index):
    """One candidate of a population as a scalar sizes.json entry"""
    side = float(np.ravel(sizes.cc_side)[index])
    return {"devices": {name: {key: float(np.ravel(value)[index if np.size(value) > 1 else 0])
                               for key, value in device.items()}
                        for name, device in sizes.devices.items()},
            "cc": {"width": side, "length": side}}


def cell_wiring(sizes):
    """Wiring (F) on each node and coupling of parasitics.FIGURES, each an array shaped
    as Cc's side: the drawn pair and mirror arrays, and each node's tracks in the
    floorplan's channels at the met3 track's capacitance a um. NaN where the cells or
    the floorplan cannot draw the candidate, so its figures fail"""
    count = np.size(sizes.cc_side)
    found = {name: np.full(count, np.nan) for name in parasitics.FIGURES}
    for index in range(count):
        entry = entry_of(sizes, index)
        try:
            figures = parasitics.allowances(entry)
            lengths = floorplan.plan(entry).lengths
        except ValueError:
            continue
        for name in found:
            found[name][index] = figures[name] + CHANNEL_TRACK * lengths.get(name, 0.0)
    return {name: values.reshape(np.shape(sizes.cc_side)) for name, values in found.items()}


def model_values(point, sizes, cl, cc_factor=1.0, wiring=None):
    """Small-signal values of the model at an operating point. Each drain's junction
    to its bulk joins its drain capacitance, and the pair's well takes its gate,
    source, drain and dummies. wiring is cell_wiring(sizes), found here if not given."""
    if wiring is None:
        wiring = cell_wiring(sizes)
    look = {name: small_signal(point, name, DEVICE_QUANTITIES) for name in
            ("M3", "M4", "MC", "M2", "MF", "MZ", "MO", "MPO", "MT", "MG", "MPG")}
    look.update({name: small_signal(point, name, PAIR_QUANTITIES) for name in ("M1A", "M1B")})
    drain = {name: entry["cdd"] + entry["capbd"] for name, entry in look.items()}
    side = sizes.cc_side
    pair = sizes["M1A"]
    pair_area = np.vectorize(lambda w, n, l: math.prod(area.pair_box(w, int(n), l)))(
        pair["finger_width"], pair["fingers"], pair["length"])
    a, b, m = look["M1A"], look["M1B"], look["M3"]

    # the pair's well: gate, source and drain of each finger; a dummy (gate, source and
    # drain on S) takes the same per finger
    cgb1 = b["cgg"] - b["cgs"] - b["cgd"]
    cbs1 = b["cbs"] + b["capbs"]
    cbd1 = b["cdd"] - b["cgd"] + b["capbd"]
    per_finger = (cgb1 + cbs1 + cbd1) / sizes["M1B"]["fingers"]
    values = {
        "gm1": b["gm"], "gmb1": b["gmb"], "gds1": a["gds"], "cgs1": b["cgs"], "cgd1": b["cgd"],
        "cgb1": cgb1, "cbs1": cbs1, "cbd1": cbd1,
        "cwell": WELL * pair_area / math.prod(WELL_AREA),
        "cduma": PAIR_DUMMIES["M1A"] * per_finger, "cdumb": PAIR_DUMMIES["M1B"] * per_finger,
        "gdst": look["MT"]["gds"], "cddt": drain["MT"],
        "gmg": look["MG"]["gm"], "gdsg": look["MG"]["gds"], "cggg": look["MG"]["cgg"],
        "cgdg": look["MG"]["cgd"], "cddg": drain["MG"], "gdspg": look["MPG"]["gds"],
        "cddpg": drain["MPG"],
        "gmm": m["gm"], "gdsm": look["M4"]["gds"], "cggm": m["cgg"], "cgdm": look["M4"]["cgd"],
        "cddm": drain["M4"],
        "gmc": look["MC"]["gm"], "gdsc": look["MC"]["gds"], "cggc": look["MC"]["cgg"],
        "cgdc": look["MC"]["cgd"], "cddc": drain["MC"],
        "gm2": look["M2"]["gm"], "gds2": look["M2"]["gds"], "cgg2": look["M2"]["cgg"],
        "cgd2": look["M2"]["cgd"], "cdd2": drain["M2"], "gdsl": look["MPO"]["gds"],
        "cddl": drain["MPO"] + look["MPO"]["cgd"],
        "cc": cc_value(side) * (1 + MIM_TOP_BOTTOM) * cc_factor,
        "cbot": MIM_TOP_SUBSTRATE * side ** 2, "cl": cl,
        "cwx": wiring["X"], "cwy": wiring["Y"], "cwo": wiring["OUT"] + MIM_BOTTOM_SUBSTRATE * side ** 2,
        "cws": wiring["S"], "cwg": wiring["G"], "cwz": wiring["Z"], "cwxy": wiring["X-Y"],
        "cwxo": wiring["X-OUT"], "cwxs": wiring["X-S"], "cwys": wiring["Y-S"],
    }
    for prefix, name in (("f", "MF"), ("z", "MZ"), ("o", "MO")):
        entry = look[name]
        values.update({f"gm{prefix}": entry["gm"], f"gds{prefix}": entry["gds"],
                       f"cgg{prefix}": entry["cgg"], f"cgd{prefix}": entry["cgd"],
                       f"cdd{prefix}": drain[name]})
    return values


def mismatch_sigma(sizes, name, model):
    size = sizes[name]
    gate = size["finger_width"] * size["fingers"] * size["length"]
    return vth_slope(model) / np.sqrt(gate)


# The PB mirror's output current (the tail MT, and MPG and MPO alike) against IREF: the
# Vth mismatch of the reference diode MNR, its copy MNB, the pfet diode MPB and the
# output, each times its gm/ID, adds in power (Pelgrom)
BIAS_CHAIN = (("MNR", NFET), ("MNB", NFET), ("MPB", PFET), ("MT", PFET))
# The binding rows under mismatch hold on every one of 30 samples, whose extreme lies
# about 2 sigma out (2.04 sigma is the expected extreme of 30 normal draws); the GBW and
# the supply current are held with the bias current that far off. The estimate reads
# 1.21 to 1.26 times the spread of the simulated GBW and supply current over 30 samples
# (sf_70c and tt_0c, two sizings, 2026-12-25), which is further margin.
BIAS_SIGMAS = 2.0


def bias_sigma(point, sizes):
    """Relative sigma of the PB mirror's output current from the bias chain's mismatch"""
    total = 0.0
    for name, model in BIAS_CHAIN:
        gm_id = small_signal(point, name, ("gm",))["gm"] / point.bias[name]["id"]
        total = total + (gm_id * mismatch_sigma(sizes, name, model)) ** 2
    return np.sqrt(total)


def offset_sigma(point, sizes, values):
    """Input offset sigma (V) from the Vth mismatch of pair, mirror and the cross-coupled nfet"""
    pair = small_signal(point, "M1B", ("gm",))["gm"]
    mirror = values["gmm"]
    sigma_pair = mismatch_sigma(sizes, "M1B", PFET) * pair
    sigma_mirror = mismatch_sigma(sizes, "M3", NFET) * mirror
    sigma_cross = mismatch_sigma(sizes, "MC", NFET) * values["gmc"]
    total = 2 * sigma_pair ** 2 + 2 * sigma_mirror ** 2 + sigma_cross ** 2
    return np.sqrt(total) / values["gmb1"]


def input_noise(point, values):
    """Input-referred noise density at 1 kHz (V/rtHz) of pair, mirror and the
    cross-coupled nfet"""
    total = 0.0
    for name, count in (("M1A", 1), ("M1B", 1), ("M3", 1), ("M4", 1), ("MC", 1)):
        noise = small_signal(point, name, ("sid_thermal", "sid_flicker"))
        total = total + count * (noise["sid_thermal"] + noise["sid_flicker"])
    return np.sqrt(total) / values["gmb1"]


def least(values, mask=None):
    """The least value over the last axis (the common modes), a NaN counting as the
    least of all and a masked-out common mode as none"""
    values = np.where(np.isnan(values), -np.inf, values)
    if mask is not None:
        values = np.where(mask, values, np.inf)
    return np.min(values, axis=-1)


def slacks(measures, rows, corner, masks):
    """Slack of every constraint at one corner, each beyond its margin: measures holds
    arrays over candidates and common modes, masks the common modes of each row"""
    ut = thermal_voltage(corner.temp)
    slack = {}
    slack["tail_headroom"] = least(measures["vsd_tail"] - 4 * ut - MARGINS["headroom"])
    slack["pair_headroom"] = least(measures["vsd_pair"] - 4 * ut - MARGINS["headroom"])
    slack["saturation"] = least(measures["vds_outputs"] - 3 * ut - MARGINS["saturation"])
    slack["diode"] = least(measures["vds_diodes"] - DIODE_FLOOR - MARGINS["diode"])
    slack["reference"] = least(corner.vdd - measures["iref_node"] - 4 * ut)
    slack["converged"] = least(np.where(measures["converged"], 1.0, -1.0))
    slack["inside_tables"] = least(np.where(measures["inside_tables"], 1.0, -1.0))

    # gain, GBW at high Cc and the loop's phase margin at low Cc
    limit = rows["dc_gain"].low + MARGINS["dc_gain"]
    slack["dc_gain"] = least(measures["gain_db"] - limit, masks["dc_gain"])
    # GBW and supply current with the bias current BIAS_SIGMAS of its mismatch off
    slack["gbw"] = least(measures["gbw_khz_high_cc"] * (1 - measures["bias_spread"])
                         / (rows["gbw"].low * (1 + MARGINS["gbw"])) - 1, masks["gbw"])
    slack["phase_margin"] = least(measures["pm_deg_low_cc"] - rows["phase_margin"].low
                                  - MARGINS["phase_margin"], masks["phase_margin"])
    idd_limit = rows["supply_current"].high * (1 - MARGINS["supply_current"])
    slack["supply_current"] = least(1 - measures["idd_ua"] * (1 + measures["bias_spread"]) / idd_limit,
                                    masks["supply_current"])

    # the cross-coupled nfet at -3 sigma keeps the gain (the 3 sigma shift is its
    # margin), and at +3 sigma never latches
    slack["dc_gain_ppf"] = least(measures["gain_db_weak_cross"] - rows["dc_gain"].low, masks["dc_gain"])
    slack["latch"] = least(MARGINS["latch"] - measures["latch_factor"])
    slack["latch_swing"] = least(MARGINS["latch"] - measures["latch_swing_factor"])
    return slack


def swing_factor(x_way, restoring, conductance):
    """The cross-coupled loop factor along X's way up from its balanced value (first row
    of x_way) to S: the most, over the chords from the balanced X, of one less the rise
    of the current that pulls X back over what the pair and the mirror alone (their
    output conductance) would pull. It equals the small-signal factor for a short
    chord, and passes 1 where the open loop has a second DC solution."""
    x_way, restoring = np.asarray(x_way, dtype=float), np.asarray(restoring, dtype=float)
    if x_way.shape != restoring.shape or x_way.shape[0] < 2:
        raise ValueError("the way up of X needs the balanced X and at least one more point")
    rise = (restoring[1:] - restoring[:1]) / (conductance * (x_way[1:] - x_way[:1]))
    return np.max(1 - rise, axis=0)


class Evaluator:
    """Every figure of candidates at every corner of a specification"""

    def __init__(self, spec, tables, stretch=False):
        self.spec = spec
        self.folder = tables
        self.stretch = stretch
        self.corners = spec.corners
        self.tables = {corner.process: Corner(corner.process, tables, (NFET, PFET))
                       for corner in spec.corners}
        self.cl = spec.condition("cl")
        self.iref = spec.condition("iref")
        self.vcm_all = spec.vcms(("dc_gain", "gbw", "phase_margin", "supply_current"))
        rows = spec.rows
        self.gain_vcm = set(rows["dc_gain"].vcm) | set(rows["gbw"].vcm)
        self.loop_vcm = set(rows["phase_margin"].vcm) | set(rows["supply_current"].vcm)

    def evaluate(self, sizes, vcms=None, predict=False):
        vcms = tuple(vcms or self.vcm_all)
        vcm = np.asarray(vcms)
        rows = self.spec.rows
        result = Result()
        masks = {name: np.array([value in rows[name].vcm for value in vcms])
                 for name in ("dc_gain", "gbw", "phase_margin", "supply_current")}
        wiring = cell_wiring(sizes)

        for corner in self.corners:
            tables = self.tables[corner.process]
            point = solve(tables, corner.temp, corner.vdd, self.iref, vcm, sizes)
            values = model_values(point, sizes, self.cl, wiring=wiring)
            bias = point.bias
            gain = 20 * np.log10(np.abs(dc_gain(values)))
            high = respond(model_values(point, sizes, self.cl, 1 + MIM_HIGH, wiring))
            low = respond(model_values(point, sizes, self.cl, 1 + MIM_LOW, wiring), follower=True)

            # the cross-coupled nfet at -3 and +3 sigma of its Vth, in weak inversion
            shift = 3 * mismatch_sigma(sizes, "MC", NFET) * small_signal(point, "MC", ("gm",))["gm"] / bias["MC"]["id"]
            weak = dict(values, gmc=values["gmc"] * np.exp(-shift))
            strong = dict(values, gmc=values["gmc"] * np.exp(shift))
            x_way, restoring = latch_curve(point, np.exp(shift))
            swing = swing_factor(x_way, restoring, values["gds1"] + values["gdsm"])

            figures = {"gain_db": gain, "gbw_khz_high_cc": high.gbw_hz() / 1e3,
                       "pm_deg_low_cc": low.phase_margin_deg(), "idd_ua": point.supply * 1e6,
                       "gain_db_weak_cross": 20 * np.log10(np.abs(dc_gain(weak))),
                       "latch_factor": mmzcc.feedback_factor(strong), "latch_swing_factor": swing,
                       "ppf_factor": mmzcc.feedback_factor(values)}
            measures = dict(figures, vsd_tail=bias["MT"]["vds"],
                            vsd_pair=np.minimum(bias["M1A"]["vds"], bias["M1B"]["vds"]),
                            vds_outputs=np.min(np.stack([bias[name]["vds"] for name in SATURATED]), axis=0),
                            vds_diodes=np.min(np.stack([bias[name]["vds"] for name in DIODES]), axis=0),
                            iref_node=point.nodes["IREF"], converged=point.converged,
                            bias_spread=BIAS_SIGMAS * bias_sigma(point, sizes),
                            inside_tables=point.inside)
            slack = slacks(measures, rows, corner, masks)
            if predict:
                nominal = respond(values)
                loop = respond(values, follower=True)
                figures.update({"gbw_khz": nominal.gbw_hz() / 1e3, "pm_deg": loop.phase_margin_deg(),
                                "pm_deg_open": nominal.phase_margin_deg(),
                                "noise_uv": input_noise(point, values) * 1e6,
                                "offset_mv": offset_sigma(point, sizes, values) * 1e3,
                                "bias_sigma_pct": bias_sigma(point, sizes) * 1e2})
                result.points[corner.name] = point

            # stretch figures at their own common mode
            if self.stretch:
                for name, function, scale in (("noise", input_noise, 1e6), ("offset_sigma", None, 1e3)):
                    row = rows.get(name)
                    if row is None or row.high is None or (row.corners and corner.name not in row.corners):
                        continue
                    mask = np.array([value in row.vcm for value in vcms])
                    figure = (input_noise(point, values) if function else offset_sigma(point, sizes, values)) * scale
                    slack[name] = least(1 - figure / (row.high * (1 - MARGINS[name])), mask)

            result.figures[corner.name] = figures
            result.slack[corner.name] = slack

        result.area = self.area(sizes)
        for name in ("area", "area_small"):
            row = rows.get(name)
            if row is None or row.high is None or (name == "area_small" and not self.stretch):
                continue
            slack = 1 - result.area / (row.high * (1 - MARGINS[name]))
            result.slack.setdefault("all", {})[name] = slack
        return result

    @staticmethod
    def area(sizes):
        """Bounding box (um2) of every candidate's floorplan: the pair, the mirror arrays
        and Cc placed in rows folded to one width, with the channels between them; a
        candidate that the cells cannot draw has none"""
        count = np.size(sizes.cc_side)
        totals = np.zeros(count)
        for index in range(count):
            try:
                totals[index] = math.prod(floorplan.box(entry_of(sizes, index)))
            except ValueError:
                totals[index] = np.inf
        return totals


def penalty(result):
    """Summed violation of every constraint at every corner, each over its scale"""
    total = 0.0
    for corner, slacks in result.slack.items():
        for name, slack in slacks.items():
            scale = SCALES[CONSTRAINTS[name]]
            violation = np.where(np.isfinite(slack), np.maximum(0.0, -slack / scale), 10.0)
            total = total + violation
    return total
