"""Circuit changes tried for ota_mmzcc's box, each sized by the sizer (Sizing,
"Floorplan: attempts")"""

# Each attempt changes the circuit or the floorplan in this process only, before the
# sizer is imported, and runs the search from a sizes.json; the best point, its box,
# its summed violation and every constraint it misses go to build/attempts/NAME_START.json.
# Usage, from the repository's root, after make tables:
#     python3 tests/cases/floorplan_attempts.py NAME [START]
# NAME is one of ATTEMPTS; START is a sizes.json (designs/ota_mmzcc/sizes.json by
# default) or "hand", the hand design of the unchanged circuit (Sizing, "Start from the
# specification"), which a child process writes to build/attempts/hand.json.

import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aitsizer.size import topology  # noqa: E402

OUT = Path("build/attempts")


def own_group(names, group):
    """Devices of names in a group of their own: a finger width and L of their own"""
    devices = tuple(replace(device, group=group) if device.name in names else device
                    for device in topology.DEVICES)
    topology.DEVICES = devices
    topology.BY_NAME = {device.name: device for device in devices}
    topology.GROUPS = tuple(dict.fromkeys(device.group for device in devices))


def cc_over_rows():
    """Cc over a mirror array, right of its met3 tracks, where it fits there: its box
    then takes no room in the rows. The plate's coupling to the buses under it is not
    counted, and the layout is not drawn."""
    from aitsizer.kit import RULES
    from aitsizer.layout import floorplan
    from aitsizer.layout.mirror import TRACK

    def fits(cc, host):
        # the source rail, the pin furthest right, is met1
        tracks = sorted(host.pins.values())[:-1]
        free = host.box[2] - (max(tracks) + TRACK / 2 + RULES["met3_space"])
        return cc.width <= free + 1e-9 and cc.height <= host.height + 1e-9

    original = floorplan._foldings

    class Over:
        """cmim at no size while it fits over pmirror or nmirror at the fold width"""

        def __init__(self, foldings):
            self.foldings = foldings
            self.cell = foldings["cmim"].cell
            self.widest = -float("inf")

        def at(self, width):
            hosts = [self.foldings[name].at(width) for name in ("pmirror", "nmirror")]
            if any(fits(self.cell, host) for host in hosts):
                return floorplan.Cell("cmim", (0.0, 0.0, 0.0, 0.0), self.cell.pins)
            return self.cell

        def below(self, width):
            return -float("inf")

    def foldings(fets, cc):
        found = original(fets, cc)
        found["cmim"] = Over(found)
        return found

    floorplan._foldings = foldings
    floorplan._plan.cache_clear()


def wide_load():
    """Twice the finger counts for the load nfets and the output nfet, so that M3 and M4
    can run at half the current density while M2 keeps the mirror rule"""
    from aitsizer.size import optimise

    optimise.FINGERS["M3"] = (1, 80)
    optimise.FINGERS["MF"] = (1, 80)
    optimise.M2_FINGERS = 192

    # read a start under the old cap, so that a clipped M2 finds its trim; the start's
    # M2 then follows the mirror rule without the cap
    encode = optimise.Space.encode

    def capped(self, entry):
        optimise.M2_FINGERS = 96
        try:
            return encode(self, entry)
        finally:
            optimise.M2_FINGERS = 192

    optimise.Space.encode = capped


ATTEMPTS = {
    "tail_group": (lambda: own_group({"MT"}, "tail"),
                   "MT, the tail source, in a group of its own, so that its L can fall where "
                   "the gain does not need it"),
    "tail_servo_group": (lambda: own_group({"MT", "MPG"}, "tail"),
                         "MT and MPG, the tail's and the servo's sources, in a group of their own"),
    "cc_over_rows": (cc_over_rows, "Cc over a mirror array where it fits right of the array's met3 tracks"),
    "wide_load": (wide_load, "M3, M4 and MF up to 80 fingers and M2 up to 192, for a lower load VGS"),
}


def hand(path):
    """Write the hand design of the unchanged circuit as a sizes.json entry"""
    from aitsizer.gmid.sweep import TABLES
    from aitsizer.size.optimise import Sizer, candidate
    from aitsizer.size.spec import DEFAULT, read

    sizer = Sizer(read(DEFAULT), TABLES, log=print)
    entry = candidate(sizer.space.sizes(sizer.space.start()))
    OUT.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(entry, indent=1) + "\n")
    return 0


def main(name, start):
    # compute the hand design before the circuit changes
    if start == "hand":
        start = str(OUT / "hand.json")
        subprocess.run([sys.executable, __file__, "--hand", start], check=True)

    change, text = ATTEMPTS[name]
    change()
    import numpy as np
    from aitsizer.gmid.sweep import TABLES
    from aitsizer.size.evaluate import penalty
    from aitsizer.size.optimise import Sizer, candidate, single
    from aitsizer.size.spec import DEFAULT, read

    sizer = Sizer(read(DEFAULT), TABLES, log=print)
    entry = json.loads(Path(start).read_text())
    print(f"attempt {name}: {text}; from {start}", flush=True)
    x = sizer.run(start_entry=entry)
    best = candidate(sizer.space.sizes(x))
    result = sizer.evaluator.evaluate(single(best), sizer.evaluator.vcm_all)
    missed = {f"{corner} {constraint}": float(np.min(slack)) for corner, slacks in result.slack.items()
              for constraint, slack in slacks.items() if not float(np.min(slack)) >= 0}
    record = {"attempt": name, "change": text, "start": str(start),
              "generator": "written by tests/cases/floorplan_attempts.py",
              "summed_violation": float(np.ravel(penalty(result))[0]),
              "box_um2": float(result.area[0]), "evaluations": sizer.evaluations,
              "missed": missed, "sizes": best}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{name}_{Path(start).stem}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"attempt {name}: summed violation {record['summed_violation']:.3g}, box {record['box_um2']:.0f} um2")
    for key, slack in missed.items():
        print(f"  missed {key}: {slack:+.4g}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--hand"] and len(sys.argv) == 3:
        sys.exit(hand(sys.argv[2]))
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in ATTEMPTS:
        raise SystemExit(f"usage: floorplan_attempts.py {'|'.join(ATTEMPTS)} [START]")
    sys.exit(main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "designs/ota_mmzcc/sizes.json"))
