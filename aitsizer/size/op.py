"""Operating point of ota_mmzcc from the gm/ID tables"""

import numpy as np

from aitsizer.size.topology import DEVICES, NFET, PFET

BOLTZMANN_OVER_Q = 8.617333e-5

# Fixed-point passes over the bias chain and the first stage, and the change in V below
# which a pass counts as settled. 10 uV lies under the least slack of a written sizing
# (the tail headroom's 27 uV at sf_0c), and the later passes' search of S resolves
# 2.4 uV so that the passes can settle that far.
PASSES = 40
SETTLED = 1e-5
# a diode's VGS is found by bisection over the range where VGS = VDS lies inside the
# tables
BISECTIONS = 18
# later passes search S within WINDOW of the last pass's S
WINDOW = 0.02
NEAR_BISECTIONS = 14
# X forced from its balanced value up to S in LATCH_STEPS steps, Y found at each by
# LATCH_BISECTIONS halvings
LATCH_STEPS = 12
LATCH_BISECTIONS = 24


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


class Sizes:
    """Finger width, finger count and L of every device, each an array over a
    population of candidates (or a scalar for one)"""

    def __init__(self, devices, cc_side):
        self.devices = devices
        self.cc_side = np.asarray(cc_side, dtype=float)

    def __getitem__(self, name):
        return self.devices[name]

    @classmethod
    def from_json(cls, data):
        devices = {name: {key: np.asarray(float(value)) for key, value in entry.items()}
                   for name, entry in data["devices"].items()}
        return cls(devices, float(data["cc"]["width"]))


class Point:
    """Bias of every device at one corner, over candidates and common modes.

    Voltages are each device's own sense (a pfet's VSG, VSD and VBS), and currents
    are per device, all fingers together.
    """

    def __init__(self):
        self.nodes = {}
        self.bias = {}
        self.settled = None
        self.converged = None
        self.inside = None

    def device(self, name):
        return self.bias[name]


def _device(point, name, current, vgs, vds, vsb):
    point.bias[name] = {"id": current, "vgs": vgs, "vds": vds, "vsb": vsb}


def span(table, axis):
    return table.axes[axis][0], table.axes[axis][-1]


def diode_range(table):
    """The VGS = VDS range of a diode inside the table"""
    gate, drain = span(table, "vgs"), span(table, "vds")
    return max(gate[0], drain[0]), min(gate[1], drain[1])


def held_current(looked, name, vgs, vds, vsb=0.0):
    """Current of a device with its bias held inside the tables, unmarked: for the
    trials of a bisection"""
    table, it, il, iw, fingers = looked[name]
    return fingers * table.look("id", it, il, iw, np.clip(vgs, *span(table, "vgs")),
                                np.clip(vds, *span(table, "vds")), np.clip(vsb, *span(table, "vsb")))


def triode_current(looked, name, vgs, vds, vsb=0.0):
    """held_current, falling in proportion to VDS below the tables' least VDS"""
    floor = span(looked[name][0], "vds")[0]
    return held_current(looked, name, vgs, vds, vsb) * np.clip(np.asarray(vds) / floor, 0.0, 1.0)


