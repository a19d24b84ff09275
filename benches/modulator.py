"""The whole modulator on transistors as one ngspice deck, for the command benches."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
T = 781.25e-9
T0 = T / 4                      # first rising clock edge, phase 1 of cycle 0
LEVELS = ("int1", "int2", "flash", "dac", "jinreq")
FS = 0.8                        # differential full scale, VREFP - VREFN


def inline(path):
    """A file's text with $ROOT filled in, which ngspice leaves alone in a command bench's deck."""
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), Path(path).read_text())


def deck(title, inputs, cycles, saves, control):
    """The modulator in its bench surroundings, run for a number of clock cycles.

    inputs: the sources Vinp (node vinp_s) and Vinn (node vinn_s) and the .param lines they
    use, trst (the reset release) among them. saves: the vectors to keep. control: the
    .control lines after the transient.
    """
    levels = "".join(inline(ROOT / "netlist" / f"{level}.spice") + "\n" for level in LEVELS)
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{levels}
Vvdd vdd 0 {{vdd}}
{inline(ROOT / 'benches' / 'jinreq_tb.inc')}
{inputs}
* a defined start for the nodes that only hold charge; power-up is the startup bench's
.ic v(xdut.o1p)=0.8 v(xdut.o1n)=0.8 v(xdut.o2p)=0.8 v(xdut.o2n)=0.8
.ic v(xdut.xi1.sump)=0.35 v(xdut.xi1.sumn)=0.35 v(xdut.xi2.s2p)=0.35 v(xdut.xi2.s2n)=0.35
.ic v(xdut.xi1.xota.cmc)=0.65 v(xdut.xi2.xota.cmc)=0.65
* KLU (no .noise here), reltol 2e-3 and chgtol 1e-13: checked against default tolerances
.options klu reltol=2e-3 chgtol=1e-13
.control
set num_threads=1
save {saves}
tran 2n {T0 + cycles * T} 0 20n
{control}
.endc
.end
"""


def run(folder, name, text):
    """Run a deck in folder; returns its log, or raises when ngspice failed."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise RuntimeError((bad or [f"ngspice exit code {done.returncode}"])[0])
    return log


def codes(path, cycles, vdd):
    """Codes Y of every cycle from a wrdata file of v(y0) .. v(y3), read in the middle of phase 2."""
    data = np.loadtxt(path)
    time, bits = data[:, 0], data[:, 1::2]
    at = T0 + np.arange(cycles) * T + 0.75 * T
    return sum((np.interp(at, time, bits[:, k]) > vdd / 2).astype(int) << k for k in range(4))
