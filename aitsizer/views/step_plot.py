"""Step response plots of ota_mmzcc"""

import io
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from aitsizer.size.predict import PredictError, si_number
from aitsizer.size.spec import DEFAULT, read
from aitsizer.spice import SpiceError, figure, header, run
from aitsizer.views.xschem import XschemError, netlist_bench

GENERATOR = "python -m aitsizer.views.step_plot"
BENCH = Path("benches/step.sch")
OUT = Path("doc/step")
WORK = Path("build/step")
CL = 15e-12
IREF = 50e-9
DPI = 100

# tt_0c, and fs_0c, whose falling edge settles the slowest of the ten corners (202.8 us
# in the runs of 2026-12-25); the least slew rate is ff_0c's falling edge
CORNERS = ("tt_0c", "fs_0c")

DATA = "step.txt"
WRITE = [f"wrdata {DATA} v(out) v(inp)"]
FIGURES = ("sr_rise_v_per_ms", "sr_fall_v_per_ms", "settle_rise_us", "settle_fall_us", "settle_1pct_us")

# relative difference allowed between the bench's figures and those read from the data
LIMIT = 1e-3

# share of the step at the slew points, and the settling band
LOWER = 0.1
UPPER = 0.9
BAND = 0.01

PULSE = re.compile(r"^vinp\s+\S+\s+\S+\s+pulse\s*\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Timing:
    low: float
    high: float
    up: float
    down: float
    end: float


def timing(body):
    """Levels of INP and the times of its edges and of the run's end, from the deck"""
    pulses = PULSE.findall(body)
    trans = TRAN.findall(body)
    if len(pulses) != 1 or len(trans) != 1:
        raise SpiceError(f"the step deck holds {len(pulses)} pulse sources on INP and "
                         f"{len(trans)} tran lines, not one of each")
    words = pulses[0].split()
    if len(words) != 7:
        raise SpiceError(f"INP's pulse has {len(words)} values, not 7: {pulses[0]}")
    try:
        low, high, delay, rise, _, width, _ = (si_number(word, "INP's pulse") for word in words)
        end = si_number(trans[0][1], "the tran line")
    except PredictError as error:
        raise SpiceError(str(error)) from error
    if not (high > low and 0 <= delay < delay + rise + width < end):
        raise SpiceError(f"INP's pulse ({pulses[0]}) does not rise and fall before the run ends at {end:g} s")
    return Timing(low, high, delay, delay + rise + width, end)


def deck(body, corner):
    if body.count("\n.endc") != 1:
        raise SpiceError("the step bench holds no single .endc for the data lines")
    body = body.replace("\n.endc", "\n" + "\n".join(WRITE) + "\n.endc")
    parameters = f".param vdd={corner.vdd:g} cl={CL:g} iref={IREF:g}\n"
    return header(f"Step response at {corner.name}", corner.process, corner.temp) + parameters + body


def read_wave(path):
    """Time (s), OUT and INP (V) from the bench's data file"""
    try:
        columns = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path}: no step data: {error}") from error
    if columns.shape[1] != 4 or len(columns) < 2 or not np.array_equal(columns[:, 0], columns[:, 2]):
        raise SpiceError(f"{path}: not two vectors on one time axis ({columns.shape})")
    if not np.all(np.isfinite(columns)) or np.any(np.diff(columns[:, 0]) < 0):
        raise SpiceError(f"{path}: time runs backwards or a value is not finite")
    return columns[:, 0], columns[:, 1], columns[:, 3]


def crossing(time, values, level, direction, start, stop, last=False):
    """First or last time in start..stop at which values pass level going up (+1), down
    (-1) or either way (0), interpolated linearly as ngspice's meas does"""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise SpiceError(f"fewer than two points between {start:g} and {stop:g} s")
    before = values[inside[:-1]] - level
    after = values[inside[1:]] - level
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    found = {1: rising, -1: falling, 0: rising | falling}[direction]
    indices = np.nonzero(found)[0]
    if not len(indices):
        raise SpiceError(f"no crossing of {level:g} between {start:g} and {stop:g} s")
    i = inside[indices[-1] if last else indices[0]]
    share = (level - values[i]) / (values[i + 1] - values[i])
    return time[i] + share * (time[i + 1] - time[i])


def settling(time, out, edge, end, band):
    """Time from an edge until OUT last crosses the band about its level at end"""
    final = np.interp(end, time, out)
    return crossing(time, np.abs(out - final), band, 0, edge, end, last=True) - edge


