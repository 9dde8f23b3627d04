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
from aitsizer.size.optimise import START, Sizer  # noqa: E402
from aitsizer.size.spec import DEFAULT, read  # noqa: E402

# changes to the start: finger counts by device, (finger width index, L index) by group
TRIALS = {
    "MC at one finger": {"MC": 1},
    "MC at one finger of W 0.5 um, L 8 um": {"MC": 1, "ppf": (0, 4)},
    "and the mirror and the output stage at L 2 um": {"MC": 1, "ppf": (0, 4), "load": (3, 2), "output": (3, 2)},
}


def point(sizer, changes):
    """The start's search variables with changes made"""
    x = sizer.space.start()
    for index, (kind, key) in enumerate(sizer.space.names):
        if kind in ("width", "length") and key in changes:
            x[index] = changes[key][0 if kind == "width" else 1]
        elif kind == "fingers" and key in changes:
            x[index] = changes[key]
    return x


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
        report(sizer, "the start", sizer.space.start())
        for label, changes in TRIALS.items():
            report(sizer, label, point(sizer, changes))
    elif mode == "search":
        last = list(TRIALS.values())[-1]
        START["groups"].update({key: value for key, value in last.items() if key in START["groups"]})
        START["fingers"].update({key: value for key, value in last.items() if key in START["fingers"]})
        report(sizer, "the sizer's end", sizer.run())
    else:
        raise SystemExit("usage: latch_attempts.py hand|search")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "hand")
