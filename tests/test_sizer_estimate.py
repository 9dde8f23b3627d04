"""Sizer figures against closed-form estimates"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from aitsizer.gmid.sweep import TABLES
from aitsizer.size.evaluate import model_values
from aitsizer.size.fastlook import Corner
from aitsizer.size.op import solve
from aitsizer.size.optimise import single
from aitsizer.size.response import dc_gain, respond
from aitsizer.size.spec import DEFAULT, read
from aitsizer.size.topology import NFET, PFET

# the written sizing of make size
CASE = Path("designs/ota_mmzcc/sizes.json")
CORNER = "tt_0c"
VCM = 0.25

# tolerances, estimate against the sizer
GAIN_DB = 0.5
GBW = 0.10
GBW_TEXTBOOK = 0.30
OUTPUT_POLE = 0.15


@pytest.fixture(scope="module")
def values():
    """Model values of the candidate at CORNER and VCM, as plain floats"""
    spec = read(DEFAULT)
    corner = next(corner for corner in spec.corners if corner.name == CORNER)
    tables = Corner(corner.process, TABLES, (NFET, PFET))
    sizes = single(json.loads(CASE.read_text()))
    point = solve(tables, corner.temp, corner.vdd, spec.condition("iref"), np.asarray([VCM]), sizes)
    assert np.all(point.settled)
    found = model_values(point, sizes, spec.condition("cl"))
    print(f"{CASE.name} at {CORNER}, VCM {VCM:g} V: gmb1 {float(np.ravel(found['gmb1'])[0]) * 1e9:.1f} nS, "
          f"gm2 {float(np.ravel(found['gm2'])[0]) * 1e6:.3f} uS, Cc {float(np.ravel(found['cc'])[0]) * 1e12:.3f} pF")
    return {name: float(np.ravel(value)[0]) for name, value in found.items()}


def estimate(v):
    """DC gain (dB), GBW (Hz) and output pole (Hz) in closed form"""
    # X's conductance, less the part that MC returns through the mirror
    returned = v["gmc"] * v["gmm"] / (v["gmm"] + v["gds1"] + v["gdsm"] + v["gdsc"])
    g_x = v["gds1"] + v["gdsm"] - returned
    g_out = v["gds2"] + v["gdsl"] + v["gdso"]

    # The feed-forward current reaches OUT in proportion to the input, not to X: the
    # input moves Y by gmb1 / (2 gmm), MF turns that into a current, and MZ and MO
    # mirror it.
    g_forward = v["gmb1"] / (2 * v["gmm"]) * v["gmf"] * v["gmo"] / v["gmz"]
    gain = v["gmb1"] / g_x * v["gm2"] / g_out + g_forward / g_out

    # node capacitances: M2's gate-drain capacitance and the wiring from X to OUT
    # taken into Cc, the wiring from X to Y and to S counted whole on X
    miller = v["cc"] + v["cgd2"] + v["cwxo"]
    c_x = (v["cgd1"] + v["cbd1"] + v["cddm"] + v["cgg2"] - v["cgd2"] + v["cggc"]
           + v["cbot"] + v["cwx"] + v["cwxy"] + v["cwxs"])
    c_out = v["cl"] + v["cwo"] + v["cdd2"] - v["cgd2"] + v["cddl"] + v["cddo"]

    # Pole splitting: past the dominant pole, Cc and C_X divide OUT onto X, so M2 loads
    # OUT with gm2 Cc / (Cc + C_X), across C_out plus Cc in series with C_X. This is
    # gm2 Cc / (C_X C_out + Cc (C_X + C_out)). C_X is about as large as Cc here, so
    # the divider must not be dropped.
    divider = miller / (miller + c_x)
    output = v["gm2"] * divider / (c_out + c_x * miller / (c_x + miller))

    # unity gain of gmb1 / (s Cc), and of the same rolled off by the output pole
    textbook = v["gmb1"] / miller
    ratio = (textbook / output) ** 2
    unity = textbook * math.sqrt((math.sqrt(1 + 4 * ratio) - 1) / (2 * ratio))
    return {"gain_db": 20 * math.log10(gain), "gbw_hz": unity / (2 * math.pi),
            "gbw_textbook_hz": textbook / (2 * math.pi), "output_pole_hz": output / (2 * math.pi)}


def sizer_figures(v):
    response = respond(v)
    # a pole that a zero cancels, as the servo's common-mode loop gives, does not
    # show in the differential response
    poles, zeros = np.ravel(response.poles), np.ravel(response.zeros)
    shown = [pole for pole in poles if np.min(np.abs(zeros - pole)) > 0.01 * abs(pole)]
    second = sorted(shown, key=abs)[1]
    return {"gain_db": float(20 * np.log10(np.abs(dc_gain(v)))),
            "gbw_hz": float(response.gbw_hz()), "output_pole_hz": abs(second) / (2 * math.pi)}


def errors(estimated, sizer):
    """Each estimate's error against the sizer's figure: dB for the gain, relative
    otherwise; both GBW estimates go against the one GBW of the sizer"""
    return {"gain_db": estimated["gain_db"] - sizer["gain_db"],
            "gbw_hz": estimated["gbw_hz"] / sizer["gbw_hz"] - 1,
            "gbw_textbook_hz": estimated["gbw_textbook_hz"] / sizer["gbw_hz"] - 1,
            "output_pole_hz": estimated["output_pole_hz"] / sizer["output_pole_hz"] - 1}


LIMITS = {"gain_db": GAIN_DB, "gbw_hz": GBW, "gbw_textbook_hz": GBW_TEXTBOOK, "output_pole_hz": OUTPUT_POLE}


def test_figures_match_the_estimate(values):
    estimated, sizer = estimate(values), sizer_figures(values)
    off = errors(estimated, sizer)
    print(f"DC gain {estimated['gain_db']:.2f} dB against {sizer['gain_db']:.2f} dB ({off['gain_db']:+.2f} dB)")
    print(f"GBW with the output pole {estimated['gbw_hz'] / 1e3:.3f} kHz against "
          f"{sizer['gbw_hz'] / 1e3:.3f} kHz ({off['gbw_hz'] * 100:+.1f} %)")
    print(f"GBW as gmb1 / (2 pi Cc) {estimated['gbw_textbook_hz'] / 1e3:.3f} kHz against "
          f"{sizer['gbw_hz'] / 1e3:.3f} kHz ({off['gbw_textbook_hz'] * 100:+.1f} %)")
    print(f"output pole {estimated['output_pole_hz'] / 1e3:.3f} kHz against "
          f"{sizer['output_pole_hz'] / 1e3:.3f} kHz ({off['output_pole_hz'] * 100:+.1f} %)")
    for name, limit in LIMITS.items():
        assert abs(off[name]) < limit, name


def test_swapped_transconductances_fail(values):
    swapped = dict(values, gmb1=values["gm2"], gm2=values["gmb1"])
    estimated, sizer = estimate(swapped), sizer_figures(values)
    off = errors(estimated, sizer)

    # check both GBW estimates with gmb1 and gm2 exchanged
    for name in ("gbw_hz", "gbw_textbook_hz"):
        print(f"{name} with gmb1 and gm2 swapped: {estimated[name] / 1e3:.3f} kHz against "
              f"{sizer['gbw_hz'] / 1e3:.3f} kHz ({off[name] * 100:+.1f} %)")
        assert abs(off[name]) > LIMITS[name], name
