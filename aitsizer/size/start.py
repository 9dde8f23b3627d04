"""Start of the search, by gm/ID hand design from the specification"""

import math

import numpy as np

from aitsizer.gmid.table import OutsideTable, load_table
from aitsizer.kit import mim_capacitance_ff
from aitsizer.size.evaluate import MARGINS, MIM_HIGH
from aitsizer.size.op import thermal_voltage
from aitsizer.size.topology import BY_NAME, GROUPS, NFET, PFET

# Poles past the second, and the feed-forward's doublet, take about this much phase at
# GBW
OTHER_POLES_DEG = 20.0
# the phase that the second pole may leave at GBW, at most
MOST_PHASE_DEG = 85.0
# GBW of this topology on the schematic is about 0.75 of gmb1 / (2 pi Cc), from the
# openloop bench at tt_0c (Sizing, "Testbenches on the schematic")
GBW_SHARE = 0.75
# The two stages' gain, estimated from the tables at each device's current density,
# must exceed the gain row with its margin by this factor. The estimate leaves out the
# output conductance of MC and MO and reads 12 dB above the model at the start, but a
# larger factor costs more phase margin than it gains (Sizing, "Start from the
# specification").
GAIN_GUARD = 2.5
# supply current at the worst corner over that at tt_0c, from the sizings of the sweep
CORNER_SPREAD = 1.9
# the output current that the feed-forward mirror carries
FEEDFORWARD_SHARE = 0.5
# S sits one servo nfet VGS above VSS and Y one load nfet VGS; their shifts over the
# corners are read at these finger widths, L and tt_0c VGS, which stand for the devices
# before they are sized
SERVO_PROBE = (1.0, 4.0, 0.36)
LOAD_PROBE = (5.0, 2.0, 0.25)
# gm/ID of the pair at tt_0c, deep in weak inversion, and of the pfet sources
PAIR_GM_ID = 28.0
SOURCE_GM_ID = 21.0
# a pfet source's current may rise by this much from its tail VSD to VDD less the
# least VCM, at every corner, which sets the pfet sources' least L
SOURCE_SPREAD = 0.2
# MC, the cross-coupled nfet, is drawn as small as the sets allow (one finger of the
# least width at the longest L), and stage 1's gain is taken without it. On X's way up
# to S its current grows e-fold every n UT, 150 to 800 fold at sf_0c, so an MC that
# adds gain at the balanced point latches there (Sizing, "Latch constraint: attempts").

# mirror ratios chosen by hand: the pfet bias branch runs at IREF / 32, the servo at a
# twelfth of the tail and the feed-forward diode at an eighth of its output
BIAS_DIVIDER = 32
SERVO_DIVIDER = 12
FEEDFORWARD_DIVIDER = 8

DESIGN_TEMP = 0.0


class StartError(ValueError):
    pass


def currents(spec):
    """Branch currents at tt_0c (A) and the GBW to design for (Hz)"""
    gbw = spec.rows["gbw"].low * 1e3 * (1 + MARGINS["gbw"]) * (1 + MIM_HIGH)
    margin = spec.rows["phase_margin"].low + MARGINS["phase_margin"]
    cl, iref = spec.condition("cl"), spec.condition("iref")

    # the second pole, gm_out / (2 pi CL), far enough above GBW for the phase margin
    second = gbw * math.tan(math.radians(min(margin + OTHER_POLES_DEG, MOST_PHASE_DEG)))
    return {"second": second, "gbw": gbw, "cl": cl, "iref": iref,
            "budget": (spec.rows["supply_current"].high * 1e-6 * (1 - MARGINS["supply_current"]) - iref)
            / CORNER_SPREAD}


