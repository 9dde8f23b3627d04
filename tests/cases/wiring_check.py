"""Second simulation of the sizer's wiring allowances: the ota_mmzcc schematic with the
allowances of its sizes added as capacitors, against the model's figures"""

# Writes build/wired/ota_mmzcc.spice, the netlist of make netlist with one capacitor a
# node and coupling of evaluate.cell_wiring before its .ends, and prints the model's
# worst GBW (Cc at its high MIM corner) and phase margin (Cc at its low MIM corner)
# with the wiring at the corners of tests/cases/wiring_check.toml. Usage, from the
# repository's root, after make netlist benches:
#     python3 tests/cases/wiring_check.py
#     signoff run tests/cases/wiring_check.toml --only spec -j 4
# Sizing, "Parasitic allowances from extraction" holds both.

import json
import sys
from pathlib import Path

import numpy as np

from aitsizer.gmid.sweep import TABLES
from aitsizer.size.evaluate import cell_wiring
from aitsizer.size.optimise import Sizer, single
from aitsizer.size.spec import DEFAULT, read

SIZES = Path("designs/ota_mmzcc/sizes.json")
SOURCE = Path("build/netlist/ota_mmzcc.spice")
WIRED = Path("build/wired/ota_mmzcc.spice")
# corners of the specification that the check runs, the worst of the sizing's model
CORNERS = ("tt_0c", "ss_0c", "sf_0c")


def capacitors(wiring):
    """One SPICE capacitor a figure: a node to VSS, or a coupling between two nodes"""
    lines = []
    for name, value in wiring.items():
        value = float(np.ravel(value)[0])
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"wiring {name} is {value}")
        a, _, b = name.partition("-")
        lines.append(f"Cwire_{a}{b} {a} {b or 'VSS'} {value:.4e}")
    return lines


def wired(text, lines):
    """The netlist with lines put before the .ends of ota_mmzcc, which must be there once"""
    found = text.split("\n.ends")
    if ".subckt ota_mmzcc " not in text or len(found) != 2:
        raise ValueError("the netlist holds no single ota_mmzcc subcircuit")
    return found[0] + "\n* wiring allowances, written by tests/cases/wiring_check.py\n" + \
        "\n".join(lines) + "\n.ends" + found[1]


def main():
    entry = json.loads(SIZES.read_text())
    sizes = single(entry)
    WIRED.parent.mkdir(parents=True, exist_ok=True)
    WIRED.write_text(wired(SOURCE.read_text(), capacitors(cell_wiring(sizes))))
    print(f"wrote {WIRED}")
    spec = read(DEFAULT)
    sizer = Sizer(spec, TABLES, log=lambda *args: None)
    vcms = sizer.evaluator.vcm_all
    result = sizer.evaluator.evaluate(sizes, vcms, predict=True)
    for corner in CORNERS:
        figures = result.figures[corner]
        gbw = np.ravel(figures["gbw_khz_high_cc"])
        pm = np.ravel(figures["pm_deg_low_cc"])
        for vcm, g, p in zip(vcms, gbw, pm):
            print(f"model {corner} VCM {vcm:g}: GBW {g:.2f} kHz at the high MIM corner, "
                  f"PM {p:.2f} deg at the low MIM corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
