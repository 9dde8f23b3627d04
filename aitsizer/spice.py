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
                         f"{'; '.join(errors) or 'no error line'}\n{log}")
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