class Designer:
    """Per-finger looks at tt_0c and the worst of a ratio over the corners"""

    def __init__(self, spec, folder):
        self.spec = spec
        processes = sorted({corner.process for corner in spec.corners})
        self.tables = {(device, process): load_table(device, process, folder)
                       for device in (NFET, PFET) for process in processes}

    def look(self, model, name, width, length, vgs, vds, vsb=0.0, process="tt", temp=DESIGN_TEMP):
        return float(self.tables[(model, process)].look(name, temp, length, width, vgs, vds, vsb))

    def gate_for(self, model, corner, width, length, current, vds, vsb=0.0):
        """VGS that carries current per finger at a corner, interpolated in log ID over
        the table's gate axis"""
        table = self.tables[(model, corner.process)]
        gates = np.asarray(table.axes["vgs"], dtype=float)
        drain = np.log(np.maximum(np.ravel(table.look("id", corner.temp, length, width, gates, vds, vsb)), 1e-30))
        return float(np.interp(math.log(current), drain, gates))

    def worst(self, model, name, width, length, vgs, vds, vsb=0.0, pick=min):
        """name at each corner of the specification at the current density that VGS
        gives at tt_0c, as a mirror holds it"""
        target = self.look(model, "id", width, length, vgs, vds, vsb)
        return pick(self.look(model, name, width, length,
                              self.gate_for(model, corner, width, length, target, vds, vsb), vds, vsb,
                              corner.process, corner.temp)
                    for corner in self.spec.corners)

    def shifts(self, model, width, length, vgs, vds=0.2):
        """VGS at each corner less that at tt_0c, at the current density that vgs gives
        at tt_0c"""
        target = self.look(model, "id", width, length, vgs, vds)
        return {corner.name: self.gate_for(model, corner, width, length, target, vds) - vgs
                for corner in self.spec.corners}

    def gate_at(self, model, width, length, gm_id, vds, vsb=0.0):
        table = self.tables[(model, "tt")]
        return table.at_gm_id(gm_id, DESIGN_TEMP, length, width, vds, vsb)["vgs"]


def design(spec, folder, space):
    """The search vector of the hand design"""
    return hand_design(spec, folder, space)[0]


