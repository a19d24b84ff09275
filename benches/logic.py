#!/usr/bin/env python3
"""logic bench: the logic against its own reference inside the model's loop, and its reset in Icarus."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/therm2bin.sv", "rtl/req.sv", "rtl/dwa.sv", "rtl/jinreq_logic.sv"]
MODEL = "model/jinreq_model.sv"
BENCH = "benches/logic_tb.sv"
RESET_BENCH = "benches/logic_reset_tb.sv"

KINDS = ("tone", "dc", "random", "ramp")
COARSE, FINE = 4, 7                 # elements of each bank
COARSE_UNITS = 4                    # units of a coarse element
ROW = re.compile(r"(tone|dc|random|ramp) ([01]) ([0-7][0-9a-f]{3}) ([0-7][0-9a-f]{2}) ([0-9a-f])")
END = re.compile(r"end (\d+)")
RESET_REPORT = re.compile(r"reset_tb: samples (\d+) unknown_bits (\d+) powerup_unknown_bits (\d+)")


def ones(value):
    return bin(value).count("1")


def rotation(pointer, code, elements):
    """Elements pointer .. pointer + code - 1 on a ring, as a bit mask."""
    return sum(1 << ((pointer + i) % elements) for i in range(code))


def dac_units(sel, coarse_elements=COARSE):
    """DAC value of the selects: selected units to VREFP, the others to VREFN.

    The selected coarse elements count COARSE_UNITS units each against a bank of
    coarse_elements, so that coarse_elements = 3 reads the same selects as the three-element
    bank that the fourth element replaces.
    """
    selected = COARSE_UNITS * ones(sel & (2 ** COARSE - 1)) + ones(sel >> COARSE)
    return 2 * selected - (COARSE_UNITS * coarse_elements + FINE)


class Reference:
    """ReQ and both DWA banks from their rules, one lclk edge a step."""

    def __init__(self):
        self.error = 0              # E[n-1], -3..0
        self.coarse_pointer = 0
        self.fine_pointer = 0

    def step(self, therm, reset):
        y = ones(therm)
        w = y - self.error
        coarse = w // 4
        fine = y - 4 * coarse + 4
        sel = (rotation(self.fine_pointer, fine, FINE) << COARSE) | rotation(self.coarse_pointer, coarse, COARSE)
        if reset:
            self.error, self.coarse_pointer, self.fine_pointer = 0, 0, 0
        else:
            self.error = 4 * coarse - w
            self.coarse_pointer = (self.coarse_pointer + coarse) % COARSE
            self.fine_pointer = (self.fine_pointer + fine) % FINE
        return y, coarse, fine, sel


def read_dump(text):
    """Rows (kind, reset, therm, sel, y) of the bench's dump; the last line counts them."""
    lines = text.splitlines()
    if not lines:
        raise ValueError("empty dump")
    end = END.fullmatch(lines[-1].strip())
    if end is None:
        raise ValueError("the dump has no end line: cut short")
    rows = []
    for number, line in enumerate(lines[:-1], 1):
        match = ROW.fullmatch(line.strip())
        if match is None:
            raise ValueError(f"dump line {number} unreadable: {line!r}")
        kind, rst_n, therm, sel, y = match.groups()
        rows.append((kind, rst_n == "0", int(therm, 16), int(sel, 16), int(y, 16)))
    if not rows or int(end.group(1)) != len(rows):
        raise ValueError(f"the dump holds {len(rows)} rows, its end line says {end.group(1)}")
    return rows


