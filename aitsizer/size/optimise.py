"""Area-minimal sizing by differential evolution"""

import itertools
import time

import numpy as np
from scipy.optimize import differential_evolution

from aitsizer.layout.draw import snap
from aitsizer.size.evaluate import Evaluator, penalty
from aitsizer.size.op import Sizes
from aitsizer.size.start import design
from aitsizer.size.topology import BY_NAME, DEVICES, GROUPS

SEED = 20261224

# finger counts searched, per device; the pair's count is four times its variable,
# because bd_pair folds each device into islands of an even finger count, two in each
# of its row pairs
FINGERS = {
    "MNR": (1, 32), "MNB": (1, 16), "MPB": (1, 24), "MT": (1, 48), "MPG": (1, 12), "MG": (1, 12),
    "M1A": (1, 16), "M3": (1, 40), "MF": (1, 40), "MC": (1, 4), "MZ": (1, 16), "MO": (1, 32),
    "MPO": (1, 64),
    "M2": (-3, 3),
}
# M2's finger count follows the mirror rule, which sets X equal to Y: its W/L is that
# of M4 scaled by the output current over M4's (MPO's share of the tail's, twice, and
# the feed-forward mirror's), then trimmed by 1.15 to the power of its variable, and
# held to at most M2_FINGERS
TRIM = 1.15
M2_FINGERS = 96
PAIR_STEP = 4
SAME = {"M1B": "M1A", "M4": "M3"}
# Mirror families: a diode and the outputs on its gate. A family move scales every
# finger count of the family alike, so the ratios stay while the density moves.
FAMILIES = {"MNR": ("MNB",), "MPB": ("MT", "MPG", "MPO"), "MZ": ("MO",), "M3": ("MF",)}
CC_SIDE = (5.0, 60.0)

# limits by count
GENERATIONS = 60
# generations without a fall of the best violation after which the evolution stops
STALL = 15
POPULATION = 3
LOCAL_PASSES = 6
# Cc's step, as a fraction of its side, in the coordinate and pair searches
LOCAL_CC_STEP = 0.05
PAIR_CC_STEP = 0.02
# rounds of the pair search, which runs only when the coordinate search ends outside
# the constraints
PAIR_ROUNDS = 3
# candidates costed at once in a descent round
BATCH = 400