def hand_design(spec, folder, space):
    """The search vector of the hand design (Sizing, "Start from the specification"):
    per group a finger width and an L index, the finger variables and Cc's side; and
    the design's figures"""
    need = currents(spec)
    hand = Designer(spec, folder)
    vdd = min(corner.vdd for corner in spec.corners)
    vcm = 0.5 * (min(spec.rows["dc_gain"].vcm) + max(spec.rows["dc_gain"].vcm))
    shift_s, shift_y = hand.shifts(NFET, *SERVO_PROBE), hand.shifts(NFET, *LOAD_PROBE)
    widths = {group: list(space.grids[group][0]) for group in GROUPS}
    lengths = {group: list(space.grids[group][1]) for group in GROUPS}
    gain = 10 ** ((spec.rows["dc_gain"].low + MARGINS["dc_gain"]) / 20)

    # node voltages at tt_0c: S as high as the tail's headroom allows at every corner, Y
    # and X under it by the pair's headroom at every corner, each corner's S and Y moved
    # by their nfet's VGS shift there
    def headroom(corner):
        return 4 * thermal_voltage(corner.temp) + MARGINS["headroom"]

    v_s = min(corner.vdd - headroom(corner) - shift_s[corner.name] for corner in spec.corners)
    v_y = v_s - max(headroom(corner) + shift_s[corner.name] - shift_y[corner.name] for corner in spec.corners)
    if v_y <= 0.05:
        raise StartError(f"VDD {vdd:g} V leaves Y at {v_y * 1e3:.0f} mV under the headroom of the "
                         f"tail and the pair at every corner")
    head = min(vdd - v_s, v_s - v_y)

    # branch currents from GBW, phase margin and CL
    gm_out = 2 * math.pi * need["second"] * need["cl"]
    current = {"MNR": need["iref"], "MNB": need["iref"] / BIAS_DIVIDER}
    current["MPB"] = current["MNB"]

    # stage 2: output nfet at VGS Y; its L and the sources' L from the second stage's gain
    wide = {group: widths[group][-1] for group in GROUPS}

    def output_gain(out_l, source_l):
        gm_id = hand.worst(NFET, "gm_id", wide["output"], out_l, v_y, vcm)
        gds = (hand.worst(NFET, "gds_id", wide["output"], out_l, v_y, vcm, pick=max)
               + hand.worst(PFET, "gds_id", wide["pbias"], source_l,
                            hand.gate_at(PFET, wide["pbias"], source_l, SOURCE_GM_ID, vdd - vcm), vdd - vcm, pick=max))
        return gm_id / gds

    def stage_gain(pair_l, load_l):
        vsg = hand.gate_at(PFET, wide["pair"], pair_l, PAIR_GM_ID, head, vcm - v_s)
        gmb = hand.worst(PFET, "gmb_id", wide["pair"], pair_l, vsg, head, vcm - v_s)
        gds = (hand.worst(PFET, "gds_id", wide["pair"], pair_l, vsg, head, vcm - v_s, pick=max)
               + hand.worst(NFET, "gds_id", wide["load"], load_l, v_y, v_y, pick=max))
        return gmb / gds

    # the four L with the least sum whose two stages give the gain with its guard
    def stage_table(gain_of, first, second):
        found = {}
        for a in lengths[first]:
            for b in lengths[second]:
                try:
                    found[(a, b)] = gain_of(a, b)
                except OutsideTable:
                    continue
        return found

    outputs = stage_table(output_gain, "output", "pbias")
    firsts = stage_table(stage_gain, "pair", "load")
    choices = sorted(((one + two, one, two) for one in firsts for two in outputs),
                     key=lambda item: (sum(item[1]) + sum(item[2]), item))
    picked = next(((one, two) for _, one, two in choices
                   if firsts[one] * outputs[two] >= GAIN_GUARD * gain),
                  max(((one, two) for _, one, two in choices), key=lambda item: firsts[item[0]] * outputs[item[1]]))
    (pair_l, load_l), (out_l, source_l) = picked

    # the pfet sources long enough that their current holds from VSD head to the top
    def spread(length):
        vsg = hand.gate_at(PFET, wide["pbias"], length, SOURCE_GM_ID, head)
        top = vdd - min(spec.rows["dc_gain"].vcm)
        return max(hand.look(PFET, "id", wide["pbias"], length, vsg, top, 0.0, corner.process, corner.temp)
                   / hand.look(PFET, "id", wide["pbias"], length, vsg, head, 0.0, corner.process, corner.temp)
                   for corner in spec.corners) - 1
    held = [length for length in lengths["pbias"] if spread(length) <= SOURCE_SPREAD]
    source_l = max(source_l, held[0] if held else lengths["pbias"][-1])

    # output stage current from gm_out at the output nfet's gm/ID at VGS Y
    out_gm_id = hand.look(NFET, "gm_id", wide["output"], out_l, v_y, vcm)
    current["M2"] = gm_out / out_gm_id
    current["MO"] = FEEDFORWARD_SHARE * current["M2"]
    current["MPO"] = current["M2"] - current["MO"]
    current["MZ"] = current["MF"] = current["MO"] / FEEDFORWARD_DIVIDER
    current["MT"] = current["MPO"]
    current["MPG"] = current["MG"] = current["MT"] / SERVO_DIVIDER
    current["M1A"] = current["M3"] = current["M4"] = current["MT"] / 2

    # MC at one finger of the least width and the longest L, at VGS Y
    current["MC"] = hand.look(NFET, "id", widths["ppf"][0], lengths["ppf"][-1], v_y, v_y)

    # scale the branches down where they would draw more than the supply row leaves
    branches = ("MT", "MPG", "MZ", "MO", "MPO")
    supply = sum(current[name] for name in branches)
    if supply > need["budget"] - current["MPB"]:
        scale = (need["budget"] - current["MPB"]) / supply
        for name in ("M2", "MO", "MPO", "MZ", "MF", "MT", "MPG", "MG", "M1A", "M3", "M4"):
            current[name] *= scale
    supply = current["MNR"] + current["MPB"] + sum(current[name] for name in branches)

    # each device's model, VGS and VDS at tt_0c; the pfet diodes at the sources' gm/ID
    pb = hand.gate_at(PFET, wide["pbias"], source_l, SOURCE_GM_ID, 0.2)
    pair_vsg = hand.gate_at(PFET, wide["pair"], pair_l, PAIR_GM_ID, head, vcm - v_s)
    bias = {"MNR": (NFET, None, None), "MNB": (NFET, None, None),
            "MPB": (PFET, pb, pb), "MT": (PFET, pb, head), "MPG": (PFET, pb, vdd - (v_s - pair_vsg)),
            "MPO": (PFET, pb, vdd - vcm), "MG": (NFET, v_s, max(v_s - pair_vsg, 0.01)),
            "M1A": (PFET, pair_vsg, head), "M3": (NFET, v_y, v_y), "M4": (NFET, v_y, v_y),
            "MF": (NFET, v_y, 0.2), "MC": (NFET, v_y, v_y), "MZ": (PFET, pb, pb),
            "MO": (PFET, pb, vdd - vcm), "M2": (NFET, v_y, vcm)}
    chosen_l = {"pair": pair_l, "load": load_l, "output": out_l, "pbias": source_l,
                "feedforward": source_l, "nbias": lengths["nbias"][0], "servo": None, "ppf": None}

    # Each group's diode (or its one device) sets the group's finger width: the widest
    # of the set that leaves it a finger. The others take its fingers times their
    # current ratio. The servo nfet takes the (W, L) whose one finger comes nearest its
    # current, and the reference diode one finger of the least size.
    diodes = {"nbias": "MNB", "pbias": "MPB", "load": "M3", "feedforward": "MZ", "pair": "M1A",
              "output": "M2", "servo": "MG", "ppf": "MC"}
    members = {group: [name for name in current if BY_NAME[name].group == group] for group in GROUPS}
    picks, fingers = {}, {}
    for group in GROUPS:
        diode = diodes[group]
        model, vgs, vds = bias[diode]
        trials = []
        for width in reversed(widths[group]):
            for length in ([chosen_l[group]] if chosen_l[group] else lengths[group]):
                if model == NFET and vgs is None:
                    unit = None
                else:
                    vsb = vcm - v_s if group == "pair" else 0.0
                    unit = hand.look(model, "id", width, length, vgs, vds, vsb)
                trials.append((width, length, unit))
        if group == "nbias":
            width, length, _ = trials[-1]
            count = 1
        elif group == "ppf":
            width, length = widths[group][0], lengths[group][-1]
            count = 1
        elif chosen_l[group] is None:
            width, length, unit = min(trials, key=lambda trial: abs(math.log(current[diode] / trial[2])))
            count = 1
        else:
            width, length, unit = next((trial for trial in trials if current[diode] / trial[2] >= 0.5), trials[-1])
            count = max(1, round(current[diode] / unit))
        picks[group] = (widths[group].index(width), lengths[group].index(length))

        # keep the ratios where a device would pass its most fingers
        for name in members[group]:
            most = bounds_of(space, name)[1]
            count = min(count, max(1, math.floor(most * current[diode] / current[name])))
        for name in members[group]:
            fingers[name] = count * current[name] / current[diode]

    # Cc from GBW, with gmb1 of one side of the pair
    pair_width = widths["pair"][picks["pair"][0]]
    gmb = hand.look(PFET, "gmb_id", pair_width, pair_l, pair_vsg, head, vcm - v_s) * current["M1A"]
    cc = GBW_SHARE * gmb / (2 * math.pi * need["gbw"])
    notes = {"S": v_s, "Y": v_y, "head": head, "shift_s": shift_s, "shift_y": shift_y,
             "lengths": chosen_l, "currents": current, "cc": cc, "gm_out": gm_out, "gmb1": gmb,
             "supply": supply, "fingers": fingers}
    return vector(space, picks, fingers, side_of(cc)), notes


