"""Bode plots of ota_mmzcc's open loop, from the netlisted openloop bench"""

# Runs build/benches/openloop.spice, the deck that signoff runs, at a corner and input
# common mode, writes its gain and phase to a data file, and draws them with the
# simulated and the predicted unity-gain frequency into a small PNG under doc/.

import io
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from aitsizer.size.predict import predicted, read_predictions
from aitsizer.size.spec import DEFAULT, read
from aitsizer.spice import SpiceError, figure, header, run

GENERATOR = "python -m aitsizer bode"
BENCH = Path("build/benches/openloop.spice")
PREDICTIONS = Path("designs/ota_mmzcc/predictions.json")
OUT = Path("doc/bode")
CL = 15e-12
IREF = 50e-9
DPI = 100

# tt_0c at mid common mode, and the least GBW and phase margin of the schematic
# (sf_0c, at VCM 0.4 V and 0.25 V, Sizing, "Testbenches on the schematic")
POINTS = (("tt_0c", 0.25), ("sf_0c", 0.4), ("sf_0c", 0.25))

DATA = "bode.txt"
WRITE = [f"wrdata {DATA} vdb(out) 180/pi*cph(out)"]


def deck(body, corner, vcm):
    if body.count("\n.endc") != 1:
        raise SpiceError("the openloop bench holds no single .endc for the data lines")
    body = body.replace("\n.endc", "\n" + "\n".join(WRITE) + "\n.endc")
    parameters = f".param vdd={corner.vdd:g} vcm={vcm:g} cl={CL:g} iref={IREF:g}\n"
    return header(f"Bode plot at {corner.name}, VCM {vcm:g} V", corner.process, corner.temp) + parameters + body


def read_response(path):
    """Frequency (Hz), gain (dB) and phase (deg) from the bench's data file"""
    try:
        columns = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path}: no response data: {error}") from error
    if columns.shape[1] != 4 or len(columns) < 2 or not np.allclose(columns[:, 0], columns[:, 2]):
        raise SpiceError(f"{path}: not two vectors on one frequency axis ({columns.shape})")
    return columns[:, 0], columns[:, 1], columns[:, 3]


def crossing(frequency, gain, phase):
    """The first 0 dB crossing from above, and the phase there, interpolated linearly in
    frequency as the bench's meas does"""
    below = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if not len(below):
        raise SpiceError("the gain does not cross 0 dB")
    i = below[0]
    share = gain[i] / (gain[i] - gain[i + 1])
    unity = frequency[i] + share * (frequency[i + 1] - frequency[i])
    return unity, phase[i] + share * (phase[i + 1] - phase[i])


def draw(frequency, gain, phase, title, unity, predicted_unity, path):
    figure_ = Figure(figsize=(6.4, 4.8))
    top, bottom = figure_.subplots(2, 1, sharex=True)
    top.semilogx(frequency, gain, color="C0")
    top.axhline(0, color="0.6", linewidth=0.8)
    top.set_ylabel("gain (dB)")
    top.set_title(title, fontsize=10)
    bottom.semilogx(frequency, phase, color="C1")
    bottom.axhline(-180, color="0.6", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.axvline(unity, color="C2", linewidth=1.2, label=f"simulated GBW {unity / 1e3:.2f} kHz")
        axes.axvline(predicted_unity, color="C3", linewidth=0.8, linestyle="--",
                     label=f"predicted GBW {predicted_unity / 1e3:.2f} kHz")
        axes.grid(True, which="both", color="0.9", linewidth=0.5)
    top.legend(fontsize=8, loc="lower left")
    figure_.tight_layout()
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    text = PngInfo()
    text.add_text("Software", GENERATOR)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=text)


def plot(corner, vcm, body, predictions, work, out):
    folder = Path(work) / f"{corner.name}_{vcm:g}"
    log = run(folder, deck(body, corner, vcm), "openloop.sp")
    frequency, gain, phase = read_response(folder / DATA)
    unity, phase_there = crossing(frequency, gain, phase)
    bench_gbw = figure(log, "gbw_khz")
    # the bench's own figure and the plotted curve must be one reading
    if abs(unity / 1e3 - bench_gbw) > 1e-3 * bench_gbw:
        raise SpiceError(f"plotted unity-gain frequency {unity / 1e3:.4g} kHz against the "
                         f"bench's {bench_gbw:.4g} kHz")
    expected = predicted(predictions, corner.name, vcm)
    title = (f"ota_mmzcc open loop on the schematic, {corner.name}, VCM {vcm:g} V\n"
             f"gain at 0.1 Hz {figure(log, 'gain_db'):.2f} dB, phase at GBW {phase_there:.1f} deg")
    path = Path(out) / f"openloop_{corner.name}_vcm{vcm:g}.png"
    draw(frequency, gain, phase, title, unity, expected["gbw_khz"] * 1e3, path)
    return path, figure(log, "gain_db"), bench_gbw, expected["gbw_khz"], 180 + phase_there


def main(out=OUT, work="build/bode", bench=BENCH, predictions=PREDICTIONS, points=POINTS):
    corners = {corner.name: corner for corner in read(DEFAULT).corners}
    body = Path(bench).read_text()
    values = read_predictions(predictions)
    Path(out).mkdir(parents=True, exist_ok=True)
    for name, vcm in points:
        path, gain, gbw, expected, margin = plot(corners[name], vcm, body, values, work, out)
        print(f"{path}: {name}, VCM {vcm:g} V: gain {gain:.2f} dB, GBW {gbw:.3f} kHz "
              f"(predicted {expected:.3f} kHz), 180 deg + phase at GBW {margin:.2f} deg")
    return 0
