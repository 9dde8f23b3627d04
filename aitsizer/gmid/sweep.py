"""gm/ID table sweeps"""

import hashlib
import json
import os
import re
import shutil
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from aitsizer.kit import combined_library
from aitsizer.layout.primitives import finger_diffusion
from aitsizer.spice import SpiceError, device_vector, header, kit_instance, read_raw, run

GRID = Path(__file__).with_name("grid.toml")
TABLES = Path("build/tables")

# BSIM4 operating-point values saved from each instance
FULL = ("id", "gm", "gmbs", "gds")
COARSE = ("cgg", "cgs", "cgd", "cdd", "cbs", "capbs", "capbd", "vth")

UNITS = {
    "id": "A per finger",
    "gm_id": "1/V", "gmb_id": "1/V", "gds_id": "1/V",
    "cgg": "fF per finger", "cgs": "fF per finger", "cgd": "fF per finger",
    "cdd": "fF per finger", "cbs": "fF per finger", "capbs": "fF per finger",
    "capbd": "fF per finger", "vth": "V",
    "sid_thermal": "A^2/Hz per finger", "sid_flicker": "A^2/Hz per finger",
    "temp": "C", "length": "um", "width": "um", "vsb": "V", "vds": "V", "vgs": "V",
    "vds_coarse": "V", "noise_vds": "V", "noise_vsb": "V",
}


class TableError(RuntimeError):
    pass


def steps(axis):
    count = int(round((axis["stop"] - axis["start"]) / axis["step"])) + 1
    return np.round(axis["start"] + axis["step"] * np.arange(count), 6)


def load_grid(path=GRID):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    grid = {
        "corners": list(data["corners"]),
        "temperatures": [float(value) for value in data["temperatures"]],
        "vgs": steps(data["vgs"]),
        "vds": steps(data["vds"]),
        "vsb": steps(data["vsb"]),
        "coarse_every": int(data["coarse_vds_every"]),
        "noise_vds": [float(value) for value in data["noise_vds"]],
        "noise_vsb": [float(value) for value in data["noise_vsb"]],
        "noise_frequency": float(data["noise_frequency"]),
        "devices": {},
    }
    for name, device in data["device"].items():
        if not name.startswith(("nfet", "pfet")):
            raise TableError(f"{path}: device {name} is neither an nfet nor a pfet")
        grid["devices"][name] = {"lengths": [float(value) for value in device["lengths"]],
                                 "widths": [float(value) for value in device["widths"]]}
    grid["vds_coarse"] = grid["vds"][grid["coarse_every"] - 1::grid["coarse_every"]]
    return grid


def instances(grid, device):
    shape = grid["devices"][device]
    return [(length, width) for length in shape["lengths"] for width in shape["widths"]]