def check(rows):
    """Compare each registered output with the reference, from the first reset on.

    The state is unknown until an lclk edge in reset has cleared it, so the rows up to and
    including the first reset row are not compared.
    """
    reference = None
    mismatches, compared = [], 0
    offset, offset_three = 0, 0
    per_kind = dict.fromkeys(KINDS, 0)
    resets = dict.fromkeys(KINDS, 0)
    bubbles = 0
    for n, (kind, reset, therm, sel, y) in enumerate(rows):
        if reference is None:
            if reset:
                reference = Reference()
            continue
        y_ref, coarse, fine, sel_ref = reference.step(therm, reset)
        value = dac_units(sel)
        if (y, sel) != (y_ref, sel_ref) or value != 2 * y_ref - 15 or 2 * (4 * coarse + fine) - 23 != 2 * y_ref - 15:
            mismatches.append((n, kind, y, y_ref, sel, sel_ref))
        compared += 1
        per_kind[kind] += 1
        resets[kind] += reset
        bubbles += therm != 2 ** ones(therm) - 1
        offset += value - (2 * y - 15)
        offset_three += dac_units(sel, COARSE - 1) - (2 * y - 15)
    if compared == 0:
        raise ValueError("no reset in the dump, so no cycle can be compared")
    return {"mismatches": len(mismatches), "cycles": compared, "offset_units": offset / compared,
            "offset_three_coarse_units": offset_three / compared, "per_kind": per_kind,
            "resets": resets, "bubbles": bubbles, "first": mismatches[:5]}


def read_reset_report(text):
    """(samples, unknown bits after reset, unknown bits at power-up) from the Icarus run."""
    found = RESET_REPORT.findall(text)
    if len(found) != 1 or int(found[0][0]) == 0:
        raise ValueError("the Icarus reset test printed no report, or an empty one")
    return tuple(int(v) for v in found[0])


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed ({result.returncode}), see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "verilator"
    shutil.rmtree(objects, ignore_errors=True)
    dump = folder / "logic_dump.txt"
    dump.unlink(missing_ok=True)
    sources = [str(ROOT / f) for f in RTL + [MODEL, BENCH]]
    try:
        run(["verilator", "--binary", "-j", "1", "-Wno-fatal", "--top-module", "logic_tb",
             "--Mdir", str(objects), "-o", "logic_tb"] + sources, folder / "verilator_build.log")
        # Power-up values are drawn from a fixed seed to give the first reset a state to clear.
        # The error limit keeps the logic's own DAC assertion from stopping the run, so that all
        # cycles are counted here.
        log = run([str(objects / "logic_tb"), f"+dump={dump}", "+verilator+seed+1", "+verilator+rand+reset+2",
                   "+verilator+error+limit+1000000"], folder / "logic_tb.log")
        rows = read_dump(dump.read_text())
        figures = check(rows)

        vvp = folder / "logic_reset.vvp"
        run(["iverilog", "-g2012", "-o", str(vvp), "-s", "logic_reset_tb"]
            + [str(ROOT / f) for f in RTL + [RESET_BENCH]], folder / "iverilog_build.log")
        icarus = run(["vvp", "-n", str(vvp)], folder / "logic_reset.log")
        samples, unknowns, powerup = read_reset_report(icarus)
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"Error: {failure}")
        return 1

    for n, kind, y, y_ref, sel, sel_ref in figures["first"]:
        print(f"mismatch at row {n} ({kind}): y {y} sel {sel:011b}, reference y {y_ref} sel {sel_ref:011b}")
    print(f"assertions failed in the logic: {log.count('Assertion failed')}")
    print("cycles compared: " + ", ".join(f"{k} {figures['per_kind'][k]}" for k in KINDS))
    print("reset cycles: " + ", ".join(f"{k} {figures['resets'][k]}" for k in KINDS)
          + f"; cycles with a bubble: {figures['bubbles']}")
    print(f"Icarus: {samples} samples after reset, {powerup} output bits unknown at power-up, "
          f"{icarus.count('ERROR:')} assertions failed in the logic")
    print(f"mismatches = {figures['mismatches']}")
    print(f"cycles = {figures['cycles']}")
    print(f"offset_units = {figures['offset_units']:.4f}")
    print(f"offset_three_coarse_units = {figures['offset_three_coarse_units']:.4f}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