def measure(time, out, at):
    """The bench's figures, read from its output in the bench's own way"""
    step = at.high - at.low
    lower = at.low + LOWER * step
    upper = at.low + UPPER * step
    up_90 = crossing(time, out, upper, 1, at.up, at.down)
    up_10 = crossing(time, out, lower, 1, at.up, up_90, last=True)
    down_10 = crossing(time, out, lower, -1, at.down, at.end)
    down_90 = crossing(time, out, upper, -1, at.down, down_10, last=True)
    rise_us = settling(time, out, at.up, at.down, BAND * step) * 1e6
    fall_us = settling(time, out, at.down, at.end, BAND * step) * 1e6
    swing = (UPPER - LOWER) * step
    return {"sr_rise_v_per_ms": swing / (up_90 - up_10) / 1e3,
            "sr_fall_v_per_ms": swing / (down_10 - down_90) / 1e3,
            "settle_rise_us": rise_us,
            "settle_fall_us": fall_us,
            "settle_1pct_us": max(rise_us, fall_us),
            "points": (up_10, up_90, down_90, down_10)}


def draw(time, out, inp, at, values, title, path):
    figure_ = Figure(figsize=(7.2, 5.4))
    axes = figure_.subplots(2, 2, sharex="col", gridspec_kw={"height_ratios": [3, 2]})
    step = at.high - at.low
    band_mv = BAND * step * 1e3
    edges = ((at.up, at.down, values["settle_rise_us"], values["sr_rise_v_per_ms"], "rising"),
             (at.down, at.end, values["settle_fall_us"], values["sr_fall_v_per_ms"], "falling"))
    crossings = values["points"]
    for column, (edge, end, settle_us, rate, name) in enumerate(edges):
        top, bottom = axes[0][column], axes[1][column]
        window = (time >= edge - 20e-6) & (time <= edge + 400e-6)
        shown = (time[window] - edge) * 1e6
        final = np.interp(end, time, out)

        # waveforms with the 10 % and 90 % points
        top.plot(shown, inp[window], color="0.6", linewidth=1.0, label="INP")
        top.plot(shown, out[window], color="C0", linewidth=1.2, label="OUT")
        points = crossings[:2] if column == 0 else crossings[2:]
        top.plot([(point - edge) * 1e6 for point in points], np.interp(points, time, out), "o",
                 color="C3", markersize=4, label=f"10 % to 90 %, {rate:.2f} V/ms")
        top.set_title(f"{name} edge", fontsize=9)
        top.set_ylabel("V")
        top.legend(fontsize=7, loc="center right")

        # error against the final level, with the band
        bottom.plot(shown, (out[window] - final) * 1e3, color="C0", linewidth=1.2)
        for sign in (1, -1):
            bottom.axhline(sign * band_mv, color="C2", linewidth=0.8, linestyle="--")
        bottom.axvline(settle_us, color="C2", linewidth=1.2, label=f"settled to {band_mv:g} mV, {settle_us:.1f} us")
        bottom.set_ylim(-5 * band_mv, 5 * band_mv)
        bottom.set_ylabel("OUT - final (mV)")
        bottom.set_xlabel("time from the input edge (us)")
        bottom.legend(fontsize=7, loc="lower right" if column == 0 else "upper right")
        for each in (top, bottom):
            each.grid(True, color="0.9", linewidth=0.5)
    figure_.suptitle(title, fontsize=10)
    figure_.tight_layout()
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    text = PngInfo()
    text.add_text("Software", GENERATOR)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=text)


def plot(corner, body, work, out):
    folder = Path(work) / corner.name
    log = run(folder, deck(body, corner), "step.sp")
    time, output, inp = read_wave(folder / DATA)
    at = timing(body)
    values = measure(time, output, at)

    # the bench's figures and the plotted curve must be one reading
    for name in FIGURES:
        bench = figure(log, name)
        if abs(values[name] - bench) > LIMIT * abs(bench):
            raise SpiceError(f"{corner.name}: {name} {values[name]:.6g} from the data file against "
                             f"the bench's {bench:.6g}")
    title = (f"ota_mmzcc unity-gain follower on the schematic, {corner.name}, "
             f"CL {CL * 1e12:g} pF, IREF {IREF * 1e9:g} nA")
    path = Path(out) / f"step_{corner.name}.png"
    draw(time, output, inp, at, values, title, path)
    return path, values


def main(out=OUT, work=WORK, bench=BENCH, corners=CORNERS):
    known = {corner.name: corner for corner in read(DEFAULT).corners}
    missing = [name for name in corners if name not in known]
    if missing:
        raise SpiceError(f"the specification has no corner {', '.join(missing)}")
    Path(out).mkdir(parents=True, exist_ok=True)
    body = netlist_bench(bench, Path(work) / "step.spice").read_text()
    for name in corners:
        print(f"{name}: running the step bench", flush=True)
        path, values = plot(known[name], body, work, out)
        print(f"{path}: {name}: slew {values['sr_rise_v_per_ms']:.3f} V/ms rising, "
              f"{values['sr_fall_v_per_ms']:.3f} V/ms falling, settling to 1 % "
              f"{values['settle_rise_us']:.1f} us rising, {values['settle_fall_us']:.1f} us falling")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, XschemError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