def solve(corner, temp, vdd, iref, vcm, sizes):
    """Node voltages and device biases with OUT held at VCM, as in the unity-gain
    follower; vcm broadcasts against the candidates' arrays"""
    nfet, pfet = corner[NFET], corner[PFET]
    it_n = nfet.index("temp", temp)
    it_p = pfet.index("temp", temp)

    def grid(name):
        size = sizes[name]
        table = nfet if size_model(name) == NFET else pfet
        return (table, it_n if table is nfet else it_p, table.index("length", size["length"]),
                table.index("width", size["finger_width"]), size["fingers"])

    looked = {device.name: grid(device.name) for device in DEVICES}

    # A bias past the table's edge is held at the edge and marked, so that a candidate
    # far from working still gets finite figures that the search can improve on
    outside = [np.zeros((), dtype=bool)]

    def held(value, low, high):
        value = np.asarray(value, dtype=float)
        outside[0] = outside[0] | (value < low) | (value > high) | ~np.isfinite(value)
        return np.clip(np.nan_to_num(value, nan=low), low, high)

    def current(name, vgs, vds, vsb=0.0):
        table, it, il, iw, fingers = looked[name]
        return fingers * table.look("id", it, il, iw, held(vgs, *span(table, "vgs")),
                                    held(vds, *span(table, "vds")), held(vsb, *span(table, "vsb")))

    def gate(name, total, vds, vsb=0.0):
        table, it, il, iw, fingers = looked[name]
        per_finger = np.asarray(total, dtype=float) / fingers
        vds, vsb = held(vds, *span(table, "vds")), held(vsb, *span(table, "vsb"))
        vgs = table.vgs_at(np.maximum(per_finger, 1e-18), it, il, iw, vds, vsb)
        low, high = span(table, "vgs")
        edge = np.where(per_finger > table.look("id", it, il, iw, 0.5 * (low + high), vds, vsb), high, low)
        outside[0] = outside[0] | np.isnan(vgs)
        return np.where(np.isnan(vgs), edge, vgs)

    def diode(name, total):
        """VGS of a diode carrying total, by bisection of VGS = VDS over the tables'
        range; a current outside that range is held at the edge and marked"""
        table, it, il, iw, fingers = looked[name]
        target = np.log(np.maximum(np.asarray(total, dtype=float) / fingers, 1e-30))
        bottom, top = diode_range(table)
        low = np.full(np.shape(target), bottom)
        high = np.full(np.shape(target), top)
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            above = np.log(table.look("id", it, il, iw, middle, middle, 0.0)) > target
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        value = 0.5 * (low + high)
        edge = (value - bottom < 1e-6) | (top - value < 1e-6)
        outside[0] = outside[0] | edge
        return value

    def servo(vsg_pb, v_y, vcm, part, near=None):
        """S and G of the servo loop, by bisection on S: at each S the pair takes its
        part of the tail's current, which sets its VSG and so G, and the servo nfet MG
        (gate S, drain G) must sink what MPG feeds G. Below 10 mV on G, MG's current
        falls in proportion to its VDS. After the first pass the search keeps within
        WINDOW of the last pass's S."""
        table, it, il, iw, fingers = looked["M1B"]
        low_gate, high_gate = span(table, "vgs")
        floor = span(looked["MG"][0], "vds")[0]
        low = np.full(np.shape(v_y), floor)
        high = np.full(np.shape(v_y), vdd - floor)
        steps = BISECTIONS
        if near is not None:
            low, high = np.maximum(low, near - WINDOW), np.minimum(high, near + WINDOW)
            steps = NEAR_BISECTIONS
        for _ in range(steps):
            v_s = 0.5 * (low + high)
            i_b = part * held_current(looked, "MT", vsg_pb, vdd - v_s)
            vds, vsb = np.clip(v_s - v_y, *span(table, "vds")), np.clip(vcm - v_s, *span(table, "vsb"))
            vsg = table.vgs_at(np.maximum(i_b / fingers, 1e-18), it, il, iw, vds, vsb)
            edge = np.where(i_b / fingers > table.look("id", it, il, iw, high_gate, vds, vsb), high_gate, low_gate)
            v_g = v_s - np.where(np.isnan(vsg), edge, vsg)
            sink = triode_current(looked, "MG", v_s, v_g)
            feed = held_current(looked, "MPG", vsg_pb, vdd - v_g)
            above = sink > feed
            high = np.where(above, v_s, high)
            low = np.where(above, low, v_s)
        v_s = 0.5 * (low + high)
        i_b = part * held_current(looked, "MT", vsg_pb, vdd - v_s)
        v_g = v_s - gate("M1B", i_b, v_s - v_y, vcm - v_s)
        held(v_g, -np.inf, vdd - floor)
        held(v_s, floor + 1e-6, vdd - floor - 1e-6)
        return v_s, v_g

    vcm = np.asarray(vcm, dtype=float)
    shape = np.broadcast_shapes(np.shape(vcm), np.shape(sizes.cc_side),
                                *(np.shape(sizes[name]["fingers"]) for name in looked))
    ones = np.ones(shape)
    vcm = vcm * ones

    # reference diode, then the pfet bias diode that MNB feeds
    v_ref = diode("MNR", iref * ones)
    vsg_pb = 0.3 * ones
    i_pb = iref * sizes["MNB"]["fingers"] / sizes["MNR"]["fingers"] * ones
    for _ in range(8):
        vsg_pb = diode("MPB", i_pb)
        i_pb = current("MNB", v_ref, vdd - vsg_pb)
    chain = outside[0]

    # tail, servo, pair, mirror and output stage, passed over until settled
    v_s, v_g, v_y, v_x, vsg_z = 0.3 * ones, 0.15 * ones, 0.2 * ones, 0.2 * ones, 0.25 * ones
    share, part, first = 0.5 * ones, 0.5 * ones, True
    # A candidate is frozen at the pass in which it settles, so that its point does not
    # depend on the others of its batch, which may take more passes
    frozen, state = np.zeros(shape, dtype=bool), None
    for _ in range(PASSES):
        # a pass marks only what lies outside the tables in that pass
        outside[0] = chain
        before = np.stack([v_s, v_g, v_y, v_x, vsg_z])
        v_s, v_g = servo(vsg_pb, v_y, vcm, part, None if first else v_s)
        first = False
        i_t = current("MT", vsg_pb, vdd - v_s)
        i_g = current("MPG", vsg_pb, vdd - v_g)

        # the mirror splits the tail less MC's current; share is the diode's part
        i_c = current("MC", v_x, v_y)
        v_y = gate("M3", (i_t - i_c) * share, v_y)
        i_3 = current("M3", v_y, v_y)
        i_4 = current("M4", v_y, v_x)
        share = i_3 / (i_3 + i_4)
        i_b = i_3 + i_c
        part = i_b / i_t
        vsg_1 = gate("M1B", i_b, v_s - v_y, vcm - v_s)

        i_f = current("MF", v_y, vdd - vsg_z)
        vsg_z = diode("MZ", i_f)
        i_o = current("MO", vsg_z, vdd - vcm)
        i_l = current("MPO", vsg_pb, vdd - vcm)
        v_x = gate("M2", i_o + i_l, vcm)
        with np.errstate(invalid="ignore"):
            change = np.max(np.abs(np.stack([v_s, v_g, v_y, v_x, vsg_z]) - before), axis=0)

        now = (v_s, v_g, v_y, v_x, vsg_z, share, part, i_t, i_g, i_c, i_3, i_4, i_b, vsg_1, i_f, i_o,
               i_l, outside[0])
        state = now if state is None else tuple(np.where(frozen, kept, value)
                                                 for kept, value in zip(state, now))
        frozen = frozen | (change < SETTLED)
        (v_s, v_g, v_y, v_x, vsg_z, share, part, i_t, i_g, i_c, i_3, i_4, i_b, vsg_1, i_f, i_o,
         i_l, _) = state
        if np.all(frozen):
            break

    point = Point()
    outside[0] = np.zeros(shape, dtype=bool) | state[-1]
    point.converged = frozen
    point.inside = ~outside[0]
    point.settled = frozen & ~outside[0]
    i_a = i_4
    vsg_1a = gate("M1A", i_a, v_s - v_x, vcm - v_s)
    point.nodes = {"IREF": v_ref, "PB": vdd - vsg_pb, "S": v_s, "G": v_g, "X": v_x, "Y": v_y,
                   "Z": vdd - vsg_z, "OUT": vcm, "INP": vcm, "INN": vcm}

    _device(point, "MNR", iref * ones, v_ref, v_ref, 0 * ones)
    _device(point, "MNB", i_pb, v_ref, vdd - vsg_pb, 0 * ones)
    _device(point, "MPB", i_pb, vsg_pb, vsg_pb, 0 * ones)
    _device(point, "MT", i_t, vsg_pb, vdd - v_s, 0 * ones)
    _device(point, "MPG", i_g, vsg_pb, vdd - v_g, 0 * ones)
    _device(point, "MG", i_g, v_s, v_g, 0 * ones)
    _device(point, "M1A", i_a, vsg_1a, v_s - v_x, vcm - v_s)
    _device(point, "M1B", i_b, vsg_1, v_s - v_y, vcm - v_s)
    _device(point, "M3", i_3, v_y, v_y, 0 * ones)
    _device(point, "M4", i_4, v_y, v_x, 0 * ones)
    _device(point, "MF", i_f, v_y, vdd - vsg_z, 0 * ones)
    _device(point, "MC", i_c, v_x, v_y, 0 * ones)
    _device(point, "MZ", i_f, vsg_z, vsg_z, 0 * ones)
    _device(point, "MO", i_o, vsg_z, vdd - vcm, 0 * ones)
    _device(point, "MPO", i_l, vsg_pb, vdd - vcm, 0 * ones)
    _device(point, "M2", i_o + i_l, v_x, vcm, 0 * ones)

    # the supply carries the reference and every branch that a pfet feeds
    point.supply = iref + i_pb + i_t + i_g + i_f + i_o + i_l
    point.looked = looked
    return point


