"""Offset and CMRR under mismatch"""

import argparse
import io
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from aitsizer.size.predict import PredictError, read_predictions
from aitsizer.size.spec import DEFAULT, SpecError, read
from aitsizer.spice import FIGURE

GENERATOR = "python -m aitsizer.views.mc"
CONFIG = Path("signoff/ota_mmzcc.toml")
PREDICTIONS = Path("designs/ota_mmzcc/predictions.json")
SIZES = Path("designs/ota_mmzcc/sizes.json")
WORK = Path("build/mc")
OUT = Path("doc/mc")
SAMPLES = 200
CORNERS = ("tt_0c", "tt_70c")
VCM = 0.25
DPI = 100
BINS = 30

# the stretch row whose limit the CMRR samples are counted against
CMRR_ROW = "cmrr_mismatch"

SAMPLE = re.compile(r"_sample_(\d+)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# signoff sim's summary of a mismatch run, e.g. "vos_mv=-4.3188..3.0643(sigma 3.14)"
SUMMARY = r"\b{figure}=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)"

# Signoff prints the sigma to 3 significant digits and the range to 5
SIGMA_AGREEMENT = 1e-2
RANGE_AGREEMENT = 1e-3


class SampleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Measure:
    bench: str
    figure: str
    name: str
    unit: str
    sense: str


OFFSET = Measure("offset", "vos_mv", "input offset", "mV", "abs")
CMRR = Measure("rejection", "cmrr_db", "CMRR at 1 Hz", "dB", "min")


class Statistics(NamedTuple):
    mean: float
    sigma: float
    count: int


def read_figure(path, figure):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SampleError(f"{path}: no log: {error}") from error
    found = [match.group(2) for match in map(FIGURE.match, text.splitlines())
             if match and match.group(1) == figure]
    if len(found) != 1:
        raise SampleError(f"{path}: {len(found)} lines of {figure}, expected one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise SampleError(f"{path}: {figure} = {found[0]} is not a number") from error
    if not math.isfinite(value):
        raise SampleError(f"{path}: {figure} = {found[0]} is not finite")
    if not NUMBER.fullmatch(found[0]):
        raise SampleError(f"{path}: {figure} = {found[0]} is not a plain number")
    return value


def read_samples(folder, bench, figure, count):
    """One figure of every mismatch sample of a signoff sim run, by sample number"""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SampleError(f"the sample count must be a positive whole number, not {count!r}")
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise SampleError(f"{runs}: no runs of {bench}")

    # index the sample folders by number
    found = {}
    for path in sorted(runs.iterdir()):
        match = SAMPLE.search(path.name)
        if not match or not path.is_dir():
            continue
        number = int(match.group(1))
        if number in found:
            raise SampleError(f"{runs}: two folders of sample {number} ({found[number].name}, {path.name})")
        found[number] = path

    # check that the run holds exactly samples 1 to count
    expected = set(range(1, count + 1))
    missing = sorted(expected - set(found))
    extra = sorted(set(found) - expected)
    if missing:
        shown = ", ".join(str(number) for number in missing[:10])
        raise SampleError(f"{runs}: no folder of sample(s) {shown} "
                          f"({len(missing)} of {count} missing)")
    if extra:
        shown = ", ".join(str(number) for number in extra[:10])
        raise SampleError(f"{runs}: {len(found)} samples where {count} were expected (also {shown})")
    return [read_figure(found[number] / "run.log", figure) for number in range(1, count + 1)]


def finite(values):
    values = [float(value) for value in values]
    bad = [number for number, value in enumerate(values, 1) if not math.isfinite(value)]
    if bad:
        raise SampleError(f"sample(s) {', '.join(map(str, bad[:10]))} not finite")
    return values


def statistics(values):
    """Mean and sample standard deviation (n - 1)"""
    values = finite(values)
    if len(values) < 2:
        raise SampleError(f"a sigma needs at least 2 samples, not {len(values)}")
    mean = math.fsum(values) / len(values)
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Statistics(mean, sigma, len(values))


def worst(values, sense):
    """Sample number and value of the largest magnitude (abs) or the least value (min)"""
    keys = {"abs": abs, "min": lambda value: -value}
    if sense not in keys:
        raise SampleError(f"unknown sense {sense!r}, expected abs or min")
    values = finite(values)
    if not values:
        raise SampleError("no samples to pick the worst from")

    # keep the first of equal values
    key = keys[sense]
    index = 0
    for number, value in enumerate(values):
        if key(value) > key(values[index]):
            index = number
    return index + 1, values[index]


def under(values, limit):
    return sum(1 for value in finite(values) if value < limit)


def check_summary(log, measure, values):
    """Our sigma and range against the ones signoff sim printed for the run"""
    found = re.findall(SUMMARY.format(figure=re.escape(measure.figure)), log)
    if len(found) != 1:
        raise SampleError(f"signoff sim printed {len(found)} mismatch summaries of "
                          f"{measure.figure}, expected one")
    try:
        low, high, sigma = (float(text) for text in found[0])
    except ValueError as error:
        raise SampleError(f"signoff sim's summary of {measure.figure} is not numbers: {found[0]}") from error
    ours = statistics(values)
    if not math.isclose(ours.sigma, sigma, rel_tol=SIGMA_AGREEMENT):
        raise SampleError(f"{measure.figure}: sigma {ours.sigma:.4g} against signoff's {sigma:g}")
    for name, mine, theirs in (("least", min(values), low), ("greatest", max(values), high)):
        if not math.isclose(mine, theirs, rel_tol=RANGE_AGREEMENT, abs_tol=1e-9):
            raise SampleError(f"{measure.figure}: {name} sample {mine:.6g} against signoff's {theirs:g}")


def predicted_sigma(predictions, corner, vcm=VCM):
    """The sizer's offset sigma (mV) at a corner and input common mode"""
    entry = predictions.get("corners", {}).get(corner, {}).get(f"{vcm:g}")
    if entry is None:
        raise PredictError(f"predictions hold no point at {corner}, VCM {vcm:g} V")
    value = entry.get("offset_mv")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PredictError(f"the prediction at {corner}, VCM {vcm:g} V has no positive offset_mv: {value}")
    return float(value)


def sizer_sigma(sizes=SIZES):
    """The sizer's offset sigma (mV) at each corner, VCM 0.25 V, for a sizes.json"""
    import json
    from aitsizer.gmid.sweep import TABLES
    from aitsizer.size.evaluate import Evaluator
    from aitsizer.size.optimise import single
    spec = read(DEFAULT)
    evaluator = Evaluator(spec, TABLES)
    result = evaluator.evaluate(single(json.loads(Path(sizes).read_text())), (VCM,), predict=True)
    found = {}
    for corner in CORNERS:
        value = float(np.ravel(result.figures[corner]["offset_mv"])[0])
        if not math.isfinite(value) or value <= 0:
            raise PredictError(f"the sizer gives no positive offset sigma at {corner}: {value}")
        found[corner] = value
    return found


def stretch_limit(path=DEFAULT, row=CMRR_ROW):
    rows = read(path).rows
    if row not in rows or rows[row].low is None:
        raise SpecError(f"{path}: no row {row} with a min")
    return rows[row].low


def simulate(measure, corner, samples, folder, cores):
    """Run signoff sim on one bench and corner, its output kept beside the folder"""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(CONFIG), measure.bench, "--corner", corner,
               "--samples", str(samples), "--schematic", "--out", str(folder), "-j", str(cores)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SampleError(f"signoff did not run: {error}") from error
    log = result.stdout + result.stderr
    (folder.parent / f"{folder.name}.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-10:])
        raise SampleError(f"{' '.join(command)} exited {result.returncode}\n{tail}")
    return log


def save(figure_, path):
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    text = PngInfo()
    text.add_text("Software", GENERATOR)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=text)


def histograms(measure, results, path, marks):
    """One histogram for each corner on shared bins, with marks(axes, corner, values) drawn over"""
    everything = np.concatenate([results[corner] for corner in results])
    edges = np.histogram_bin_edges(everything, bins=BINS)
    figure_ = Figure(figsize=(6.4, 5.6))
    axes_list = figure_.subplots(len(results), 1, sharex=True, squeeze=False)[:, 0]
    count = len(next(iter(results.values())))
    for axes, (corner, values) in zip(axes_list, results.items()):
        axes.hist(values, bins=edges, color="C0")
        marks(axes, corner, values)
        axes.set_ylabel("samples")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_title(corner, fontsize=9)
        axes.grid(True, color="0.9", linewidth=0.5)
        axes.legend(fontsize=7, loc="best")
    axes_list[-1].set_xlabel(f"{measure.name} ({measure.unit})")
    figure_.suptitle(f"ota_mmzcc {measure.name} on the schematic, VCM {VCM:g} V\n"
                     f"{count} mismatch samples, seeds 1 to {count} ({GENERATOR})", fontsize=9)
    figure_.tight_layout()
    save(figure_, path)


def offset_plot(results, predictions, path):
    def marks(axes, corner, values):
        stats = statistics(values)
        expected = predictions[corner]
        for sign in (-1, 1):
            axes.axvline(sign * expected, color="C3", linestyle="--", linewidth=1,
                         label=f"predicted sigma, \u00b1{expected:.2f} mV" if sign < 0 else None)
            axes.axvline(stats.mean + sign * stats.sigma, color="C2", linestyle=":", linewidth=1.2,
                         label=(f"mean \u00b1 sigma, {stats.mean:.2f} \u00b1 {stats.sigma:.2f} mV"
                                if sign < 0 else None))
    histograms(OFFSET, results, path, marks)


def cmrr_plot(results, limit, path):
    def marks(axes, corner, values):
        stats = statistics(values)
        axes.axvline(limit, color="C3", linestyle="--", linewidth=1,
                     label=f"stretch limit {limit:g} dB, {under(values, limit)} under")
        axes.axvline(stats.mean, color="C2", linestyle=":", linewidth=1.2,
                     label=f"mean {stats.mean:.2f}, sigma {stats.sigma:.2f} dB")
    histograms(CMRR, results, path, marks)


def table(rows, limit):
    lines = ["| Corner | Figure | Samples | Mean | Sigma | Worst sample | Worst value "
             f"| Predicted sigma (mV) | Under {limit:g} dB |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Offset and CMRR of ota_mmzcc under mismatch")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples per run ({SAMPLES})")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="cores for signoff sim")
    parser.add_argument("--work", type=Path, default=WORK, help=f"run folders ({WORK})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"histograms ({OUT})")
    options = parser.parse_args(argv)
    if options.samples < 2:
        parser.error("--samples needs at least 2")

    try:
        # the sizer's prediction at the committed sizes, and the one stored with them
        # (predictions.json is written by make size, and so keeps the sizer of its day)
        stored = read_predictions(PREDICTIONS)
        predictions = sizer_sigma()
        for corner in CORNERS:
            print(f"offset sigma at {corner}: the sizer predicts {predictions[corner]:.3f} mV; "
                  f"predictions.json holds {predicted_sigma(stored, corner):.3f} mV", flush=True)
        limit = stretch_limit()

        # simulate and read every bench at every corner
        results = {OFFSET: {}, CMRR: {}}
        for measure in results:
            for corner in CORNERS:
                folder = options.work / f"{measure.bench}_{corner}"
                print(f"{measure.bench} at {corner}: {options.samples} samples into {folder}", flush=True)
                start = time.monotonic()
                log = simulate(measure, corner, options.samples, folder, options.jobs)
                values = read_samples(folder, measure.bench, measure.figure, options.samples)
                check_summary(log, measure, values)
                results[measure][corner] = values
                print(f"{measure.bench} at {corner}: read {len(values)} values of {measure.figure} "
                      f"in {time.monotonic() - start:.0f} s", flush=True)

        # tabulate
        rows = []
        for measure, by_corner in results.items():
            for corner, values in by_corner.items():
                stats = statistics(values)
                number, value = worst(values, measure.sense)
                expected = f"{predictions[corner]:.3f}" if measure is OFFSET else ""
                count = str(under(values, limit)) if measure is CMRR else ""
                rows.append([corner, f"{measure.figure} ({measure.unit})", str(stats.count),
                             f"{stats.mean:.3f}", f"{stats.sigma:.3f}", str(number), f"{value:.3f}",
                             expected, count])
        print()
        print(table(rows, limit))
        print()

        # draw
        options.out.mkdir(parents=True, exist_ok=True)
        offset_plot(results[OFFSET], predictions, options.out / "offset.png")
        cmrr_plot(results[CMRR], limit, options.out / "cmrr.png")
        print(f"wrote {options.out / 'offset.png'} and {options.out / 'cmrr.png'}")
    except (SampleError, PredictError, SpecError, OSError, ValueError, KeyError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