def deck(grid, device, corner):
    """One model load for every temperature, bias and (L, finger width)"""
    sign = 1 if device.startswith("nfet") else -1
    lines = [header(f"gm/ID table of {device} at {corner}", corner, grid["temperatures"][0]).rstrip("\n")]

    # shared bias sources, source at ground; the sign makes a pfet's voltages negative
    lines += ["vg g 0 0", "vd dd 0 0", "vb b 0 0", "vin in 0 dc 0 ac 1"]

    # one instance per (L, finger width), each with its drain current read by a
    # chain of unit transresistances for the noise output
    names = []
    previous = "0"
    for index, (length, width) in enumerate(instances(grid, device), 1):
        area, perimeter = finger_diffusion(width)
        lines.append(f"vm{index} d{index} dd 0")
        lines.append(f"x{index} d{index} g 0 b sky130_fd_pr__{device} W={width} L={length} nf=1 "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
        lines.append(f"hn{index} n{index} {previous} vm{index} 1")
        previous = f"n{index}"
        names.append(kit_instance(f"x{index}", device))
    output = previous

    vgs, vds, vsb = grid["vgs"], grid["vds"], grid["vsb"]
    coarse = grid["vds_coarse"]
    full_saves = " ".join(f"@{name}[{quantity}]" for name in names for quantity in FULL)
    coarse_saves = " ".join(f"@{name}[{quantity}]" for name in names for quantity in COARSE)
    noise_saves = " ".join(f"onoise.{name}.{part}" for name in names for part in ("id", "1overf"))

    lines += [".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]
    for temp_index, temp in enumerate(grid["temperatures"]):
        lines.append(f"option temp={temp:g}")
        lines.append(f"echo progress temperature {temp:g}")

        # drain and gate swept together at each bulk bias
        for vsb_index, value in enumerate(vsb):
            lines.append(f"alter vb dc={-sign * value:.6g}")
            lines.append("delete all")
            lines.append(f"save {full_saves}")
            lines.append(f"dc vg {sign * vgs[0]:.6g} {sign * vgs[-1]:.6g} {sign * (vgs[1] - vgs[0]):.6g} "
                         f"vd {sign * vds[0]:.6g} {sign * vds[-1]:.6g} {sign * (vds[1] - vds[0]):.6g}")
            lines.append(f"write full_{temp_index}_{vsb_index}.raw")
            lines.append("destroy all")
            lines.append("delete all")
            lines.append(f"save {coarse_saves}")
            lines.append(f"dc vg {sign * vgs[0]:.6g} {sign * vgs[-1]:.6g} {sign * (vgs[1] - vgs[0]):.6g} "
                         f"vd {sign * coarse[0]:.6g} {sign * coarse[-1]:.6g} "
                         f"{sign * (coarse[1] - coarse[0]):.6g}")
            lines.append(f"write coarse_{temp_index}_{vsb_index}.raw")
            lines.append("destroy all")

        # noise, one gate voltage at a time, appended to one file; save lists add
        # up in ngspice, so each analysis clears them first
        lines.append("delete all")
        for value in grid["noise_vsb"]:
            lines.append(f"alter vb dc={-sign * value:.6g}")
            for drain in grid["noise_vds"]:
                lines.append(f"alter vd dc={sign * drain:.6g}")
                for gate in vgs:
                    lines.append(f"alter vg dc={sign * gate:.6g}")
                    frequency = grid["noise_frequency"]
                    lines.append(f"noise v({output}) vin lin 1 {frequency:g} {frequency:g} 1")
                    lines.append(f"write noise_{temp_index}.raw {noise_saves}")
                    lines.append("destroy all")
    lines += ["echo progress done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_files(corner):
    """Files that the combined library's section for the corner includes"""
    library = combined_library()
    text = library.read_text()
    match = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl\s+{re.escape(corner)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise TableError(f"{library}: no section {corner}")
    files = [library]
    for name in re.findall(r"^\.include\s+(\S+)", match.group(1), re.MULTILINE):
        path = library.parent / name.strip("\"'")
        if not path.is_file():
            raise TableError(f"{library}: section {corner} includes {path}, which is missing")
        files.append(path)
    return files


def table_key(text, corner):
    # the kit's contents count, not where it is installed
    digest = hashlib.sha256(text.replace(str(combined_library()), "LIBRARY").encode())
    for path in model_files(corner):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def table_path(device, corner, folder=TABLES):
    return Path(folder) / f"{device}_{corner}.npz"


def _check_sweep(plot, path, vgs, vds, sign):
    points = len(vgs) * len(vds)
    sweep = plot.get("v(v-sweep)")
    if sweep is None or len(sweep) != points:
        found = 0 if sweep is None else len(sweep)
        raise TableError(f"{path}: {found} points, expected {points}")
    expected = np.tile(sign * vgs, len(vds))
    if np.max(np.abs(sweep - expected)) > 1e-6:
        raise TableError(f"{path}: gate sweep out of the expected order")


def collect(grid, device, folder):
    """Arrays of the table from the raw files of one run"""
    sign = 1 if device.startswith("nfet") else -1
    shapes = instances(grid, device)
    names = [kit_instance(f"x{index}", device) for index in range(1, len(shapes) + 1)]
    lengths = grid["devices"][device]["lengths"]
    widths = grid["devices"][device]["widths"]
    vgs, vds, vsb, coarse = grid["vgs"], grid["vds"], grid["vsb"], grid["vds_coarse"]
    temps = grid["temperatures"]
    full_shape = (len(temps), len(lengths), len(widths), len(vsb), len(vds), len(vgs))
    coarse_shape = (len(temps), len(lengths), len(widths), len(vsb), len(coarse), len(vgs))
    noise_shape = (len(temps), len(lengths), len(widths), len(grid["noise_vsb"]),
                   len(grid["noise_vds"]), len(vgs))

    arrays = {quantity: np.zeros(full_shape) for quantity in FULL}
    arrays.update({quantity: np.zeros(coarse_shape) for quantity in COARSE})
    noise = {part: np.zeros(noise_shape) for part in ("id", "1overf")}

    for temp_index in range(len(temps)):
        for vsb_index in range(len(vsb)):
            for kind, quantities, drains in (("full", FULL, vds), ("coarse", COARSE, coarse)):
                path = Path(folder) / f"{kind}_{temp_index}_{vsb_index}.raw"
                plots = read_raw(path)
                if len(plots) != 1:
                    raise TableError(f"{path}: {len(plots)} plots, expected 1")
                plot = plots[0]
                _check_sweep(plot, path, vgs, drains, sign)
                for index, name in enumerate(names):
                    length_index, width_index = divmod(index, len(widths))
                    for quantity in quantities:
                        values = device_vector(plot, name, quantity).reshape(len(drains), len(vgs))
                        arrays[quantity][temp_index, length_index, width_index, vsb_index] = values

        # noise plots in loop order: bulk, drain, gate
        path = Path(folder) / f"noise_{temp_index}.raw"
        plots = read_raw(path)
        expected = len(grid["noise_vsb"]) * len(grid["noise_vds"]) * len(vgs)
        if len(plots) != expected:
            raise TableError(f"{path}: {len(plots)} noise plots, expected {expected}")
        for plot_index, plot in enumerate(plots):
            vsb_index, rest = divmod(plot_index, len(grid["noise_vds"]) * len(vgs))
            vds_index, vgs_index = divmod(rest, len(vgs))
            for index, name in enumerate(names):
                length_index, width_index = divmod(index, len(widths))
                for part in ("id", "1overf"):
                    key = f"onoise.{name}.{part}"
                    if key not in plot or len(plot[key]) != 1:
                        raise TableError(f"{path}: no single value of {key}")
                    noise[part][temp_index, length_index, width_index, vsb_index, vds_index,
                                vgs_index] = plot[key][0]

    # per finger, in the device's own sense
    current = np.abs(arrays["id"])
    if np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise TableError(f"{folder}: zero or non-finite drain current in the sweep")
    table = {
        "id": current.astype(np.float32),
        "gm_id": (arrays["gm"] / current).astype(np.float16),
        "gmb_id": (arrays["gmbs"] / current).astype(np.float16),
        "gds_id": (arrays["gds"] / current).astype(np.float16),
        "cgg": (arrays["cgg"] * 1e15).astype(np.float16),
        "cgs": (-arrays["cgs"] * 1e15).astype(np.float16),
        "cgd": (-arrays["cgd"] * 1e15).astype(np.float16),
        "cdd": (arrays["cdd"] * 1e15).astype(np.float16),
        "cbs": (-arrays["cbs"] * 1e15).astype(np.float16),
        "capbs": (arrays["capbs"] * 1e15).astype(np.float16),
        "capbd": (arrays["capbd"] * 1e15).astype(np.float16),
        "vth": np.abs(arrays["vth"]).astype(np.float16),
        "sid_thermal": (noise["id"] ** 2).astype(np.float32),
        "sid_flicker": (noise["1overf"] ** 2).astype(np.float32),
    }
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{folder}: {name} has values outside its storage range")
    table.update({
        "temp": np.array(temps), "length": np.array(lengths), "width": np.array(widths),
        "vsb": vsb, "vds": vds, "vgs": vgs, "vds_coarse": coarse,
        "noise_vds": np.array(grid["noise_vds"]), "noise_vsb": np.array(grid["noise_vsb"]),
    })
    return table


def build_one(grid, device, corner, out=TABLES, run_root=None, force=False):
    """Sweep one device at one corner, unless its table is up to date"""
    started = time.monotonic()
    text = deck(grid, device, corner)
    key = table_key(text, corner)
    target = table_path(device, corner, out)
    if target.is_file() and not force:
        with np.load(target) as existing:
            if str(existing["key"]) == key:
                return target, 0.0, "up to date"

    # raw files of a run take about 80 MB, so they stay out of build/ and go once read
    folder = Path(run_root or tempfile.mkdtemp(prefix="aitsizer-tables-")) / f"{device}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    try:
        run(folder, text, name="sweep.sp", timeout=3600)
        table = collect(grid, device, folder)
    except (SpiceError, TableError) as error:
        raise TableError(f"{device} {corner}: {str(error).splitlines()[0]} (run kept in {folder})") from error

    # axes, units and key go in the file with the arrays
    meta = {"device": device, "corner": corner, "key": key,
            "axes": ["temp", "length", "width", "vsb", "vds", "vgs"],
            "coarse_axes": ["temp", "length", "width", "vsb", "vds_coarse", "vgs"],
            "noise_axes": ["temp", "length", "width", "noise_vsb", "noise_vds", "vgs"],
            "units": UNITS,
            "generator": "python -m aitsizer tables"}
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".part.npz")
    np.savez_compressed(partial, key=np.array(key), meta=np.array(json.dumps(meta)), **table)
    partial.replace(target)
    shutil.rmtree(folder.parent if run_root is None else folder)
    return target, time.monotonic() - started, "built"


def _job(arguments):
    grid_path, device, corner, out, force = arguments
    return build_one(load_grid(grid_path), device, corner, out, force=force)


def build_all(grid_path=GRID, out=TABLES, workers=None, force=False, devices=None, corners=None):
    grid = load_grid(grid_path)
    jobs = [(str(grid_path), device, corner, str(out), force)
            for corner in (corners or grid["corners"])
            for device in (devices or grid["devices"])]
    workers = max(1, min(len(jobs), workers or os.cpu_count() or 1))
    print(f"tables: {len(jobs)} sweeps on {workers} workers, into {out}", flush=True)
    failed = []
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_job, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            _, device, corner, _, _ = futures[future]
            try:
                path, seconds, state = future.result()
            except (SpiceError, TableError, OSError, KeyError, ValueError) as error:
                failed.append(f"{device} {corner}")
                first = str(error).splitlines()[0]
                print(f"tables: [{done}/{len(jobs)}] {device} {corner} FAILED: {first}", flush=True)
                continue
            size = path.stat().st_size / 1e6
            print(f"tables: [{done}/{len(jobs)}] {device} {corner} {state}"
                  f"{f' in {seconds:.1f} s' if seconds else ''}, {size:.1f} MB", flush=True)
    print(f"tables: {len(jobs) - len(failed)} of {len(jobs)} ready in "
          f"{time.monotonic() - started:.1f} s", flush=True)
    if failed:
        print(f"tables: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0
