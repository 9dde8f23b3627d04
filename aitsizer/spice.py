"""Ngspice decks"""

import re
import subprocess
from pathlib import Path

from aitsizer.kit import combined_library

# Lines of an ngspice log that void a run, even when it exits with status 0
ERRORS = re.compile(
    r"\berror\b|could not find a valid modelname|no model available|no model found"
    r"|is not available or has zero length|simulation\(s\) aborted|failed!",
    re.IGNORECASE)

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


# Ngspice picks the kit's model bin from W as written unless wnflag is set, and then
# from W/nf. Magic extracts one device per finger, so every deck sets it to bin alike.
OPTIONS = "wnflag=1"


def header(title, section="tt", temp=27):
    return (f"* {title}\n"
            f".lib {combined_library()} {section}\n"
            f".option {OPTIONS}\n"
            f".temp {temp}\n")


def run(folder, deck, name="deck.sp", timeout=600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(deck)

    # run in the deck's own folder, so wrdata files land beside it
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice did not run on {path}: {error}") from error
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)

    # check the exit status and the log
    errors = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed on {path} (exit {result.returncode}): "
                         f"{'; '.join(errors[:3]) or 'no error line'}\n{log}")
    return log


def figure(log, name):
    values = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if len(values) != 1:
        raise SpiceError(f"expected one figure '{name}', found {len(values)}\n{log}")
    try:
        return float(values[0])
    except ValueError as error:
        raise SpiceError(f"figure '{name}' is not a number: {values[0]}\n{log}") from error


def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of name to array"""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: missing raw file")
    data = path.read_bytes()
    plots = []
    offset = 0
    while offset < len(data):
        # header lines up to the binary marker
        marker = data.find(b"Binary:\n", offset)
        if marker < 0:
            raise SpiceError(f"{path}: no binary section after byte {offset}")
        header = data[offset:marker].decode("ascii", "replace").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in header:
            if in_variables:
                parts = line.split()
                if len(parts) < 3:
                    raise SpiceError(f"{path}: cannot read variable line '{line}'")
                names.append(parts[1])
            elif line.startswith("Variables:"):
                in_variables = True
            elif ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise SpiceError(f"{path}: header without variable or point count") from error
        if len(names) != count:
            raise SpiceError(f"{path}: expected {count} variables, read {len(names)}")

        # values point by point, each real or a real and imaginary pair
        width = 2 if "complex" in fields.get("Flags", "") else 1
        start = marker + len(b"Binary:\n")
        size = count * points * 8 * width
        if start + size > len(data):
            raise SpiceError(f"{path}: {points} points announced, file ends early")
        values = np.frombuffer(data, dtype="<f8", count=count * points * width, offset=start)
        values = values.reshape(points, count, width)
        values = values[..., 0] + 1j * values[..., 1] if width == 2 else values[..., 0]
        plots.append({name: values[:, index] for index, name in enumerate(names)})
        offset = start + size
    if not plots:
        raise SpiceError(f"{path}: no plot")
    return plots


def kit_instance(path, device):
    """The BSIM4 instance inside a kit subcircuit at an instance path, such as x3 or xdut.x3"""
    return f"m.{path}.msky130_fd_pr__{device}"


def device_vector(plot, name, quantity):
    """An operating-point value of a device over a plot; ngspice wraps currents in i()
    and voltages in v()"""
    for key in (f"@{name}[{quantity}]", f"i(@{name}[{quantity}])", f"v(@{name}[{quantity}])"):
        if key in plot:
            return plot[key]
    raise SpiceError(f"the plot has no {quantity} of {name}")