class Space:
    """The search variables and their mapping to sizes"""

    def __init__(self, evaluator):
        self.evaluator = evaluator
        corner = next(iter(evaluator.tables.values()))
        self.grids = {}
        for group in GROUPS:
            model = next(device.model for device in DEVICES if device.group == group)
            axes = corner[model].axes
            self.grids[group] = (list(axes["width"]), list(axes["length"]))
        self.names = []
        bounds = []
        for group in GROUPS:
            widths, lengths = self.grids[group]
            self.names += [("width", group), ("length", group)]
            bounds += [(0, len(widths) - 1), (0, len(lengths) - 1)]
        for name, bound in FINGERS.items():
            self.names.append(("fingers", name))
            bounds.append(bound)
        self.names.append(("cc", None))
        bounds.append(CC_SIDE)
        self.bounds = bounds
        self.integrality = np.array([kind != "cc" for kind, _ in self.names])

    def start(self):
        """The hand design of the specification (Sizing, "Start from the specification")"""
        return design(self.evaluator.spec, self.evaluator.folder, self)

    def encode(self, entry):
        """The search variables of a sizes.json entry; an entry that the variables cannot
        give again exactly (a size off the grids, a group whose devices differ) fails"""
        x = np.zeros(len(self.names))
        devices = entry["devices"]
        for index, (kind, key) in enumerate(self.names):
            if kind in ("width", "length"):
                grid = self.grids[key][0 if kind == "width" else 1]
                values = {devices[device.name]["finger_width" if kind == "width" else "length"]
                          for device in DEVICES if device.group == key}
                if len(values) != 1 or not any(abs(value - next(iter(values))) < 1e-9 for value in grid):
                    raise ValueError(f"the {kind}s of group {key} are not one value of the grid: {sorted(values)}")
                x[index] = [abs(value - next(iter(values))) < 1e-9 for value in grid].index(True)
            elif kind == "fingers" and key != "M2":
                x[index] = devices[key]["fingers"] / (PAIR_STEP if key == "M1A" else 1)
            elif kind == "cc":
                x[index] = entry["cc"]["width"]
        # M2 follows the mirror rule: the least trim that gives its finger count
        trim = self.names.index(("fingers", "M2"))
        low, high = self.bounds[trim]
        wanted = {"devices": {device.name: devices[device.name] for device in DEVICES}, "cc": entry["cc"]}
        for value in range(low, high + 1):
            x[trim] = value
            if candidate(self.sizes(x)) == wanted:
                return x
        raise ValueError("the search variables do not give these sizes again")

    def steps(self, x, cc_step):
        """Single steps from x as (index, value): each integer variable one either way,
        and Cc's side by cc_step of itself, held to the bounds"""
        found = []
        for index, (kind, _) in enumerate(self.names):
            low, high = self.bounds[index]
            step = 1 if kind != "cc" else cc_step * x[index]
            for value in (x[index] - step, x[index] + step):
                value = min(max(value, low), high)
                if value != x[index] and (index, value) not in found:
                    found.append((index, value))
        return found

    def _scaled(self, x, names, factor):
        """x with the finger variables of names scaled by factor, rounded and held to
        their bounds; None where nothing moves"""
        trial = x.copy()
        for name in names:
            index = self.names.index(("fingers", name))
            low, high = self.bounds[index]
            trial[index] = min(max(round(x[index] * factor), low), high)
        return None if np.array_equal(trial, x) else trial

    def compound_moves(self, x):
        """Moves of several variables at once: a mirror family's diode one finger up or
        down with its outputs in proportion, and a group's L or finger width one step
        either way with its finger counts rescaled to keep each device's W/L"""
        moves = []
        for diode, outputs in FAMILIES.items():
            count = x[self.names.index(("fingers", diode))]
            for step in (-1, 1):
                if count + step >= 1:
                    moves.append(self._scaled(x, (diode,) + outputs, (count + step) / count))
        for group in GROUPS:
            widths, lengths = self.grids[group]
            members = [name for name in FINGERS if name != "M2" and BY_NAME[name].group == group]
            for kind, grid in (("width", widths), ("length", lengths)):
                index = self.names.index((kind, group))
                now = int(round(x[index]))
                for step in (-1, 1):
                    if not 0 <= now + step < len(grid):
                        continue
                    ratio = grid[now + step] / grid[now]
                    trial = self._scaled(x, members, ratio if kind == "length" else 1 / ratio)
                    trial = x.copy() if trial is None else trial
                    trial[index] = now + step
                    moves.append(trial)
        return [move for move in moves if move is not None]

    def sizes(self, x):
        """Sizes of a population, x holding one column a candidate"""
        x = np.asarray(x, dtype=float)
        if x.ndim == 1:
            x = x[:, None]
        column = {name: x[index] for index, name in enumerate(self.names)}
        devices = {}
        for device in DEVICES:
            widths, lengths = self.grids[device.group]
            width = np.asarray(widths)[np.rint(column[("width", device.group)]).astype(int)]
            length = np.asarray(lengths)[np.rint(column[("length", device.group)]).astype(int)]
            key = SAME.get(device.name, device.name)
            fingers = np.rint(column[("fingers", key)])
            if key == "M1A":
                fingers = fingers * PAIR_STEP
            if key == "M2":
                load = devices["M3"]
                ratio = (np.ravel(devices["MF"]["fingers"]) / np.ravel(load["fingers"])
                         * np.rint(column[("fingers", "MO")]) / np.rint(column[("fingers", "MZ")])
                         + 2 * np.rint(column[("fingers", "MPO")]) / np.rint(column[("fingers", "MT")]))
                aspect = (np.ravel(load["fingers"]) * np.ravel(load["finger_width"]) / np.ravel(load["length"])
                          * ratio * TRIM ** fingers)
                fingers = np.clip(np.rint(aspect * length / width), 1, M2_FINGERS)
            devices[device.name] = {"finger_width": width[:, None], "fingers": fingers[:, None],
                                    "length": length[:, None]}
        side = np.round(column[("cc", None)] / 0.005) * 0.005
        return Sizes(devices, side[:, None])


def candidate(sizes, index=0):
    """One candidate as a sizes.json entry, snapped to the drawing grid"""
    devices = {}
    for device in DEVICES:
        size = sizes[device.name]
        devices[device.name] = {"finger_width": snap(float(np.ravel(size["finger_width"])[index])),
                                "fingers": int(np.ravel(size["fingers"])[index]),
                                "length": snap(float(np.ravel(size["length"])[index]))}
    side = snap(float(np.ravel(sizes.cc_side)[index]))
    return {"devices": devices, "cc": {"width": side, "length": side}}


def single(entry):
    """Sizes of one candidate from a sizes.json entry"""
    devices = {name: {key: np.asarray([[float(value)]]) for key, value in size.items()}
               for name, size in entry["devices"].items()}
    return Sizes(devices, np.asarray([[float(entry["cc"]["width"])]]))


