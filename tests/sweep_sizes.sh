#!/usr/bin/env bash
# Primitive size sweep through signoff
set -euo pipefail
cases=${1:-tests/cases/size_sweep.txt}
[ -f "$cases" ] || { echo "FAIL: no sweep list $cases"; exit 1; }
failed=0
count=0
while read -r name fields; do
    case "$name" in ''|\#*) continue ;; esac
    read -r -a values <<< "$fields"

    # a mirror row sets every mirror device of ota_mmzcc; any other row sets bd_pair and nfet_unit
    kind=primitives
    expected=6
    if [ "${values[0]:-}" = mirror ]; then
        kind=mirror
        expected=4
    fi
    if [ "${#values[@]}" -ne "$expected" ]; then
        echo "FAIL: cannot read the sweep row '$name'"; exit 1
    fi
    if [ "$kind" = mirror ]; then
        about="pmirror and nmirror ${values[1]} x ${values[3]} fingers, L ${values[2]}"
    else
        about="bd_pair ${values[0]} x ${values[1]}, L ${values[2]}; nfet_unit ${values[3]} x ${values[4]}, L ${values[5]}"
    fi
    count=$((count + 1))
    work=build/sweep/$name

    # copy the project's files as they are in the work tree, new ones not yet added included
    rm -rf "$work"
    mkdir -p "$work"
    git ls-files -z --cached --others --exclude-standard | while IFS= read -r -d '' file; do
        [ -e "$file" ] && printf '%s\0' "$file"
    done | xargs -0 cp --parents -t "$work"

    # set the sizes, rebuild the views and judge them
    (
        cd "$work"
        # a step that fails fails the row, so the checks never judge sizes that were not set
        python3 - "$kind" "${values[@]}" <<'PY' &&
import json, sys
kind, values = sys.argv[1], sys.argv[2:]


def fet(width, fingers, length):
    return dict(finger_width=float(width), fingers=int(fingers), length=float(length))


if kind == "primitives":
    # bd_pair is drawn at the size of M1A and M1B
    path = "designs/ota_mmzcc/sizes.json"
    sizes = json.load(open(path))
    for name in ("M1A", "M1B"):
        sizes["devices"][name].update(fet(*values[0:3]))
    json.dump(sizes, open(path, "w"), indent=2)
    path = "designs/nfet_unit/sizes.json"
    sizes = json.load(open(path))
    sizes.update(fet(*values[3:6]))
    json.dump(sizes, open(path, "w"), indent=2)
else:
    from aitsizer.size.optimise import FINGERS, M2_FINGERS, SAME
    from aitsizer.size.topology import DEVICES
    _, width, length, fingers = values
    path = "designs/ota_mmzcc/sizes.json"
    sizes = json.load(open(path))
    for device in DEVICES:
        if device.group == "pair":
            continue
        if fingers == "max":
            count = M2_FINGERS if device.name == "M2" else FINGERS[SAME.get(device.name, device.name)][1]
        else:
            count = int(fingers)
        sizes["devices"][device.name].update(finger_width=float(width), fingers=count, length=float(length))
    json.dump(sizes, open(path, "w"), indent=2)
PY
        make -s cells layout netlist >sweep.out 2>&1 &&
        signoff run signoff/ota_mmzcc.toml --only drc,lvs,pex >>sweep.out 2>&1
    ) && result=ok || result=FAIL
    echo "$result: $name ($about)"
    if [ "$result" = FAIL ]; then
        failed=$((failed + 1))
        grep -E "fail|FAIL|rror" "$work/sweep.out" | head -n 10 || true
    fi
done < "$cases"
echo "size sweep: $count sizes, $failed failed"
[ "$count" -gt 0 ] && [ "$failed" -eq 0 ]