def size_model(name):
    return next(device.model for device in DEVICES if device.name == name)


def small_signal(point, name, quantities=("gm", "gmb", "gds", "cgg", "cgd", "cdd")):
    """Small-signal values of a device at its bias, all fingers together, in S and F.
    Below the tables' least VDS (the servo nfet MG at the slow-pfet corners) a device is
    in deep triode, where the operating point takes its current in proportion to its
    VDS: its values are read at the least VDS, which scales gm with the current, and
    its output conductance is its current over its VDS."""
    table, it, il, iw, fingers = point.looked[name]
    bias = point.bias[name]
    floor = table.axes["vds"][0]
    vds = np.asarray(bias["vds"], dtype=float)
    args = (it, il, iw, bias["vgs"], np.maximum(vds, floor), bias["vsb"])
    per_finger = {}
    per_current = {"gm": "gm_id", "gmb": "gmb_id", "gds": "gds_id"}
    for quantity in quantities:
        if quantity in per_current:
            per_finger[quantity] = table.look(per_current[quantity], *args) * bias["id"]
            if quantity == "gds":
                triode = np.asarray(bias["id"]) / np.maximum(vds, 1e-9)
                per_finger[quantity] = np.where(vds < floor, triode, per_finger[quantity])
        elif quantity in ("cgg", "cgd", "cdd", "cgs", "cbs", "capbs", "capbd"):
            per_finger[quantity] = table.look(quantity, *args) * fingers * 1e-15
        elif quantity in ("sid_thermal", "sid_flicker"):
            per_finger[quantity] = table.look(quantity, *args) * fingers
        else:
            per_finger[quantity] = table.look(quantity, *args)
    return per_finger