def bounds_of(space, name):
    """The finger count that the search allows a device, the pair's in fingers"""
    from aitsizer.size.optimise import M2_FINGERS, PAIR_STEP, SAME
    if name == "M2":
        return 1, M2_FINGERS
    key = SAME.get(name, name)
    low, high = space.bounds[space.names.index(("fingers", key))]
    step = PAIR_STEP if key == "M1A" else 1
    return low * step, high * step


def side_of(cc):
    """The side of a square MIM of capacitance cc (F)"""
    low, high = 1.0, 200.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if mim_capacitance_ff(middle, middle) * 1e-15 > cc:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def vector(space, picks, fingers, side):
    """The search vector, with M2's trim found so that its rule gives the designed count"""
    from aitsizer.size.optimise import PAIR_STEP, TRIM
    names = space.names
    values = np.zeros(len(names))
    for index, ((kind, key), (low, high)) in enumerate(zip(names, space.bounds)):
        if kind == "width":
            values[index] = picks[key][0]
        elif kind == "length":
            values[index] = picks[key][1]
        elif kind == "fingers" and key != "M2":
            count = fingers[key] / (PAIR_STEP if key == "M1A" else 1)
            values[index] = int(np.clip(round(count), low, high))
        elif kind == "cc":
            values[index] = float(np.clip(side, low, high))
    trim = names.index(("fingers", "M2"))
    ruled = float(np.ravel(space.sizes(values)["M2"]["fingers"])[0])
    low, high = space.bounds[trim]
    values[trim] = int(np.clip(round(math.log(fingers["M2"] / ruled) / math.log(TRIM)), low, high))
    return values
