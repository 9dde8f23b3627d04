"""Device primitives"""

from dataclasses import dataclass, field

from aitsizer.kit import RULES
from aitsizer.layout.draw import cut_positions, cut_row, snap

# Gap between neighbouring gates, which holds one contact column
SD_GAP = 0.30
# Diffusion past the outer gate: licon to gate, licon, diffusion enclosure
SD_END = 0.30


def finger_diffusion(width):
    """Drain and source area (um2) and perimeter (um) of one finger in a row with
    dummies at its ends: half of the diffusion between two gates on each side, as
    Magic extracts it"""
    return round(width * SD_GAP / 2, 6), round(width + SD_GAP, 6)

# Diffusion edge to the gate contact pad above or below it
HEAD_GAP = 0.27
HEAD = 0.33
METAL1_STRIP = 0.26


@dataclass
class MosRow:
    """Geometry of a drawn row of gates, in um"""

    kind: str
    finger_width: float
    length: float
    roles: list
    diff: tuple = ()
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    column_metal: list = field(default_factory=list)
    gate_bar: tuple = ()

    @property
    def active(self):
        return [gate for gate, role in zip(self.gates, self.roles) if role == "active"]

    @property
    def active_centres(self):
        return [gate_centre(gate) for gate in self.active]


def gate_centre(gate):
    """Centre of a gate on the drawing grid.

    A length that is an odd multiple of 5 nm puts the true centre 2.5 nm off grid,
    and contacts centred there would round to uneven sizes, so the contact column
    of such a gate sits 2.5 nm to one side.
    """
    return snap((gate[0] + gate[1]) / 2)


def check_device(kind, finger_width, length):
    r = RULES
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown device kind {kind}")
    if finger_width < r["fet_width_min"] - 1e-9:
        raise ValueError(f"finger width {finger_width} um is below {r['fet_width_min']} um")
    if finger_width > r["fet_width_max"] + 1e-9:
        raise ValueError(f"finger width {finger_width} um is above {r['fet_width_max']} um, "
                         f"where the middle of the row is out of the tap ring's latch-up reach; "
                         f"use more fingers")
    least = r["pfet_l_min"] if kind == "pfet" else r["nfet_l_min"]
    if length < least - 1e-9:
        raise ValueError(f"{kind} L {length} um is below {least} um")
    if length > r["fet_l_max"] + 1e-9:
        raise ValueError(f"{kind} L {length} um is above {r['fet_l_max']} um")
    for value in (finger_width, length):
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"{value} um is off the {r['grid']} um grid")


