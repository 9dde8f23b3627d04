"""Vectorised table lookups for the sizer"""

import numpy as np

from aitsizer.gmid.table import STORED, load_table

LOG = ("id", "sid_thermal", "sid_flicker")


class FastTable:
    """A gm/ID table at grid values of temperature, L and finger width, interpolated
    in VSB, VDS and VGS over arrays of any shape.

    Inside the grid it gives what Table.look gives; a point outside it comes back as
    NaN, so that one candidate of a population fails alone. Capacitances and Vth are
    stored from VDS 0.05 V up, and below that they take their value at 0.05 V.
    """

    def __init__(self, device, corner, folder):
        table = load_table(device, corner, folder)
        self.device, self.corner = device, corner
        self.axes = table.axes
        self.arrays = {}
        for name in STORED:
            values = table.arrays[name]
            with np.errstate(divide="ignore"):
                self.arrays[name] = np.log(values) if name in LOG else values

    def index(self, axis, values):
        """Grid index of each value, which must lie on the axis"""
        grid = self.axes[axis]
        values = np.asarray(values, dtype=float)
        position = np.clip(np.searchsorted(grid, values - 1e-9), 0, len(grid) - 1)
        if np.any(np.abs(grid[position] - values) > 1e-9):
            bad = values[np.abs(grid[position] - values) > 1e-9].ravel()[0]
            raise ValueError(f"{self.device} {self.corner}: {axis} {bad:g} is not on the table's grid")
        return position

    @staticmethod
    def _cell(grid, values, clamp=False):
        values = np.asarray(values, dtype=float)
        if clamp:
            values = np.clip(values, grid[0], grid[-1])
        low = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, len(grid) - 2)
        fraction = (values - grid[low]) / (grid[low + 1] - grid[low])
        outside = (values < grid[0] - 1e-12) | (values > grid[-1] + 1e-12) | ~np.isfinite(values)
        return low, np.where(outside, np.nan, fraction)

    def look(self, name, temp, length, width, vgs, vds, vsb):
        """A stored quantity per finger; temp, length and width are grid indices"""
        drain = STORED[name]
        bulk = "noise_vsb" if drain == "noise_vds" else "vsb"
        clamp = drain in ("vds_coarse", "noise_vds")
        temp, length, width, vgs, vds, vsb = np.broadcast_arrays(temp, length, width, vgs, vds, vsb)
        b0, tb = self._cell(self.axes[bulk], vsb)
        d0, td = self._cell(self.axes[drain], vds, clamp)
        g0, tg = self._cell(self.axes["vgs"], vgs)
        array = self.arrays[name]
        total = 0.0
        for db, wb in ((0, 1 - tb), (1, tb)):
            for dd, wd in ((0, 1 - td), (1, td)):
                for dg, wg in ((0, 1 - tg), (1, tg)):
                    total = total + wb * wd * wg * array[temp, length, width, b0 + db, d0 + dd, g0 + dg]
        return np.exp(total) if name in LOG else total

    def vgs_at(self, current, temp, length, width, vds, vsb):
        """VGS at which one finger carries current (A) at VDS and VSB; NaN where the
        current lies outside the table's gate range"""
        temp, length, width, current, vds, vsb = np.broadcast_arrays(temp, length, width, current, vds, vsb)
        b0, tb = self._cell(self.axes["vsb"], vsb)
        d0, td = self._cell(self.axes["vds"], vds)
        array = self.arrays["id"]
        curve = 0.0
        for db, wb in ((0, 1 - tb), (1, tb)):
            for dd, wd in ((0, 1 - td), (1, td)):
                curve = curve + (wb * wd)[..., None] * array[temp, length, width, b0 + db, d0 + dd, :]

        # the log of the current is piecewise linear in VGS, so each segment inverts exactly
        target = np.log(np.asarray(current, dtype=float))
        gates = self.axes["vgs"]
        above = np.sum(curve < target[..., None], axis=-1)
        upper = np.clip(above, 1, len(gates) - 1)
        low = np.take_along_axis(curve, (upper - 1)[..., None], axis=-1)[..., 0]
        high = np.take_along_axis(curve, upper[..., None], axis=-1)[..., 0]
        vgs = gates[upper - 1] + (target - low) / (high - low) * (gates[upper] - gates[upper - 1])
        inside = (above > 0) & (above < len(gates)) & np.isfinite(target)
        return np.where(inside, vgs, np.nan)


class Corner:
    """Both devices' fast tables at one process corner"""

    def __init__(self, process, folder, devices):
        self.tables = {device: FastTable(device, process, folder) for device in devices}

    def __getitem__(self, device):
        return self.tables[device]
