"""gm/ID table lookup"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from aitsizer.gmid.sweep import TABLES, TableError, table_path

AXES = ("temp", "length", "width", "vsb", "vds", "vgs")

# stored arrays and the drain axis each one is on
STORED = {
    "id": "vds", "gm_id": "vds", "gmb_id": "vds", "gds_id": "vds",
    "cgg": "vds_coarse", "cgs": "vds_coarse", "cgd": "vds_coarse", "cdd": "vds_coarse",
    "cbs": "vds_coarse", "capbs": "vds_coarse", "capbd": "vds_coarse",
    "vth": "vds_coarse", "sid_thermal": "noise_vds", "sid_flicker": "noise_vds",
}

# quantities made from the stored ones
DERIVED = ("gm", "gmb", "gds", "gm_gds", "id_w", "ft")


class OutsideTable(LookupError):
    pass


class Table:
    """One device at one corner: per-finger quantities over temperature, L, finger
    width, VSB, VDS and VGS, with the device's own signs (a pfet's VSG, VSD and VBS)"""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path}: run make tables")
        try:
            with np.load(path) as data:
                self.meta = json.loads(str(data["meta"]))
                self.arrays = {name: data[name].astype(np.float64) for name in STORED}
                self.axes = {name: data[name].astype(np.float64) for name in
                             ("temp", "length", "width", "vsb", "vds", "vgs", "vds_coarse",
                              "noise_vds", "noise_vsb")}
        except (OSError, KeyError, ValueError) as error:
            raise TableError(f"{path}: not a table ({error})") from error
        self.path = path
        self.device = self.meta["device"]
        self.corner = self.meta["corner"]
        self._interpolators = {}

    def _axes_for(self, name):
        drain = STORED[name]
        bulk = "noise_vsb" if drain == "noise_vds" else "vsb"
        return ("temp", "length", "width", bulk, drain, "vgs")

    def _interpolator(self, name):
        if name not in self._interpolators:
            axes = [self.axes[axis] for axis in self._axes_for(name)]

            # L and finger width on a log scale, so a current that scales with W/L
            # interpolates exactly; currents and noise on a log scale too
            axes[1] = np.log(axes[1])
            axes[2] = np.log(axes[2])
            values = self.arrays[name]
            if name in ("id", "sid_thermal", "sid_flicker"):
                values = np.log(values)
            self._interpolators[name] = RegularGridInterpolator(axes, values, method="linear")
        return self._interpolators[name]

    def _check(self, name, point):
        for axis, value in zip(self._axes_for(name), point):
            grid = self.axes[axis]
            low, high = grid.min(), grid.max()
            values = np.atleast_1d(value)
            outside = (values < low - 1e-9) | (values > high + 1e-9) | ~np.isfinite(values)
            if np.any(outside):
                bad = values[outside][0]
                label = {"noise_vsb": "vsb", "noise_vds": "vds", "vds_coarse": "vds"}.get(axis, axis)
                raise OutsideTable(
                    f"{self.device} {self.corner}: {label} = {bad:g} is outside the table "
                    f"({low:g} to {high:g}) for {name}")

    def _stored(self, name, temp, length, width, vgs, vds, vsb):
        point = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in
                                      (temp, length, width, vsb, vds, vgs)))
        self._check(name, point)
        shape = point[0].shape
        columns = [column.ravel() for column in point]
        columns[1] = np.log(columns[1])
        columns[2] = np.log(columns[2])
        values = self._interpolator(name)(np.stack(columns, axis=-1))
        if name in ("id", "sid_thermal", "sid_flicker"):
            values = np.exp(values)
        values = values.reshape(shape)
        return values if shape else float(values)

    def look(self, name, temp, length, width, vgs, vds, vsb=0.0):
        """A quantity per finger at a bias; arrays broadcast"""
        bias = (temp, length, width, vgs, vds, vsb)
        if name in STORED:
            return self._stored(name, *bias)
        if name in ("gm", "gmb", "gds"):
            return self._stored(f"{name}_id", *bias) * self._stored("id", *bias)
        if name == "gm_gds":
            return self._stored("gm_id", *bias) / self._stored("gds_id", *bias)
        if name == "id_w":
            return self._stored("id", *bias) / np.asarray(width, dtype=float)
        if name == "ft":
            gm = self._stored("gm_id", *bias) * self._stored("id", *bias)
            return gm / (2 * math.pi * self._stored("cgg", *bias) * 1e-15)
        raise OutsideTable(f"no quantity {name}; known: {', '.join((*STORED, *DERIVED))}")

    def at_gm_id(self, gm_id, temp, length, width, vds, vsb=0.0):
        """VGS, ID/W, gm/gds, gmb/ID and fT where gm/ID equals the target.

        gm/ID falls from weak into strong inversion, but leakage pulls it down again
        near VGS 0, so the crossing is taken on the falling side, searched from the
        top of the gate axis.
        """
        gates = self.axes["vgs"]
        curve = self.look("gm_id", temp, length, width, gates, vds, vsb)
        if gm_id > curve.max():
            raise OutsideTable(
                f"{self.device} {self.corner}: gm/ID {gm_id:g} /V is above the largest in the "
                f"table ({curve.max():.3g} /V at L {length:g} um, W {width:g} um, VDS {vds:g} V, "
                f"VSB {vsb:g} V, {temp:g} C)")
        if gm_id < curve[-1]:
            raise OutsideTable(
                f"{self.device} {self.corner}: gm/ID {gm_id:g} /V needs a VGS above the table's "
                f"{gates[-1]:g} V (least {curve[-1]:.3g} /V)")

        # highest grid step where the curve crosses the target
        index = len(gates) - 1
        while curve[index - 1] < gm_id:
            index -= 1
        low, high = gates[index - 1], gates[index]
        if curve[index] == gm_id:
            vgs = high
        else:
            vgs = brentq(lambda gate: self.look("gm_id", temp, length, width, gate, vds, vsb) - gm_id,
                         low, high, xtol=1e-7)
        return {
            "vgs": float(vgs),
            "gm_id": float(gm_id),
            "id_w": self.look("id_w", temp, length, width, vgs, vds, vsb),
            "gm_gds": self.look("gm_gds", temp, length, width, vgs, vds, vsb),
            "gmb_id": self.look("gmb_id", temp, length, width, vgs, vds, vsb),
            "ft": self.look("ft", temp, length, width, vgs, vds, vsb),
        }


def load_table(device, corner, folder=TABLES):
    return Table(table_path(device, corner, folder))