def mos_row(canvas, kind, finger_width, length, roles, x0=0.0, y0=0.0):
    """One diffusion strip of gates, with every contact column on li1 and met1.

    roles holds 'active' or 'dummy' per gate. Active gates meet in a poly bar above
    the diffusion with a li1 and met1 strip on it; a dummy gate gets its own contact
    below the diffusion, tied on li1 to the columns on both its sides.
    """
    check_device(kind, finger_width, length)
    r = RULES
    width = finger_width
    row = MosRow(kind, finger_width, length, list(roles))
    count = len(roles)

    # diffusion, implant and threshold marker
    diff_x2 = x0 + 2 * SD_END + count * length + (count - 1) * SD_GAP
    row.diff = (x0, y0, snap(diff_x2), y0 + width)
    canvas.rect("diff", *row.diff)
    implant = "psdm" if kind == "pfet" else "nsdm"
    grow = r["implant"]
    canvas.rect(implant, x0 - grow, y0 - grow, diff_x2 + grow, y0 + width + grow)
    marker = r["lvtn_gate"]
    canvas.rect("lvtn", x0 - marker, y0 - marker, diff_x2 + marker, y0 + width + marker)

    # gate positions and contact columns
    half_column = SD_GAP / 2
    x = x0 + SD_END
    row.columns.append(snap(x - half_column))
    for _ in range(count):
        row.gates.append((snap(x), snap(x + length)))
        x += length
        row.columns.append(snap(x + half_column))
        x += SD_GAP

    # contact columns on the diffusion
    licon = r["licon"]
    licon_rows = cut_positions(y0 + r["diff_licon"], y0 + width - r["diff_licon"], licon, r["licon_space"])
    li_bottom = licon_rows[0] - licon / 2 - r["li_licon_end"]
    li_top = licon_rows[-1] + licon / 2 + r["li_licon_end"]
    mcon = r["mcon"]
    mcon_rows = cut_positions(li_bottom, li_top, mcon, r["mcon_space"])
    metal_bottom = mcon_rows[0] - mcon / 2 - r["met1_mcon_end"]
    metal_top = mcon_rows[-1] + mcon / 2 + r["met1_mcon_end"]
    for cx in row.columns:
        for cy in licon_rows:
            canvas.rect("licon", cx - licon / 2, cy - licon / 2, cx + licon / 2, cy + licon / 2)
        canvas.rect("li1", cx - licon / 2, li_bottom, cx + licon / 2, li_top)
        for cy in mcon_rows:
            canvas.rect("mcon", cx - mcon / 2, cy - mcon / 2, cx + mcon / 2, cy + mcon / 2)
        strip = METAL1_STRIP / 2
        canvas.rect("met1", cx - strip, metal_bottom, cx + strip, metal_top)
        row.column_metal.append((cx - strip, metal_bottom, cx + strip, metal_top))

    # gate contact pads above (active) and below (dummy) the diffusion
    head_low = y0 + width + HEAD_GAP
    head_high = head_low + HEAD
    foot_high = y0 - HEAD_GAP
    foot_low = foot_high - HEAD
    endcap = r["poly_endcap"]
    pad = max(length, r["npc_width"])
    for (gx1, gx2), role in zip(row.gates, roles):
        centre = gate_centre((gx1, gx2))
        if role == "active":
            canvas.rect("poly", gx1, y0 - endcap, gx2, head_high)
        else:
            canvas.rect("poly", gx1, foot_low, gx2, y0 + width + endcap)
            pad_x1, pad_x2 = (gx1, gx2) if length >= pad else (centre - pad / 2, centre + pad / 2)
            canvas.rect("poly", pad_x1, foot_low, pad_x2, foot_high)
            _poly_contact(canvas, centre, (foot_low + foot_high) / 2)

    # dummy ties on li1 to the columns beside the gate
    for index, role in enumerate(roles):
        if role != "dummy":
            continue
        left, right = row.columns[index], row.columns[index + 1]
        canvas.rect("li1", left - licon / 2, foot_low, right + licon / 2, foot_high)
        for cx in (left, right):
            canvas.rect("li1", cx - licon / 2, foot_high - 0.01, cx + licon / 2, li_bottom + 0.01)

    # poly bar over the active gates
    runs = _runs(roles, "active")
    if len(runs) > 1:
        raise ValueError("active gates must form one run between the dummies")
    for first, last in runs:
        centres = [gate_centre(row.gates[i]) for i in range(first, last + 1)]
        # widen the bar past the end contacts when the gates are narrower than a licon
        reach = licon / 2 + r["poly_licon"]
        bar_x1 = min(row.gates[first][0], centres[0] - reach)
        bar_x2 = max(row.gates[last][1], centres[-1] + reach)
        canvas.rect("poly", bar_x1, head_low, bar_x2, head_high)
        for cx in centres:
            _poly_contact(canvas, cx, (head_low + head_high) / 2, npc=False)
            canvas.rect("mcon", cx - mcon / 2, (head_low + head_high) / 2 - mcon / 2,
                        cx + mcon / 2, (head_low + head_high) / 2 + mcon / 2)
        npc = r["npc_licon"]
        canvas.rect("npc", centres[0] - licon / 2 - npc, head_low + 0.08 - npc,
                    centres[-1] + licon / 2 + npc, head_high - 0.08 + npc)
        li_x1 = min(bar_x1, centres[0] - licon / 2)
        li_x2 = max(bar_x2, centres[-1] + licon / 2)
        canvas.rect("li1", li_x1, head_low, li_x2, head_high)
        metal_low = (head_low + head_high) / 2 - mcon / 2 - r["met1_mcon_end"]
        metal_high = (head_low + head_high) / 2 + mcon / 2 + r["met1_mcon_end"]
        canvas.rect("met1", centres[0] - mcon / 2 - r["met1_mcon_end"], metal_low,
                    centres[-1] + mcon / 2 + r["met1_mcon_end"], metal_high)
        row.gate_bar = (metal_low, metal_high)

    return row


