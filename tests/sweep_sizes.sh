#!/usr/bin/env bash
# Primitive size sweep through signoff
set -euo pipefail
cases=${1:-tests/cases/size_sweep.txt}
[ -f "$cases" ] || { echo "FAIL: no sweep list $cases"; exit 1; }
failed=0
count=0
while read -r name pair_w pair_n pair_l nfet_w nfet_n nfet_l extra; do
    case "$name" in ''|\#*) continue ;; esac
    if [ -z "${nfet_l:-}" ] || [ -n "${extra:-}" ]; then
        echo "FAIL: cannot read the sweep row '$name'"; exit 1
    fi
    count=$((count + 1))
    work=build/sweep/$name

    # copy the project's tracked files, as they are in the work tree
    rm -rf "$work"
    mkdir -p "$work"
    git ls-files -z | xargs -0 cp --parents -t "$work"

    # set the sizes, rebuild the views and judge them
    (
        cd "$work"
        python3 - "$pair_w" "$pair_n" "$pair_l" "$nfet_w" "$nfet_n" "$nfet_l" <<'PY'
import json, sys
values = sys.argv[1:]
for cell, (width, fingers, length) in (("bd_pair", values[0:3]), ("nfet_unit", values[3:6])):
    path = f"designs/{cell}/sizes.json"
    sizes = json.load(open(path))
    sizes.update(finger_width=float(width), fingers=int(fingers), length=float(length))
    json.dump(sizes, open(path, "w"), indent=2)
PY
        make -s cells layout netlist >sweep.out 2>&1
        signoff run signoff/ota_mmzcc.toml --only drc,lvs,pex >>sweep.out 2>&1
    ) && result=ok || result=FAIL
    echo "$result: $name (bd_pair $pair_w x $pair_n, L $pair_l; nfet_unit $nfet_w x $nfet_n, L $nfet_l)"
    if [ "$result" = FAIL ]; then
        failed=$((failed + 1))
        grep -E "fail|FAIL|rror" "$work/sweep.out" | head -n 10 || true
    fi
done < "$cases"
echo "size sweep: $count sizes, $failed failed"
[ "$count" -gt 0 ] && [ "$failed" -eq 0 ]
