"""Multi-finger forms of the pair pfet and a mirror nfet against one finger"""

# The lookups command's 2x and 4x points are copies of one finger. This run draws 2
# and 4 fingers in other ways (unshared diffusion, no area or perimeter, the
# schematic's NRD and NRS, one kit instance with nf) and prints each form's change of
# gm/ID, ID/W, gm/gds and gmb/ID against one finger, at tt_0c, fs_70c and sf_0c.

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aitsizer.spice import header, kit_instance, read_raw, run, device_vector  # noqa: E402

# device, finger width, L, VGS, VDS, VSB in the device's own sense (ota_mmzcc at tt_0c)
DEVICES = {
    "m1a": ("pfet_01v8_lvt", 5.0, 4.0, 0.227858524, 0.108904616, -0.114144017),
    "m3": ("nfet_01v8_lvt", 5.0, 1.0, 0.259132153, 0.259132115, 0.0),
}
SD_GAP, SD_END = 0.30, 0.30
QUANTITIES = ("id", "gm", "gmbs", "gds", "ibs", "ibd")


def forms(width, count):
    shared = f"ad={width * SD_GAP / 2:g} as={width * SD_GAP / 2:g} pd={width + SD_GAP:g} ps={width + SD_GAP:g}"
    lone = f"ad={width * SD_END:g} as={width * SD_END:g} pd={width + 2 * SD_END:g} ps={width + 2 * SD_END:g}"
    total = (f"ad={count * width * SD_GAP / 2:g} as={count * width * SD_GAP / 2:g} "
             f"pd={count * (width + SD_GAP):g} ps={count * (width + SD_GAP):g}")
    return {
        "copies": [(f"W={width:g}", "nf=1", shared)] * count,
        "schematic": [(f"W={width:g}", "nf=1", shared + " nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0")] * count,
        "lone": [(f"W={width:g}", "nf=1", lone)] * count,
        "bare": [(f"W={width:g}", "nf=1", "")] * count,
        "nf": [(f"W={count * width:g}", f"nf={count}", total)],
    }


def deck(corner, temp):
    lines = [header(f"multi-finger forms at {corner}", corner, temp).rstrip("\n")]
    names = {}
    for label, (device, width, length, vgs, vds, vsb) in DEVICES.items():
        sign = 1 if device.startswith("nfet") else -1
        lines += [f"vg{label} g{label} 0 {sign * vgs}", f"vd{label} d{label} 0 {sign * vds}",
                  f"vb{label} b{label} 0 {-sign * vsb}"]
        lines.append(f"x{label}_ref d{label} g{label} 0 b{label} sky130_fd_pr__{device} W={width:g} L={length:g} "
                     f"nf=1 ad={width * SD_GAP / 2:g} as={width * SD_GAP / 2:g} pd={width + SD_GAP:g} ps={width + SD_GAP:g}")
        names[label, "ref", 1] = [f"x{label}_ref"]
        for count in (2, 4):
            for form, items in forms(width, count).items():
                group = []
                for index, (w, nf, geometry) in enumerate(items):
                    name = f"x{label}_{form}_{count}_{index}"
                    lines.append(f"{name} d{label} g{label} 0 b{label} sky130_fd_pr__{device} {w} L={length:g} {nf} {geometry}")
                    group.append(name)
                names[label, form, count] = group
    saves = [f"@{kit_instance(name, DEVICES[key[0]][0])}[{q}]" for key, group in names.items()
             for name in group for q in QUANTITIES]
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    lines += [f"save {' '.join(saves[i:i + 24])}" for i in range(0, len(saves), 24)]
    lines += ["op", "write forms.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def main(root):
    for corner, temp in (("tt", 0), ("fs", 70), ("sf", 0)):
        folder = Path(root) / f"{corner}_{temp}c"
        text, names = deck(corner, temp)
        run(folder, text, "forms.sp")
        plot = read_raw(folder / "forms.raw")[0]
        print(f"== {corner}_{temp}c")
        for label, (device, width, *_rest) in DEVICES.items():
            def total(group):
                out = dict.fromkeys(QUANTITIES, 0.0)
                for name in group:
                    for q in QUANTITIES:
                        out[q] += float(device_vector(plot, kit_instance(name, device), q)[0])
                out["id"] = abs(out["id"])
                return out

            ref = total(names[label, "ref", 1])
            fig = lambda t, w: {"gm/ID": t["gm"] / t["id"], "ID/W": t["id"] / w,
                                "gm/gds": t["gm"] / t["gds"], "gmb/ID": t["gmbs"] / t["id"]}
            base = fig(ref, width)
            print(f"{label} {device} ref: ID {ref['id'] * 1e9:.5f} nA, gm/ID {base['gm/ID']:.4f}, "
                  f"gm/gds {base['gm/gds']:.3f}, gmb/ID {base['gmb/ID']:.4f}, ibs {ref['ibs']:.3e}, ibd {ref['ibd']:.3e}")
            for (key_label, form, count), group in names.items():
                if key_label != label or form == "ref":
                    continue
                t = total(group)
                values = fig(t, width * count)
                errors = ", ".join(f"{k} {100 * (values[k] / base[k] - 1):+.2e} %" for k in base)
                print(f"  {form:9s} {count}: {errors}; ibs/count {t['ibs'] / count:.3e}")


with tempfile.TemporaryDirectory() as root:
    main(root)