def _poly_contact(canvas, cx, cy, npc=True):
    r = RULES
    half = r["licon"] / 2
    canvas.rect("licon", cx - half, cy - half, cx + half, cy + half)
    if npc:
        grow = half + r["npc_licon"]
        canvas.rect("npc", cx - grow, cy - grow, cx + grow, cy + grow)


def _runs(roles, wanted):
    runs = []
    start = None
    for index, role in enumerate(roles + [None]):
        if role == wanted and start is None:
            start = index
        elif role != wanted and start is not None:
            runs.append((start, index - 1))
            start = None
    return runs


TAP_WIDTH = 0.41
RING_METAL = 0.33


def tap_ring(canvas, kind, inner):
    """A closed tap ring around the box inner, contacted up to met1.

    Returns the ring's outer box.
    """
    r = RULES
    x1, y1, x2, y2 = inner
    w = TAP_WIDTH
    outer = (x1 - w, y1 - w, x2 + w, y2 + w)
    ox1, oy1, ox2, oy2 = outer
    canvas.ring("tap", outer, w)
    implant = "nsdm" if kind == "n" else "psdm"
    grow = r["implant"]
    canvas.ring(implant, (ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow), w + 2 * grow)
    inset = (w - RING_METAL) / 2
    metal_box = (ox1 + inset, oy1 + inset, ox2 - inset, oy2 - inset)
    canvas.ring("li1", metal_box, RING_METAL)
    canvas.ring("met1", metal_box, RING_METAL)

    # cuts along each side, kept clear of the corners
    licon = r["licon"]
    mcon = r["mcon"]
    for size, space, layer, along_end, corner_gap in (
            (licon, r["licon_space"], "licon", r["tap_licon"], 0.05),
            (mcon, r["mcon_space"], "mcon", inset + r["met1_mcon_end"], 0.07)):
        half = size / 2
        for cy in ((oy1 + y1) / 2, (oy2 + y2) / 2):
            for cx in cut_positions(ox1 + along_end, ox2 - along_end, size, space):
                canvas.rect(layer, cx - half, cy - half, cx + half, cy + half)
        for cx in ((ox1 + x1) / 2, (ox2 + x2) / 2):
            for cy in cut_positions(y1 + corner_gap, y2 - corner_gap, size, space):
                canvas.rect(layer, cx - half, cy - half, cx + half, cy + half)
    return outer


def mim_cap(canvas, width, length, x0=0.0, y0=0.0):
    """cap_mim_m3_1: capm on a met3 bottom plate, via3 array up to a met4 top plate.

    Returns the capm box and the met3 box.
    """
    r = RULES
    if width < 1.0 or length < 1.0:
        raise ValueError("a MIM plate below 1 um is not drawn")
    capm = (x0, y0, snap(x0 + width), snap(y0 + length))
    canvas.rect("capm", *capm)
    edge = r["capm_met3"]
    bottom = (x0 - edge, y0 - edge, capm[2] + edge, capm[3] + edge)
    canvas.rect("met3", *bottom)
    canvas.rect("met4", *capm)
    inset = r["capm_via3"]
    cut_row(canvas, "via3", r["via3"], r["via3_space"] * 4,
            x0 + inset, capm[2] - inset, y0 + inset, capm[3] - inset)
    return capm, bottom
