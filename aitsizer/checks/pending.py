"""Met rows against the pending list"""

import re
import sys
from fnmatch import fnmatchcase
from pathlib import Path

KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/-]+)*$")


class ListError(ValueError):
    pass


def read_rows(path, need_reason):
    """Keys of a list file, one row a line; '#' starts a comment"""
    path = Path(path)
    if not path.is_file():
        raise ListError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        key = parts[0]
        if not KEY.match(key):
            raise ListError(f"{path}:{number}: cannot read key '{key}'")
        if need_reason and len(parts) < 2:
            raise ListError(f"{path}:{number}: row '{key}' gives no reason")
        if not need_reason and len(parts) > 1:
            raise ListError(f"{path}:{number}: cannot read '{text}': one key a line")
        rows.append(key)
    return rows


def covers(pending, met):
    """True when the pending key names the met row or a group that holds it"""
    pending_parts = pending.split(":")
    met_parts = met.split(":")
    if len(pending_parts) > len(met_parts):
        return False
    return all(fnmatchcase(m, p) for p, m in zip(pending_parts, met_parts))


def check(pending_path, met_path):
    pending = read_rows(pending_path, need_reason=True)
    met = read_rows(met_path, need_reason=False)
    faults = []
    for row in met:
        for key in pending:
            if covers(key, row):
                faults.append(f"met row {row} is pending again under {key}")
    return pending, met, faults


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    pending_path = argv[0] if argv else "signoff/pending"
    met_path = argv[1] if len(argv) > 1 else "signoff/met"
    try:
        pending, met, faults = check(pending_path, met_path)
    except ListError as error:
        print(f"FAIL: {error}")
        return 1
    for fault in faults:
        print(f"FAIL: {fault}")
    if faults:
        return 1
    print(f"ok: {len(pending)} pending rows, none covers any of {len(met)} met rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
