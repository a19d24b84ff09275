"""Tests of the crossed-corner collector's reading of signoff's tables."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
from crossed import collect, read_table  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
MET = "| settling of every switch | at most 100 | 2.875 | ppm FS | ff_1v62_85 | 2.875 | 2.875 | met on the schematic |\n"
MISSED = "| stress over vdd | at most 1 | 1.0234 | x vdd | ff_1v62_85 | 1.0234 | 1.0234 | missed on the schematic |\n"
NAMES = {"settling of every switch": "sw_settle", "stress over vdd": "boot_stress"}


def write_run(runs, name, text):
    folder = runs / name / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(text)


def test_met_and_missed_rows_in_either_order(tmp_path):
    write_run(tmp_path, "sw_ff_1v62_85", HEADER + MET + MISSED)
    write_run(tmp_path, "sw_tt_1v62_85", HEADER + MISSED.replace("ff_1v62_85", "tt_1v62_85") + MET.replace("ff_1v62_85", "tt_1v62_85"))
    lines, failed = collect(tmp_path, ["sw"], ["ff_1v62_85", "tt_1v62_85"], NAMES)
    assert failed == []
    assert [line[2:5] for line in lines] == [
        ["sw_settle 2.875 ppm FS", "at most 100", "met on the schematic"],
        ["boot_stress 1.0234 x vdd", "at most 1", "missed on the schematic"],
        ["boot_stress 1.0234 x vdd", "at most 1", "missed on the schematic"],
        ["sw_settle 2.875 ppm FS", "at most 100", "met on the schematic"],
    ]
    assert lines[0][:2] == ["sw", "ff_1v62_85"] and lines[3][:2] == ["sw", "tt_1v62_85"]


def test_unmeasured_row_keeps_its_verdict(tmp_path):
    write_run(tmp_path, "sw_ff_1v62_85", HEADER + "| stress over vdd | at most 1 |  | x vdd |  |  |  | not measured |\n")
    lines, failed = collect(tmp_path, ["sw"], ["ff_1v62_85"], NAMES)
    assert failed == [] and lines[0][2:5] == ["boot_stress no value", "at most 1", "not measured"]


def test_missing_run_is_a_row(tmp_path):
    write_run(tmp_path, "sw_ff_1v62_85", HEADER + MET)
    lines, failed = collect(tmp_path, ["sw", "comp"], ["ff_1v62_85"], NAMES)
    assert len(failed) == 1 and "comp" in failed[0]
    assert lines[1][:2] == ["comp", "ff_1v62_85"] and lines[1][4].startswith("no result")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "table.md")


@pytest.mark.parametrize("text", [
    "",
    "no table here\n",
    HEADER + MET[: len(MET) // 2] + "\n",
    HEADER + MET.replace("met on the schematic", "fine"),
    HEADER.replace("Status", "Verdict") + MET,
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(ValueError):
        read_table(tmp_path / "table.md")


def test_run_at_another_corner_fails(tmp_path):
    write_run(tmp_path, "sw_ff_1v62_85", HEADER + MET.replace("ff_1v62_85", "tt_1v80_27"))
    lines, failed = collect(tmp_path, ["sw"], ["ff_1v62_85"], NAMES)
    assert len(failed) == 1 and lines[0][4].startswith("no result")
