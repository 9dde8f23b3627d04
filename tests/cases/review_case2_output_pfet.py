"""Output pfet gds/ID against VSD"""

# Second review, case 2: the output stage's pfet load at 450 nA, 70 C, tt, set at
# VSD 0.25 V and then moved to the VSD that OUT = VCM = 0.4 V leaves it.

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aitsizer.spice import header, run  # noqa: E402

CURRENT = 450e-9


def deck(sweep, gate, drain, data, temp, length, width, fingers):
    return header("output pfet at 0.5 V", "tt", temp) + f"""\
vdd s 0 0.5
vg g 0 {gate}
vd d 0 {drain}
xm d g s s sky130_fd_pr__pfet_01v8_lvt W={width} L={length} nf={fingers}
.control
set num_threads=1
{sweep}
wrdata {data} -i(vd)
.endc
.end
"""


def simulate(folder, text):
    run(folder, text)
    return np.loadtxt(folder / "out.txt")


def main():
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        for length in (1, 4):
            # find the gate voltage for 450 nA at VSD 0.25 V
            sweep = simulate(folder, deck("dc vg 0.45 0.0 -0.001", 0.2, 0.25, "out.txt", 70, length, 10, 2))
            current = abs(sweep[:, 1])
            order = np.argsort(current)
            gate = float(np.interp(CURRENT, current[order], sweep[order, 0]))

            # sweep the drain at that gate voltage
            sweep = simulate(folder, deck("dc vd 0.45 0.1 -0.002", gate, 0.25, "out.txt", 70, length, 10, 2))
            vsd = 0.5 - sweep[:, 0]
            current = abs(sweep[:, 1])
            ratio = np.gradient(current, vsd) / current
            for target in (0.10, 0.118, 0.15, 0.25):
                index = int(np.argmin(abs(vsd - target)))
                print(f"L {length} um  VSG {0.5 - gate:.3f} V  VSD {vsd[index]:.3f} V  "
                      f"ID {current[index] * 1e9:.0f} nA  gds/ID {ratio[index]:.2f} /V")


if __name__ == "__main__":
    main()
