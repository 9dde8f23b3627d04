"""Specifications that no sizing can meet, found before the search"""

import math

import numpy as np

from aitsizer.gmid.table import load_table
from aitsizer.size.spec import SpecError
from aitsizer.size.topology import NFET, PFET

# units of the rows that the bounds read
HERTZ = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6}
AMPERES = {"nA": 1e-9, "uA": 1e-6, "mA": 1e-3}


class Reach:
    """What the gm/ID tables of a specification's process corners cover"""

    def __init__(self, processes, folder):
        self.gate = math.inf
        self.drain = math.inf
        self.gm_id = 0.0
        for process in sorted(set(processes)):
            for device in (NFET, PFET):
                table = load_table(device, process, folder)
                self.gate = min(self.gate, float(table.axes["vgs"][-1]))
                self.drain = min(self.drain, float(table.axes["vds"][-1]))
                self.gm_id = max(self.gm_id, float(np.nanmax(table.arrays["gm_id"])))

    @property
    def supply(self):
        """The largest supply whose every VGS and VDS lies inside the tables"""
        return min(self.gate, self.drain)


def _value(row, units, what):
    if row.unit not in units:
        raise SpecError(f"row {row.name}: unit {row.unit!r} is not one of {', '.join(units)}")
    return row.limit() * units[row.unit]


def refusals(spec, reach):
    """Why no sizing can meet spec, one message a reason; empty when none is found"""
    found = []

    # supplies past the tables
    for corner in spec.corners:
        if corner.vdd > reach.supply + 1e-9:
            found.append(f"corner {corner.name}: VDD {corner.vdd:g} V lies past the gm/ID tables, "
                         f"whose VGS and VDS reach {reach.supply:g} V; sweep the tables wider "
                         f"(aitsizer/gmid/grid.toml) to size at this supply")

    # current left over after the reference
    iref = spec.condition("iref")
    current = _value(spec.rows["supply_current"], AMPERES, "supply current")
    if current <= iref:
        found.append(f"row supply_current: at most {current * 1e6:g} uA leaves nothing beyond "
                     f"the reference's {iref * 1e9:g} nA")
        return found

    # Every output device together carries at most the current left after the
    # reference, so the output transconductance is at most the tables' largest gm/ID
    # times that current. With the second pole near gm/CL above the unity-gain frequency,
    # as the phase margin needs, GBW cannot exceed gm / (2 pi CL).
    cl = spec.condition("cl")
    gbw = _value(spec.rows["gbw"], HERTZ, "GBW")
    gm = reach.gm_id * (current - iref)
    bound = gm / (2 * math.pi * cl)
    if gbw > bound:
        found.append(f"row gbw: at least {gbw / 1e3:g} kHz lies above {bound / 1e3:.4g} kHz, "
                     f"the most that gm / (2 pi CL) allows: the tables' largest gm/ID, "
                     f"{reach.gm_id:.4g} /V, times the supply current less the reference, "
                     f"{(current - iref) * 1e6:.4g} uA, into CL {cl * 1e12:g} pF")
    return found
