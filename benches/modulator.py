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

# Tolerances of every run of the whole modulator, and the tight ones that judge them. The
# XSPICE devices cut trtol to 1 for the whole circuit; xtrtol 3 takes back a third of the time
# points. make dc-check judges it against the tight run; O2's tracking misses at typical.
TOLERANCES = ".options klu reltol=2e-3 chgtol=1e-13", "set xtrtol=3"
TIGHT = ".options klu reltol=1e-3", ""


def setting(name):
    """A run setting that signoff gives every command bench; a bench run without it must fail."""
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set: run the bench through signoff")
    return value


def inline(path):
    """A file's text with $ROOT filled in, which ngspice leaves alone in a command bench's deck."""
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), Path(path).read_text())


TRST = 1.5e-6                   # reset release of the DC runs


def dc_input(xin):
    """Inputs for deck() at a DC level of xin of full scale, with the reset release."""
    return f""".param xin={xin} trst={TRST:g}
Vinp vinp_s 0 {{vcm_v + xin*{FS / 2}}}
Vinn vinn_s 0 {{vcm_v - xin*{FS / 2}}}"""


def deck(title, inputs, cycles, saves, control, edge=None, tmax=20e-9, tight=False):
    """The modulator in its bench surroundings, run for a number of clock cycles.

    inputs: the sources Vinp (node vinp_s) and Vinn (node vinn_s) and the .param lines they
    use, trst (the reset release) among them. saves: the vectors to keep. control: the
    .control lines after the transient. edge: the latch edge after CLK's rise, for the
    breakpoints about it (latch_edge). tight: the tight tolerances, for judging a setting.
    """
    levels = "".join(inline(ROOT / "netlist" / f"{level}.spice") + "\n" for level in LEVELS)
    aid = breakpoints(edge) if edge is not None else ""
    options, step_control = TIGHT if tight else TOLERANCES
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
{aid}{options}
.control
set num_threads=1
{step_control}
save {saves}
tran {min(2e-9, tmax)} {T0 + cycles * T} 0 {tmax}
{control}
.endc
.end
"""


def breakpoints(edge):
    """Sources that load nothing and put breakpoints about every latch edge, so that the time
    step resolves each decision's regeneration. They start a few ns early because a long step
    just before them moved clkgen's edge."""
    e = T0 + edge
    return f"""* time-step aid, loading nothing: breakpoints about every latch edge
Vbk1 bk1 0 pulse(0 1 {e - 4.0e-9} 0.8n 0.8n 0.8n {T})
Vbk2 bk2 0 pulse(0 1 {e - 1.0e-9} 0.4n 0.4n 0.4n {T})
Vbk3 bk3 0 pulse(0 1 {e + 0.6e-9} 0.4n 0.4n 0.4n {T})
Vbk4 bk4 0 pulse(0 1 {e + 2.4e-9} 0.6n 0.6n 0.6n {T})
"""


def latch_edge(folder, inputs):
    """The latch edge after CLK's rise at this corner, from a half-cycle run at a fine step.

    The edge comes from clkgen's delays and repeats from cycle to cycle.
    """
    control = "let half = v(vdd)[0]/2\nmeas tran tl when v(xdut.latch)=$&half rise=1"
    log = run(folder, "latch", deck("latch timing: jinreq, half a cycle", inputs, 0.5, "v(vdd) v(xdut.latch)",
                                    control, tmax=0.2e-9))
    found = [line.split("=")[1] for line in log.splitlines() if line.strip().lower().startswith("tl ")]
    if not found:
        raise RuntimeError("no latch edge in the timing run")
    edge = float(found[0].split()[0]) - T0
    if not 0 < edge < T / 2:
        raise RuntimeError(f"latch edge {edge:.3g} s after CLK's rise is outside phase 1")
    return edge


def run_loop(folder, name, title, inputs, cycles, saves, control, tight=False):
    """The latch timing run, then the modulator's run with breakpoints about each latch edge."""
    edge = latch_edge(folder, inputs)
    return run(folder, name, deck(title, inputs, cycles, saves, control, edge=edge, tight=tight))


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
