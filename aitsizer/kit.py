"""Process kit"""

import os
from pathlib import Path

KITS = ("sky130",)


class KitError(ValueError):
    pass


def check_kit(name):
    if name not in KITS:
        raise KitError(
            f"unknown process kit '{name}': aitsizer supports {', '.join(KITS)} only")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no sky130A")
    return path


def combined_library():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def xschemrc():
    return pdk_root() / "libs.tech" / "xschem" / "xschemrc"


# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "prbndry": (235, 4),
}

# Design rules in um, with margins where the two decks disagree
RULES = {
    "grid": 0.005,
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_endcap": 0.13,
    "licon": 0.17,
    "licon_space": 0.17,
    "licon_gate": 0.055,
    "diff_licon": 0.06,
    "tap_licon": 0.12,
    "poly_licon": 0.05,
    "poly_licon_end": 0.08,
    "licon_diff_poly": 0.19,
    "licon_pdiff_poly": 0.235,
    "npc_licon": 0.1,
    "npc_width": 0.27,
    "li_width": 0.17,
    "li_space": 0.17,
    "li_licon_end": 0.08,
    "mcon": 0.17,
    "mcon_space": 0.19,
    "met1_mcon": 0.03,
    "met1_mcon_end": 0.06,
    "met1_width": 0.14,
    "met1_space": 0.14,
    "via1": 0.15,
    "via1_space": 0.17,
    "met1_via1": 0.055,
    "met1_via1_end": 0.085,
    "met2_via1": 0.055,
    "met2_via1_end": 0.085,
    "met2_width": 0.14,
    "met2_space": 0.14,
    "via2": 0.2,
    "via2_space": 0.2,
    "met2_via2": 0.04,
    "met2_via2_end": 0.085,
    "met3_via2": 0.065,
    "met3_width": 0.3,
    "met3_space": 0.3,
    "via3": 0.2,
    "via3_space": 0.2,
    "met3_via3": 0.06,
    "met3_via3_end": 0.09,
    "met4_via3": 0.065,
    "met4_width": 0.3,
    "met4_space": 0.3,
    "capm_met3": 0.14,
    "capm_via3": 0.14,
    "capm_space": 0.84,
    "tap_pdiff": 0.27,
    "nwell_pdiff": 0.18,
    "nwell_tap": 0.18,
    "nwell_space": 1.27,
    "nwell_width": 0.84,
    "implant": 0.125,
    "implant_width": 0.38,
    "lvtn_gate": 0.18,
    "lvtn_width": 0.38,
    "diff_ext": 0.25,
    "fet_width_min": 0.42,
    "nfet_l_min": 0.15,
    "pfet_l_min": 0.35,
    "fet_l_max": 10.0,
    # Magic's LU.2 and LU.3 reach 15 um from a tap contact; an island's ring reaches
    # the middle of a row up to about 26.7 um wide, so 25 um keeps a margin
    "fet_width_max": 25.0,
    "tap_reach": 15.0,
}

# cap_mim_m3_1 at tt: area and perimeter terms
MIM_DENSITY_FF_UM2 = 2.0
MIM_PERIMETER_FF_UM = 0.15


def mim_capacitance_ff(width, length):
    return MIM_DENSITY_FF_UM2 * width * length + MIM_PERIMETER_FF_UM * 2 * (width + length)
