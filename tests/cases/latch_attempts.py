"""Attempts at a sizing of ota_mmzcc that holds the loop factor along X's way up"""

# Sizing, "Latch constraint: attempts" holds this run's output. The first attempt is
# python -m aitsizer size itself. This script runs the other two:
#     python3 tests/cases/latch_attempts.py hand     the start with MC and L changed by hand
#     python3 tests/cases/latch_attempts.py search   the sizer from the last of those points
# from the repository's root, after make tables.

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aitsizer.gmid.sweep import TABLES  # noqa: E402
from aitsizer.size.evaluate import penalty  # noqa: E402
from aitsizer.size.optimise import Sizer  # noqa: E402
from aitsizer.size.spec import DEFAULT, read  # noqa: E402

# The start of these attempts, the search's remembered start until the start was computed
# from the specification: finger width index and L index by group, fingers by device,
# and Cc's side in um
START = {
    "groups": {"nbias": (0, 0), "pbias": (3, 4), "servo": (1, 3), "pair": (3, 4), "load": (3, 1),
               "ppf": (1, 2), "feedforward": (2, 4), "output": (3, 1)},
    "fingers": {"MNR": 32, "MNB": 1, "MPB": 1, "MT": 39, "MPG": 3, "MG": 1, "M1A": 13, "M3": 22,
                "MF": 7, "MC": 3, "MZ": 3, "MO": 26, "MPO": 42, "M2": 1},
    "cc": 29.4,
}

# changes to the start: finger counts by device, (finger width index, L index) by group
TRIALS = {
    "MC at one finger": {"MC": 1},
    "MC at one finger of W 0.5 um, L 8 um": {"MC": 1, "ppf": (0, 4)},
    "and the mirror and the output stage at L 2 um": {"MC": 1, "ppf": (0, 4), "load": (3, 2), "output": (3, 2)},
}


def point(sizer, changes):
    """The start's search variables with changes made"""
    x = []
    for kind, key in sizer.space.names:
        if kind in ("width", "length"):
            pick = changes.get(key, START["groups"][key])
            x.append(pick[0 if kind == "width" else 1])
        elif kind == "fingers":
            x.append(changes.get(key, START["fingers"][key]))
        else:
            x.append(START["cc"])
    return np.array(x, dtype=float)


def report(sizer, label, x):
    result = sizer.evaluator.evaluate(sizer.space.sizes(x))
    figures = result.figures
    swing = max(float(np.max(figures[corner]["latch_swing_factor"])) for corner in figures)
    gain = min(float(np.min(figures[corner]["gain_db"])) for corner in figures)
    missed = [f"{corner} {name} {float(np.min(slack)):+.4g}" for corner, slacks in result.slack.items()
              for name, slack in slacks.items() if not float(np.min(slack)) >= 0]
    print(f"{label}: summed violation {float(np.ravel(penalty(result))[0]):.3g}, area {float(result.area[0]):.0f} um2, "
          f"worst factor along the way up {swing:.2f}, least DC gain {gain:.2f} dB")
    print("  missed (slack in each constraint's unit): " + ("; ".join(missed) or "none"))


def main(mode):
    sizer = Sizer(read(DEFAULT), TABLES, log=print if mode == "search" else (lambda *_: None))
    if mode == "hand":
        report(sizer, "the start", point(sizer, {}))
        for label, changes in TRIALS.items():
            report(sizer, label, point(sizer, changes))
    elif mode == "search":
        last = point(sizer, list(TRIALS.values())[-1])
        sizer.space.start = lambda: last
        report(sizer, "the sizer's end", sizer.run())
    else:
        raise SystemExit("usage: latch_attempts.py hand|search")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "hand")