def latch_curve(point, mc_scale=1.0, steps=LATCH_STEPS):
    """X forced from its balanced value up to S, the highest that it can reach, with S
    and INN held: the open loop's first stage, whose output X is free once OUT has
    reached a rail. At each X the tail's current splits over the pair by their VSD at
    their balanced VSG, Y settles where its diode M3 and the cross-coupled MC (its current
    times mc_scale) take what M1B gives, and the mirror output M4 sinks from X at that
    Y. Returns the forced X values (first axis) and the current that pulls X back down,
    M4's less M1A's; a second DC solution lies where it reaches zero. Below the tables'
    least VDS a current falls in proportion to VDS."""
    looked = point.looked

    def current(name, vgs, vds, vsb=0.0):
        return triode_current(looked, name, vgs, vds, vsb)

    v_s, x_0 = point.nodes["S"], point.nodes["X"]
    i_t = point.bias["MT"]["id"]
    # each side keeps its balanced VSG, which stands for INN at the follower's point
    a, b = point.bias["M1A"], point.bias["M1B"]
    fractions = (np.arange(steps) / steps).reshape((-1,) + (1,) * np.ndim(x_0))
    v_x = x_0 + (v_s - x_0) * fractions

    def split(v_y):
        """M1A's part of the tail's current"""
        i_a = current("M1A", a["vgs"], v_s - v_x, a["vsb"])
        i_b = current("M1B", b["vgs"], v_s - v_y, b["vsb"])
        return i_t * i_a / np.maximum(i_a + i_b, 1e-30)

    low = np.zeros(np.shape(v_x))
    high = np.ones(np.shape(v_x)) * v_s
    for _ in range(LATCH_BISECTIONS):
        v_y = 0.5 * (low + high)
        left = i_t - split(v_y) - current("M3", v_y, v_y) - mc_scale * current("MC", v_x, v_y)
        high = np.where(left < 0, v_y, high)
        low = np.where(left < 0, low, v_y)
    v_y = 0.5 * (low + high)
    return v_x, current("M4", v_y, v_x) - split(v_y)

