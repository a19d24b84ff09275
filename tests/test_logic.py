"""Tests of the logic bench's reference, its dump reader and its Icarus report."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from logic import check, dac_units, read_dump, read_reset_report, rotation  # noqa: E402

# worked by hand from the ReQ and DWA rules, with a second reset, a bubble and a fine bank
# that wraps
SHORT = (Path(__file__).resolve().parent / "cases" / "logic_short.txt").read_text()


def rows_of(text):
    return text.splitlines()[:-1]


def dump_of(rows):
    return "\n".join(rows + [f"end {len(rows)}"]) + "\n"


def with_field(row, index, value):
    fields = row.split()
    fields[index] = value
    return " ".join(fields)


def test_hand_worked_dump_matches():
    figures = check(read_dump(SHORT))
    assert figures["mismatches"] == 0
    assert figures["cycles"] == 8
    assert figures["bubbles"] == 1
    assert figures["resets"]["random"] == 1


def test_fourth_coarse_element_removes_four_units():
    figures = check(read_dump(SHORT))
    assert figures["offset_units"] == 0
    assert figures["offset_three_coarse_units"] == 4


@pytest.mark.parametrize("row", [1, 3, 6, 8])
@pytest.mark.parametrize("bit", [0, 3, 4, 10])
def test_one_flipped_select_is_one_mismatch(row, bit):
    rows = rows_of(SHORT)
    sel = int(rows[row].split()[3], 16) ^ (1 << bit)
    rows[row] = with_field(rows[row], 3, f"{sel:03x}")
    figures = check(read_dump(dump_of(rows)))
    assert figures["mismatches"] == 1
    assert figures["first"][0][0] == row


def test_wrong_code_is_a_mismatch():
    rows = rows_of(SHORT)
    rows[4] = with_field(rows[4], 4, "1")
    assert check(read_dump(dump_of(rows)))["mismatches"] == 1


def test_selects_one_fine_unit_short_read_two_units_low():
    rows = rows_of(SHORT)
    for n in range(1, len(rows)):
        sel = int(rows[n].split()[3], 16)
        highest = sel.bit_length() - 1          # a fine element in every row of the case
        rows[n] = with_field(rows[n], 3, f"{sel & ~(1 << highest):03x}")
    figures = check(read_dump(dump_of(rows)))
    assert figures["mismatches"] == 8
    assert figures["offset_units"] == -2
    assert figures["offset_three_coarse_units"] == 2


def test_rows_before_the_first_reset_are_not_compared():
    rows = ["dc 1 0001 7ff 9"] + rows_of(SHORT)
    figures = check(read_dump(dump_of(rows)))
    assert figures["mismatches"] == 0 and figures["cycles"] == 8


def test_pointer_moved_by_the_signed_fine_code_is_caught():
    # the planted fault, a fine pointer moving on by F = F' - 4
    error, coarse_pointer, fine_pointer = 0, 0, 0
    rows = ["ramp 0 0000 000 0"]
    for y in [5, 5, 15, 0, 8, 3, 1, 12, 9, 6, 2]:
        w = y - error
        coarse, fine = w // 4, y - 4 * (w // 4) + 4
        sel = (rotation(fine_pointer, fine, 7) << 4) | rotation(coarse_pointer, coarse, 4)
        rows.append(f"ramp 1 {2 ** y - 1:04x} {sel:03x} {y:x}")
        error = 4 * coarse - w
        coarse_pointer = (coarse_pointer + coarse) % 4
        fine_pointer = (fine_pointer + fine - 4) % 7
    figures = check(read_dump(dump_of(rows)))
    assert figures["mismatches"] > 0
    assert figures["offset_units"] == 0


def test_reference_rules():
    assert rotation(5, 5, 7) == 0b1100111
    assert rotation(3, 0, 4) == 0
    assert rotation(2, 4, 4) == 0b1111
    assert dac_units(0b0000111_1111) == 15 and dac_units(0b0000001_0000) == -21
    assert dac_units(0b0000000_1111, 3) == 32 - 19


@pytest.mark.parametrize("text", [
    "",
    SHORT.replace("end 9\n", ""),
    SHORT.replace("end 9", "end 10"),
    SHORT.replace("random 1 0007 7f0 3", "random 1 0007 7f0"),
    SHORT.replace("random 1 0007 7f0 3", "random 1 0007 7g0 3"),
    SHORT.replace("random 1 0007 7f0 3", "random 1 8007 7f0 3"),
    SHORT.replace("random 1 0007 7f0 3", "random 1 0007 ff0 3"),
    SHORT.replace("random 1 0007 7f0 3", "random 2 0007 7f0 3"),
    SHORT.replace("random 1 0007 7f0 3", "noise 1 0007 7f0 3"),
    "\n".join(SHORT.splitlines()[:5]) + "\n",
])
def test_garbled_or_truncated_dump_fails(text):
    with pytest.raises(ValueError):
        read_dump(text)


def test_dump_without_a_reset_fails():
    rows = [row for row in rows_of(SHORT) if row.split()[1] == "1"]
    with pytest.raises(ValueError):
        check(read_dump(dump_of(rows)))


def test_reset_report_is_read():
    assert read_reset_report("x\nreset_tb: samples 806 unknown_bits 3 powerup_unknown_bits 15\n") == (806, 3, 15)


@pytest.mark.parametrize("text", [
    "",
    "reset_tb: samples 0 unknown_bits 0 powerup_unknown_bits 15",
    "reset_tb: samples 806 unknown_bits x powerup_unknown_bits 15",
    "reset_tb: samples 806 unknown_bits 0 powerup_unknown_bits 15\n" * 2,
])
def test_missing_or_garbled_reset_report_fails(text):
    with pytest.raises(ValueError):
        read_reset_report(text)
