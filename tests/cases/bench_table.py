"""Per-corner table of the step, noise, rejection and swing figures of a signoff run"""

# Reads every run.log of the benches under a signoff run's spec folder and prints, for
# each corner, the worst figure over its common modes, the worst corner of each figure
# in bold. Mismatch samples are left out. Testbenches, "Figures at every corner" holds
# its output. Usage, from the repository's root, after a signoff run:
#     python3 tests/cases/bench_table.py build/signoff/ota_mmzcc/spec

import re
import sys
from pathlib import Path

# bench, figure, heading, worst as least (min) or greatest (max), format
FIGURES = (
    ("step", "sr_rise_v_per_ms", "slew rise (V/ms)", min, "{:.2f}"),
    ("step", "sr_fall_v_per_ms", "slew fall (V/ms)", min, "{:.2f}"),
    ("step", "settle_1pct_us", "settling 1 % (us)", max, "{:.1f}"),
    ("noise", "vn_1k_uv", "noise at 1 kHz (uV/rtHz)", max, "{:.3f}"),
    ("rejection", "cmrr_db", "CMRR (dB)", min, "{:.1f}"),
    ("rejection", "psrr_db", "PSRR VDD (dB)", min, "{:.1f}"),
    ("rejection", "psrr_vss_db", "PSRR VSS (dB)", min, "{:.1f}"),
    ("swing", "vout_low_v", "swing low (V)", max, "{:.3f}"),
    ("swing", "vout_high_v", "swing high (V)", min, "{:.3f}"),
)
POINT = re.compile(r"^(?P<corner>.+?)_cl_[^_]+_iref_[^_]+(?:_vcm_(?P<vcm>[\d.]+))?$")
PROCESSES = "tt ss ff sf fs".split()


def read_runs_of(spec, bench):
    """{(bench, figure, corner): [(value, vcm)]} of one bench; a run without its figure
    reads None"""
    found = {}
    logs = sorted((Path(spec) / bench).glob("*/run.log"))
    if not logs:
        raise SystemExit(f"{spec}: no runs of bench {bench}")
    for log in logs:
        point = POINT.match(log.parent.name)
        if point is None:
            if "sample" in log.parent.name:
                continue
            raise SystemExit(f"{log.parent}: not a corner's folder")
        text = log.read_text(errors="replace")
        for name, figure, *_ in FIGURES:
            if name != bench:
                continue
            values = re.findall(rf"^{figure} = (\S+)\s*$", text, re.MULTILINE)
            value = float(values[-1]) if values else None
            found.setdefault((bench, figure, point["corner"]), []).append((value, point["vcm"] or "-"))
    return found


def read_runs(spec):
    found = {}
    for bench in sorted({item[0] for item in FIGURES}):
        found |= read_runs_of(spec, bench)
    return found


def worst_of(runs, pick):
    """The worst (value, vcm); a missing value is the worst of all"""
    missing = [run for run in runs if run[0] is None]
    if missing:
        return missing[0]
    return pick(runs, key=lambda run: run[0])


def main(spec):
    runs = read_runs(spec)
    corners = sorted({key[2] for key in runs},
                     key=lambda name: (PROCESSES.index(name[:2]) if name[:2] in PROCESSES else 9, name))
    worst = {}
    for bench, figure, _, pick, _ in FIGURES:
        for corner in corners:
            if (bench, figure, corner) not in runs:
                raise SystemExit(f"{spec}: no run of {bench} at {corner}")
            worst[(figure, corner)] = worst_of(runs[(bench, figure, corner)], pick)
    head = ["corner"] + [label for _, _, label, _, _ in FIGURES]
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for corner in corners:
        cells = [corner]
        for _, figure, _, pick, form in FIGURES:
            value, vcm = worst[(figure, corner)]
            present = [worst[(figure, other)] for other in corners if worst[(figure, other)][0] is not None]
            bold = value is not None and value == pick(present, key=lambda run: run[0])[0]
            text = "none" if value is None else form.format(value)
            text += f" at {vcm} V" if vcm != "-" and value is not None else ""
            cells.append(f"**{text}**" if bold else text)
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_table.py SPEC_FOLDER")
    main(sys.argv[1])
