"""gm/ID charts"""

import io
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from aitsizer.gmid.sweep import TABLES, TableError
from aitsizer.gmid.table import load_table

GENERATOR = "python -m aitsizer charts"
CHARTS = Path("doc/tables")
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")

# bias and size of every curve, in V and um
VDS = 0.25
VSB = 0.0
WIDTH = 1.0
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)

# The bulk sweep holds VGS, because no single gm/ID is reached below VGS 0.5 V
# at both the slow-cold and the fast-hot corner over the whole VSB axis.
BULK_VGS = 0.25

# typical, slow-cold and fast-hot corners
# In weak inversion sf slows the pfet and speeds up the nfet, and fs does the reverse.
CORNERS = {
    "nfet": (("tt", 27.0, "tt"), ("fs", 0.0, "slow"), ("sf", 70.0, "fast")),
    "pfet": (("tt", 27.0, "tt"), ("sf", 0.0, "slow"), ("fs", 70.0, "fast")),
}
STYLES = {"tt": "-", "slow": "--", "fast": ":"}

# gate, drain and bulk voltages in each device's own sense
VOLTAGES = {"nfet": ("VGS", "VDS", "VSB"), "pfet": ("VSG", "VSD", "VBS")}

DPI = 100


def corners(device):
    return CORNERS[device[:4]]


def chart_lengths(table):
    """Chart lengths that lie on the table's own length axis"""
    axis = table.axes["length"]
    lengths = [length for length in LENGTHS if np.any(np.isclose(axis, length))]
    if not lengths:
        raise TableError(f"{table.path}: none of the chart lengths "
                         f"{', '.join(f'{length:g}' for length in LENGTHS)} um is in the table")
    if not np.any(np.isclose(table.axes["width"], WIDTH)):
        raise TableError(f"{table.path}: no finger width of {WIDTH:g} um in the table")
    return lengths


def gate_curves(table, temp, length):
    """Per-finger quantities over the gate axis at VDS and VSB of the charts.

    Leakage can pull gm/ID down again near VGS 0, so the curves start at the gate
    voltage of the largest gm/ID and keep only the falling side.
    """
    gates = table.axes["vgs"]
    curves = {name: table.look(name, temp, length, WIDTH, gates, VDS, VSB)
              for name in ("gm_id", "id_w", "gm_gds", "ft")}
    start = int(np.argmax(curves["gm_id"]))
    return {name: values[start:] for name, values in curves.items()}


def bulk_curve(table, temp, length):
    bulks = table.axes["vsb"]
    return bulks, table.look("gmb_id", temp, length, WIDTH, BULK_VGS, VDS, bulks)


def save(figure, path, title):
    """PNG on a palette of 64 colours, about a quarter of the size of the RGB image"""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    with Image.open(buffer) as image:
        text = PngInfo()
        text.add_text("Title", title)
        text.add_text("Software", GENERATOR)
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=text)


def draw(device, folder, out):
    """One PNG of four panels for one device"""
    tables = [(load_table(device, corner, folder), temp, kind) for corner, temp, kind in corners(device)]
    lengths = chart_lengths(tables[0][0])
    for table, _, _ in tables[1:]:
        missing = set(lengths) - set(chart_lengths(table))
        if missing:
            raise TableError(f"{table.path}: no length {min(missing):g} um, which the tt table has")

    figure = Figure(figsize=(9.6, 7.6), dpi=DPI)
    axes = figure.subplots(2, 2)
    colours = [f"C{index}" for index in range(len(lengths))]

    # gate sweeps at each corner and length
    for table, temp, kind in tables:
        for length, colour in zip(lengths, colours):
            curves = gate_curves(table, temp, length)
            style = {"color": colour, "linestyle": STYLES[kind], "linewidth": 1.2}
            axes[0, 0].semilogx(curves["id_w"], curves["gm_id"], **style)
            axes[0, 1].semilogy(curves["gm_id"], curves["gm_gds"], **style)
            axes[1, 0].semilogy(curves["gm_id"], curves["ft"], **style)
            bulks, gmb_id = bulk_curve(table, temp, length)
            axes[1, 1].plot(bulks, gmb_id, **style)

    # axis labels
    gate, drain, bulk = VOLTAGES[device[:4]]
    axes[0, 0].set_xlabel("ID/W (A/um)")
    axes[0, 0].set_ylabel("gm/ID (1/V)")
    axes[0, 1].set_xlabel("gm/ID (1/V)")
    axes[0, 1].set_ylabel("gm/gds")
    axes[1, 0].set_xlabel("gm/ID (1/V)")
    axes[1, 0].set_ylabel("fT (Hz)")
    axes[1, 1].set_xlabel(f"{bulk} (V), forward bias below 0")
    axes[1, 1].set_ylabel(f"gmb/ID (1/V) at {gate} {BULK_VGS:g} V")
    for axis in axes[:, 1]:
        axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.yaxis.set_minor_formatter(NullFormatter())

    # more gain ticks when the curves span less than a decade
    low, high = axes[0, 1].get_ylim()
    subs = (1.0, 2.0, 5.0) if high > 10 * low else (1.0, 1.5, 2.0, 3.0, 5.0, 7.0)
    axes[0, 1].yaxis.set_major_locator(LogLocator(subs=subs))

    for axis in axes.flat:
        axis.grid(True, linewidth=0.4, alpha=0.5)
        axis.tick_params(labelsize=8)
        axis.xaxis.label.set_size(9)
        axis.yaxis.label.set_size(9)

    # legends for length and corner
    length_lines = [axes[0, 0].plot([], [], color=colour, label=f"L {length:g} um")[0]
                    for length, colour in zip(lengths, colours)]
    corner_lines = [axes[0, 1].plot([], [], color="k", linestyle=STYLES[kind],
                                    label=f"{table.corner} {temp:g} C")[0]
                    for table, temp, kind in tables]
    axes[0, 0].legend(handles=length_lines, fontsize=8, loc="lower left")
    axes[0, 1].legend(handles=corner_lines, fontsize=8, loc="best")

    # title and caption
    figure.suptitle(f"{device}, one finger of W {WIDTH:g} um at {drain} {VDS:g} V, {bulk} {VSB:g} V "
                    f"(gmb/ID at {gate} {BULK_VGS:g} V)", fontsize=11)
    figure.text(0.5, 0.01, f"generated by {GENERATOR} from the tables "
                f"{', '.join(table.path.name for table, _, _ in tables)}",
                ha="center", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.025, 1, 0.97))

    path = Path(out) / f"{device}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    save(figure, path, f"gm/ID charts of {device}")
    return path


def write_charts(folder=TABLES, out=CHARTS, devices=None):
    paths = []
    for device in devices or DEVICES:
        if device[:4] not in CORNERS:
            raise TableError(f"device {device} is neither an nfet nor a pfet")
        print(f"charts: {device} from {folder}", flush=True)
        path = draw(device, folder, out)
        print(f"charts: {path}, {path.stat().st_size / 1e3:.0f} kB", flush=True)
        paths.append(path)
    return paths
