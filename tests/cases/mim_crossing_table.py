"""The MIM crossing study's table: each binding row's worst figure at every corner, with
Cc at its nominal, low and high MIM corner"""

# Reads spec/values.csv of two signoff runs, the project's (nominal MIM) and that of
# tests/cases/mim_crossing.toml (low and high MIM), and prints the table of Sizing,
# "MIM crossing". Usage, from the repository's root, after both runs:
#     python3 tests/cases/mim_crossing_table.py build/signoff/ota_mmzcc/spec/values.csv \
#         build/signoff/mim_crossing/spec/values.csv

import csv
import sys

# row, figure name in the table, worst as least (min) or greatest (max), format
ROWS = (("dc_gain", "gain (dB)", min, "{:.2f}"), ("gbw", "GBW (kHz)", min, "{:.2f}"),
        ("phase_margin", "PM (deg)", min, "{:.2f}"), ("supply_current", "supply (uA)", max, "{:.3f}"))
CAPS = ("", "_caplow", "_caphigh")


def worst_figures(paths):
    """{(row, corner as named in the run): (worst value, VCM)} over every VCM"""
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                row = record["row"]
                if row not in {name for name, *_ in ROWS}:
                    continue
                corner, *terms = record["where"].split()
                vcm = dict(term.split("=") for term in terms)["vcm"]
                values.setdefault((row, corner), []).append((float(record["value"]), vcm))
    pick = {name: worst for name, _, worst, _ in ROWS}
    return {key: pick[key[0]](found, key=lambda item: item[0]) for key, found in values.items()}


def main(paths):
    worst = worst_figures(paths)
    corners = sorted({corner for _, corner in worst if "_cap" not in corner},
                     key=lambda name: ("tt ss ff sf fs".split().index(name[:2]), name))
    for row, _, _, _ in ROWS:
        for corner in corners:
            for cap in CAPS:
                if (row, corner + cap) not in worst:
                    raise SystemExit(f"no {row} at {corner + cap} in {', '.join(paths)}")
    # Cc bears on the loop's poles and zero, not on its DC point: gain and supply current
    # are listed by their largest change, GBW and phase margin in full
    shown = [item for item in ROWS if item[0] in ("gbw", "phase_margin")]
    head = ["corner"] + [f"{label}, {cap[4:] + ' MIM' if cap else 'nominal'}"
                         for _, label, _, _ in shown for cap in CAPS]
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for corner in corners:
        cells = [corner] + [form.format(worst[(row, corner + cap)][0])
                            for row, _, _, form in shown for cap in CAPS]
        print("| " + " | ".join(cells) + " |")
    for row, label, _, _ in ROWS:
        if (row, label) in [(item[0], item[1]) for item in shown]:
            continue
        change = max(abs(worst[(row, corner + cap)][0] - worst[(row, corner)][0])
                     for corner in corners for cap in CAPS[1:])
        print(f"largest change of the worst {label} from the nominal MIM: {change:.3g}")
    for row, label, pick, form in ROWS:
        key = pick((key for key in worst if key[0] == row), key=lambda key: worst[key][0])
        print(f"worst {label}: {form.format(worst[key][0])} at {key[1]}, VCM {worst[key][1]} V")

if __name__ == "__main__":
    main(sys.argv[1:])
