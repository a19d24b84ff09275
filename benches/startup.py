#!/usr/bin/env python3
"""startup bench: the deck benches/startup.sp, with breakpoints about every latch edge.

Finds the latch edge at this corner as the dc bench does, runs the deck and prints its
settle_us and codes. Exits non-zero when the simulation fails or the loop never settles.
"""
import os
import re
import sys
from pathlib import Path

import modulator as mod

# the latch timing run's surroundings: the dc bench's input, supply on from the start
TIMING_INPUTS = mod.dc_input(0.25)


def startup_deck(edge):
    """benches/startup.sp with the kit and cells of this run, its .includes inlined."""
    lines = (mod.ROOT / "benches" / "startup.sp").read_text().splitlines()

    def include(match):
        return mod.inline(mod.ROOT / match.group(1))

    body = re.sub(r"^\.include\s+(\S+)\s*$", include, "\n".join(lines[1:]), flags=re.M)
    head = (f"* {lines[0]}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")
    return head + body.replace("\n.control\n", "\n" + mod.breakpoints(edge) + ".control\n", 1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        edge = mod.latch_edge(folder, TIMING_INPUTS)
        log = mod.run(folder, "startup", startup_deck(edge))
    except RuntimeError as failure:
        print(f"Error: the transistor run failed: {failure}")
        return 1
    found = [line for line in log.splitlines() if re.match(r"(settle_us = |codes: )", line)]
    if not any(line.startswith("settle_us = ") for line in found):
        print("Error: the startup deck printed no settle_us")
        return 1
    print("\n".join(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