def cost(result):
    """Area in units of 10000 um2 when every constraint holds, and past 10 otherwise"""
    violation = penalty(result)
    return np.where(violation > 0, 10.0 + violation, result.area / 1e4)


class Sizer:
    def __init__(self, spec, tables, stretch=False, log=print):
        self.evaluator = Evaluator(spec, tables, stretch=stretch)
        self.space = Space(self.evaluator)
        self.log = log
        self.evaluations = 0
        vcms = self.evaluator.vcm_all
        # the evolution runs at both ends and the middle of the common-mode range; the
        # descents that follow cost every common mode, because the cross-coupled loop
        # factor can peak between them (Sizing, "Search")
        self.search_vcms = tuple(sorted({vcms[0], vcms[len(vcms) // 2], vcms[-1]}))
        self.all_vcms = tuple(vcms)

    def costs(self, x, vcms=None):
        sizes = self.space.sizes(x)
        result = self.evaluator.evaluate(sizes, vcms or self.search_vcms)
        self.evaluations += np.size(sizes.cc_side)
        return np.ravel(cost(result))

    def run(self, generations=GENERATIONS, population=POPULATION, passes=LOCAL_PASSES,
            pair_rounds=PAIR_ROUNDS, start_entry=None):
        """The search from the hand design, or from start_entry (a sizes.json entry)"""
        start = time.monotonic()
        best = {"cost": np.inf, "generation": 0, "since": 0}

        def progress(intermediate_result):
            best["generation"] += 1
            value = float(intermediate_result.fun)
            state = "feasible" if value < 10 else f"violation {value - 10:.3g}"
            self.log(f"generation {best['generation']:3d}: {self.evaluations:6d} evaluations, "
                     f"best {state}, area {value * 1e4 if value < 10 else float('nan'):.0f} um2, "
                     f"{time.monotonic() - start:.0f} s")

            # stop an evolution whose best stays outside the constraints without moving
            if value < best["cost"]:
                best["cost"], best["since"] = value, best["generation"]
            if value >= 10 and best["generation"] - best["since"] >= STALL:
                self.log(f"the best violation has not moved for {STALL} generations; the evolution stops")
                return True
            return False

        result = differential_evolution(
            lambda x: self.costs(x), self.space.bounds, integrality=self.space.integrality,
            seed=SEED, maxiter=generations, popsize=population, tol=0.0, atol=0.0,
            mutation=(0.5, 1.0), recombination=0.7, init="latinhypercube",
            x0=self.space.start() if start_entry is None else self.space.encode(start_entry), polish=False, vectorized=True, updating="deferred",
            callback=progress)
        x = np.array(result.x)
        x = self.local(x, passes)
        if float(self.costs(x, self.all_vcms)[0]) >= 10:
            x = self.pairs(x, pair_rounds)
        return x

    def descend(self, x, rounds, moves_of, label):
        """Greedy descent: each round costs every move that moves_of gives for x, in
        batches, and keeps the best while the cost falls, every common mode costed"""
        best = float(self.costs(x, self.all_vcms)[0])
        for number in range(rounds):
            moves = moves_of(x)
            if not moves:
                break
            costs = np.concatenate([self.costs(np.stack(moves[start:start + BATCH], axis=1),
                                               self.all_vcms)
                                    for start in range(0, len(moves), BATCH)])
            pick = int(np.argmin(costs))
            self.log(f"{label} {number + 1}: {len(moves)} moves, best {costs[pick]:.4g} against {best:.4g}")
            if costs[pick] >= best:
                break
            x, best = moves[pick], float(costs[pick])
        return x

    def pairs(self, x, rounds=PAIR_ROUNDS):
        """Pair search: every two single steps of the coordinate search taken together,
        the best kept while the cost falls; for a candidate that one step at a time
        cannot bring inside the constraints"""
        def moves_of(x):
            moves = []
            for (first, a), (second, b) in itertools.combinations(self.space.steps(x, PAIR_CC_STEP), 2):
                if first != second:
                    trial = x.copy()
                    trial[first], trial[second] = a, b
                    moves.append(trial)
            return moves
        return self.descend(x, rounds, moves_of, "pair round")

    def local(self, x, passes=LOCAL_PASSES):
        """Coordinate search: each integer variable one step either way, and the
        compound moves of Space, the best kept while the cost falls: the violation
        first, then the area"""
        def moves_of(x):
            moves = []
            for index, value in self.space.steps(x, LOCAL_CC_STEP):
                trial = x.copy()
                trial[index] = value
                moves.append(trial)
            return moves + self.space.compound_moves(x)
        return self.descend(x, passes, moves_of, "local pass")
