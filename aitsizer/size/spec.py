"""Specification rows that the sizer reads"""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT = Path("signoff/ota_mmzcc.limits.toml")

# rows the sizer holds as constraints, and the figure each one must carry
CONSTRAINED = {
    "dc_gain": "openloop.gain_db",
    "gbw": "openloop.gbw_khz",
    "phase_margin": "loop.pm_deg",
    "supply_current": "loop.idd_ua",
    "area": "ota_mmzcc.area_um2",
}
NEEDED = ("dc_gain", "gbw", "phase_margin", "supply_current")

# stretch rows that the sizer predicts, constraints only under --stretch
PREDICTED = {
    "area_small": "ota_mmzcc.area_um2",
    "noise": "noise.vn_1k_uv",
    "offset_sigma": "offset.vos_mv",
}

# rows that only a bench or a later step measures
MEASURED = ("predicted_gbw", "predicted_pm", "predicted_gain", "lookup_gmid",
            "lookup_current_density", "lookup_intrinsic_gain", "lookup_gmbid", "cmrr",
            "cmrr_mismatch", "psrr", "psrr_vss", "swing_low", "swing_high", "slew_rise",
            "slew_fall", "settling", "input_current")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    vcm: tuple = ()
    cl: float = None
    iref: float = None
    corners: tuple = ()

    def limit(self):
        return self.low if self.low is not None else self.high


@dataclass
class Spec:
    path: Path
    corners: list
    rows: dict = field(default_factory=dict)

    def vcms(self, names):
        values = sorted({vcm for name in names for vcm in self.rows[name].vcm})
        return tuple(values)

    def condition(self, key):
        """The one value of cl or iref that every constrained row shares"""
        values = {getattr(self.rows[name], key) for name in NEEDED}
        values.discard(None)
        if len(values) != 1:
            raise SpecError(f"{self.path}: the rows {', '.join(NEEDED)} must share one {key}, "
                            f"found {sorted(values) or 'none'}")
        return values.pop()


def number(text, what):
    """A value such as 15p or 50n"""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*([fpnumk]?)\s*", str(text), re.I)
    if not match:
        raise SpecError(f"{what} = {text!r} is not a number with an SI prefix")
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


def read(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no limits file {path}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not TOML: {error}") from error

    # corners
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]),
                                  number(entry["vdd"], "vdd"), number(entry["temp"], "temp")))
        except KeyError as error:
            raise SpecError(f"{path}: a corner has no {error.args[0]}") from error
    if not corners:
        raise SpecError(f"{path} has no [[corner]]")

    # rows, each known to the sizer
    spec = Spec(path, corners)
    unknown = []
    for entry in data.get("spec", []):
        name = entry.get("name")
        if name in CONSTRAINED or name in PREDICTED:
            expected = CONSTRAINED.get(name) or PREDICTED[name]
            if entry.get("figure") != expected:
                raise SpecError(f"{path}: row {name} has figure {entry.get('figure')!r}, "
                                f"which the sizer predicts as {expected}")
        elif name not in MEASURED:
            unknown.append(str(name))
            continue
        at = entry.get("at", {})
        vcm = at.get("vcm", [])
        vcm = tuple(number(value, "vcm") for value in (vcm if isinstance(vcm, list) else [vcm]))
        spec.rows[name] = Row(
            name, entry.get("figure", ""),
            low=number(entry["min"], "min") if "min" in entry else None,
            high=number(entry["max"], "max") if "max" in entry else None,
            unit=entry.get("unit", ""), stretch=bool(entry.get("stretch", False)), vcm=vcm,
            cl=number(at["cl"], "cl") if "cl" in at else None,
            iref=number(at["iref"], "iref") if "iref" in at else None,
            corners=tuple(entry.get("corners", ())))
    if unknown:
        raise SpecError(f"{path}: the sizer does not know the row(s) {', '.join(unknown)}")
    missing = [name for name in NEEDED if name not in spec.rows]
    if missing:
        raise SpecError(f"{path}: the sizer needs the row(s) {', '.join(missing)}")
    for name in NEEDED:
        row = spec.rows[name]
        if row.limit() is None or not row.vcm:
            raise SpecError(f"{path}: row {name} needs a limit and at least one vcm")
    return spec
