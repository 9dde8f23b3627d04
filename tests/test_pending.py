"""Met rows against the pending list"""

import pytest

from aitsizer.checks.pending import ListError, check, covers, main

PENDING = """# open items
ota_mmzcc:spec:gbw       no bench yet
unbuilt:sizer            not written yet
stretch:noise            not measured
"""


def write(tmp_path, pending, met):
    (tmp_path / "pending").write_text(pending)
    (tmp_path / "met").write_text(met)
    return str(tmp_path / "pending"), str(tmp_path / "met")


def test_no_met_rows(tmp_path):
    print("pending list with no met row passes")
    paths = write(tmp_path, PENDING, "# none yet\n")
    assert check(*paths)[2] == []
    assert main(list(paths)) == 0


def test_the_project_lists():
    print("the project's own signoff/pending and signoff/met")
    assert main(["signoff/pending", "signoff/met"]) == 0


@pytest.mark.parametrize("added", [
    "ota_mmzcc:spec:dc_gain   lower again at ss_0c",
    "ota_mmzcc:spec           every row open again",
    "ota_mmzcc:*              everything open again",
    "ota_mmzcc:spec:dc_*      gain rows open again"])
def test_met_row_added_again_fails(tmp_path, added):
    print(f"met row dc_gain re-added as '{added.split()[0]}' fails")
    paths = write(tmp_path, PENDING + added + "\n", "ota_mmzcc:spec:dc_gain\n")
    faults = check(*paths)[2]
    assert len(faults) == 1 and "dc_gain" in faults[0]
    assert main(list(paths)) == 1


def test_other_rows_do_not_cover():
    print("a pending row of another row or check does not cover a met row")
    assert not covers("ota_mmzcc:spec:gbw", "ota_mmzcc:spec:dc_gain")
    assert not covers("ota_mmzcc:faults", "ota_mmzcc:spec:dc_gain")
    assert not covers("ota_mmzcc:spec:dc_gain", "ota_mmzcc:spec")
    assert covers("stretch:noise", "stretch:noise")


@pytest.mark.parametrize("pending,met", [
    (PENDING + "ota_mmzcc:spec:area\n", ""),
    (PENDING + "bad?key reason\n", ""),
    (PENDING, "ota mmzcc spec\n"),
    (PENDING, "ota_mmzcc:spec:(gain)\n")])
def test_garbled_rows_fail(tmp_path, pending, met):
    print("a row with no reason or an unreadable key fails")
    paths = write(tmp_path, pending, met)
    with pytest.raises(ListError):
        check(*paths)
    assert main(list(paths)) == 1


def test_missing_list_fails(tmp_path):
    print("a missing list fails")
    pending, met = write(tmp_path, PENDING, "")
    assert main([pending, str(tmp_path / "absent")]) == 1
    assert main([str(tmp_path / "absent"), met]) == 1
