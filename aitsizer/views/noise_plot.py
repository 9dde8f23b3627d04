"""Input noise spectrum plots of ota_mmzcc"""

import io
import math
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from aitsizer.size.predict import PredictError, read_predictions
from aitsizer.size.spec import DEFAULT, read
from aitsizer.spice import SpiceError, figure, header, run
from aitsizer.views.xschem import netlist_bench

GENERATOR = "python -m aitsizer.views.noise_plot"
BENCH = Path("benches/noise.sch")
PREDICTIONS = Path("designs/ota_mmzcc/predictions.json")
OUT = Path("doc/noise")
WORK = Path("build/noise")
VCM = 0.25
CL = 15e-12
IREF = 50e-9
DPI = 100

# tt_0c, and sf_70c, the noisiest of the ten corners on the schematic (1.048 uV/rtHz
# at 1 kHz, noise bench at VCM 0.25 V, 2026-12-25)
CORNERS = ("tt_0c", "sf_70c")

# The bench's sweep is its first noise plot, and its one-point run at 1 kHz follows it
DATA = "noise.txt"
WRITE = [f"wrdata {DATA} noise1.inoise_spectrum"]
SPOT = 1e3
AGREEMENT = 1e-3


def deck(body, corner):
    if body.count("\n.endc") != 1:
        raise SpiceError("the noise bench holds no single .endc for the data line")
    body = body.replace("\n.endc", "\n" + "\n".join(WRITE) + "\n.endc")
    parameters = f".param vdd={corner.vdd:g} vcm={VCM:g} cl={CL:g} iref={IREF:g}\n"
    return header(f"noise spectrum at {corner.name}, VCM {VCM:g} V", corner.process, corner.temp) + parameters + body


def read_spectrum(path):
    """Frequency (Hz) and input-referred density (V/rtHz) from the bench's data file"""
    try:
        columns = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path}: no spectrum data: {error}") from error
    if columns.shape[1] != 2 or len(columns) < 2:
        raise SpiceError(f"{path}: not one spectrum of two columns ({columns.shape})")
    frequency, density = columns[:, 0], columns[:, 1]
    if not np.all(np.isfinite(columns)) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise SpiceError(f"{path}: the spectrum needs rising frequencies and positive densities")
    return frequency, density


def density_at(frequency, density, at):
    """The density at one frequency, interpolated on log scales"""
    if not frequency[0] <= at <= frequency[-1]:
        raise SpiceError(f"{at:g} Hz lies outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def predicted_noise(predictions, corner, vcm=VCM):
    """The sizer's input noise at 1 kHz (uV/rtHz) at a corner and input common mode"""
    entry = predictions.get("corners", {}).get(corner, {}).get(f"{vcm:g}")
    if entry is None:
        raise PredictError(f"predictions hold no point at {corner}, VCM {vcm:g} V")
    value = entry.get("noise_uv")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PredictError(f"the prediction at {corner}, VCM {vcm:g} V has no positive noise_uv: {value}")
    return float(value)


def draw(frequency, density, title, spot, expected, path):
    figure_ = Figure(figsize=(6.4, 4.0))
    axes = figure_.subplots()
    axes.loglog(frequency, density * 1e6, color="C0")
    axes.plot([SPOT], [spot], "o", color="C2", label=f"simulated at 1 kHz {spot:.3f} uV/rtHz")
    axes.plot([SPOT], [expected], "x", color="C3", markersize=9,
              label=f"predicted at 1 kHz {expected:.3f} uV/rtHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (uV/rtHz)")
    axes.set_title(title, fontsize=10)
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    axes.yaxis.set_major_formatter(plain)
    axes.yaxis.set_minor_formatter(plain)
    axes.grid(True, which="both", color="0.9", linewidth=0.5)
    axes.legend(fontsize=8, loc="upper right")
    figure_.tight_layout()
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    text = PngInfo()
    text.add_text("Software", GENERATOR)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=text)


def plot(corner, body, predictions, work, out):
    folder = Path(work) / corner.name
    log = run(folder, deck(body, corner), "noise.sp")
    frequency, density = read_spectrum(folder / DATA)
    spot = density_at(frequency, density, SPOT) * 1e6
    bench = figure(log, "vn_1k_uv")

    # the bench's own figure and the plotted curve must be one reading
    if abs(spot - bench) > AGREEMENT * bench:
        raise SpiceError(f"plotted density at 1 kHz {spot:.4g} uV/rtHz against the bench's {bench:.4g}")
    expected = predicted_noise(predictions, corner.name)
    title = f"ota_mmzcc input-referred noise on the schematic, {corner.name}, VCM {VCM:g} V"
    path = Path(out) / f"noise_{corner.name}.png"
    draw(frequency, density, title, bench, expected, path)
    return path, bench, expected


def main(out=OUT, work=WORK, bench=BENCH, predictions=PREDICTIONS, corners=CORNERS):
    known = {corner.name: corner for corner in read(DEFAULT).corners}
    Path(work).mkdir(parents=True, exist_ok=True)
    body = netlist_bench(bench, Path(work) / "noise.spice").read_text()
    values = read_predictions(predictions)
    Path(out).mkdir(parents=True, exist_ok=True)
    for name in corners:
        path, bench_value, expected = plot(known[name], body, values, work, out)
        print(f"{path}: {name}, VCM {VCM:g} V: {bench_value:.4f} uV/rtHz at 1 kHz "
              f"(predicted {expected:.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
