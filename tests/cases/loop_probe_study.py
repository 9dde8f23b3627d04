"""The loop bench's phase margin against the replica-loaded broken loop, at every corner"""

# Runs the netlisted loop bench and tests/cases/loop_replica.spice on the committed
# schematic of ota_mmzcc at every corner of the specification and VCM 0.1, 0.25 and
# 0.4 V, and prints one table row per point: the double injection (the bench's pm_deg),
# a voltage probe alone (the bench's first ac), the replica, and the differences. Sizing,
# "Phase margin probe" holds its output. Usage, from the repository's root:
#     python3 tests/cases/loop_probe_study.py [jobs]

import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aitsizer.size.spec import DEFAULT, read  # noqa: E402
from aitsizer.spice import figure, header, run  # noqa: E402
from aitsizer.views.xschem import netlist, netlist_bench  # noqa: E402

CELL = "ota_mmzcc"
VCMS = (0.1, 0.25, 0.4)
CL = 15e-12
IREF = 50e-9
REPLICA = Path("tests/cases/loop_replica.spice")
# the phase margin of the bench's first ac alone, a voltage probe
VOLTAGE_ONLY = ["let tv_db = db(ac1.tv)",
                "let tv_phase = 180 / pi * cph(ac1.tv)",
                "meas ac tv_unity find tv_phase when tv_db=0 fall=1",
                "let pm_voltage = 180 + tv_unity",
                "print pm_voltage"]


def deck(body, at, vcm, probes=()):
    if probes:
        if body.count("\n.endc") != 1:
            raise SystemExit("the loop bench holds no single .endc for the probes")
        body = body.replace("\n.endc", "\n" + "\n".join(probes) + "\n.endc")
    parameters = f".param vdd={at.vdd:g} vcm={vcm:g} cl={CL:g} iref={IREF:g}\n"
    return header(f"loop probe study at {at.name}, VCM {vcm:g} V", at.process, at.temp) + parameters + body


def point(job):
    root, at, vcm, loop_text, replica_text = job
    folder = Path(root) / f"{at.name}_{vcm:g}"
    loop_log = run(folder / "loop", deck(loop_text, at, vcm, VOLTAGE_ONLY))
    replica_log = run(folder / "replica", deck(replica_text, at, vcm))
    return (at.name, vcm, figure(loop_log, "pm_deg"), figure(loop_log, "pm_voltage"),
            figure(replica_log, "pm_replica"))


def main(jobs):
    corners = read(DEFAULT).corners
    with tempfile.TemporaryDirectory() as root:
        cell = netlist(Path("designs") / CELL / f"{CELL}.sch", Path(root) / f"{CELL}.spice")
        loop = netlist_bench(Path("benches") / "loop.sch", Path(root) / "loop.spice")
        loop_text = loop.read_text()
        replica_text = REPLICA.read_text() + cell.read_text()
        work = [(root, at, vcm, loop_text, replica_text) for at in corners for vcm in VCMS]
        with ProcessPoolExecutor(jobs) as pool:
            rows = list(pool.map(point, work))
    print("| corner | VCM (V) | double injection (deg) | voltage alone (deg) | replica (deg) "
          "| replica - double | voltage - double |")
    print("|---|---|---|---|---|---|---|")
    for name, vcm, double, voltage, replica in rows:
        print(f"| {name} | {vcm:g} | {double:.3f} | {voltage:.3f} | {replica:.3f} "
              f"| {replica - double:+.3f} | {voltage - double:+.3f} |")
    worst = min(rows, key=lambda row: row[2])
    gaps = [row[4] - row[2] for row in rows]
    voltage_gaps = [row[3] - row[2] for row in rows]
    print(f"least double-injection margin {worst[2]:.3f} deg at {worst[0]}, VCM {worst[1]:g} V")
    print(f"replica - double from {min(gaps):+.3f} to {max(gaps):+.3f} deg; "
          f"voltage - double from {min(voltage_gaps):+.3f} to {max(voltage_gaps):+.3f} deg")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 4)
