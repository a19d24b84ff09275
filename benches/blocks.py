"""Block runs at the corner and sample that signoff gives, and the model's parameters from them."""
import math
import os
import re
from pathlib import Path

import numpy as np

import modulator as mod

ROOT = mod.ROOT
BOLTZMANN = 1.380649e-23
OSR = 32
PHASE2 = mod.T / 2 - 20e-9          # charge transfer time, half a period less the non-overlaps
GAIN_POINTS = 32
ELEMENTS = [f"c{k}" for k in range(4)] + [f"f{k}" for k in range(7)]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


def figures(log):
    """Every "name = number" line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is {match.group(2)}")
            found[match.group(1).lower()] = value
    return found


def need(found, names, bench):
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"the {bench} run printed no {', '.join(missing)}")
    return [found[name] for name in names]


def nominal_header(folder):
    """The corner's header with the kit's mismatch off, for the blocks that the model takes at
    their nominal devices in every mismatch sample."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=[01]\s*$", text, re.MULTILINE):
        raise RuntimeError("the corner's header sets no MC_MM_SWITCH")
    path = Path(folder) / "header_nominal.spice"
    path.write_text(re.sub(r"^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", text, flags=re.MULTILINE))
    return path


def plain_deck(bench, params=None, header=None):
    """A plain bench deck made whole for a command bench: the corner's header and netlist, the
    levels it includes inlined, and .param values replaced where given."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(netlist/\S+)", line, re.IGNORECASE)
        if include:
            body.append(mod.inline(ROOT / include.group(1)))
            continue
        for name, value in (params or {}).items():
            line = re.sub(rf"(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", line)
        body.append(line)
    return "\n".join([f"{lines[0]} (model bench)", f".include {header or os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"] + body) + "\n"


def run_bench(folder, bench, params=None, header=None):
    return figures(mod.run(folder, f"block_{bench}", plain_deck(bench, params, header)))


def gain_table(found, bench):
    """The OTA's gain against its differential output, in full-scale units, sorted by output."""
    points = []
    for k in range(GAIN_POINTS):
        if f"sweep{k}_vod_v" in found and f"sweep{k}_gain_db" in found:
            points.append((found[f"sweep{k}_vod_v"] / mod.FS, found[f"sweep{k}_gain_db"]))
    if len(points) < 5:
        raise RuntimeError(f"the {bench} run printed {len(points)} points of gain against output, fewer than 5")
    points.sort()
    return points


def measure(folder):
    """Run the blocks that the model reads, at this corner and mismatch sample.

    Returns the raw figures of each run: ota1, ota2 and clkgen at the corner's nominal devices,
    array (the extracted element values) and quant (the flash, with the latch that this
    corner's clkgen makes) of this sample.
    """
    runs = {}
    header = nominal_header(folder)
    for bench in ("ota1", "ota2", "clkgen"):
        runs[bench] = run_bench(folder, bench, header=header)
    runs["array"] = run_bench(folder, "array")
    latch, = need(runs["clkgen"], ["latch_after_p1d_ns"], "clkgen")
    runs["quant"] = run_bench(folder, "quant", {"tlat": f"{latch:.2f}n"})
    return runs


def parameters(runs, temp_c):
    """The model's parameter set from the block runs, and the noise estimate beside it."""
    ota1 = need(runs["ota1"], ["noise_white_nv", "noise_bw_mhz", "noise_gain", "noise_1f_uv", "fc_dm_p2_mhz"], "ota1")
    ota2 = need(runs["ota2"], ["noise_gain", "fc_dm_p2_mhz"], "ota2")
    white, bandwidth, noise_gain1, flicker, crossover1 = ota1
    noise_gain2, crossover2 = ota2

    # extracted elements, both sides summed
    array = runs["array"]
    def element(name):
        return sum(abs(need(array, [f"c_{name.format(side=side)}_ff"], "array")[0]) for side in "pn")
    ci = element("cib{side}")
    cs = element("csb{side}")
    coarse = [element(f"cp{{side}}{k}") for k in range(4)]
    fine = [element(f"fp{{side}}{k}") for k in range(7)]
    cdac = sum(coarse) + sum(fine)

    quant = runs["quant"]
    thresholds = [need(quant, [f"thr{k}_mv"], "quant")[0] * 1e-3 / mod.FS for k in range(1, 16)]

    params = {"k_in": cs / ci, "load1": noise_gain1 - 1, "k2": 0.75, "kff": 1.5, "load2": noise_gain2 - 1,
              "settle1": math.exp(-2 * math.pi * crossover1 * 1e6 * PHASE2),
              "settle2": math.exp(-2 * math.pi * crossover2 * 1e6 * PHASE2)}
    params.update({f"coarse{k}": c / ci for k, c in enumerate(coarse)})
    params.update({f"fine{k}": c / ci for k, c in enumerate(fine)})
    params.update({f"threshold{k + 1}": t for k, t in enumerate(thresholds)})
    for index, bench in ((1, "ota1"), (2, "ota2")):
        for k, (out, gain) in enumerate(gain_table(runs[bench], bench)):
            params[f"out{index}_{k}"] = out
            params[f"gain{index}_{k}"] = gain

    # Noise estimate, each sample, input-referred and differential: kT/C of Cs and the DAC in
    # both phases, OTA1's white noise sampled over the phase-2 loop's bandwidth, and its 1/f
    # noise in band spread white over the whole Nyquist band.
    kt = BOLTZMANN * (temp_c + 273.15)
    cs_side, cdac_side, ci_side = cs * 0.5e-15, cdac * 0.5e-15, ci * 0.5e-15
    to_input = noise_gain1 * ci_side / cs_side
    ktc = 4 * kt * (cs_side + cdac_side) / cs_side ** 2
    ota = (white * 1e-9) ** 2 * bandwidth * 1e6 * to_input ** 2
    one_over_f = (flicker * 1e-6 * to_input) ** 2 * OSR
    noise = {"ktc_v2": ktc, "ota_v2": ota, "flicker_v2": one_over_f}
    params["noise_rms"] = math.sqrt(ktc + ota + one_over_f) / mod.FS
    return params, noise


def ratio_errors(params):
    """The array's coarse/fine and Cs/Ci1 ratio errors against the drawn 4 and 1, in percent."""
    coarse = sum(params[f"coarse{k}"] for k in range(4)) / 4
    fine = sum(params[f"fine{k}"] for k in range(7)) / 7
    return {"coarse_fine_err_pct": 100 * (coarse / (4 * fine) - 1), "cs_ci_err_pct": 100 * (params["k_in"] - 1)}


def write_params(path, params):
    Path(path).write_text("".join(f"{name} {value:.12g}\n" for name, value in params.items()))


def ideal_params():
    """The designed loop: ideal elements, thresholds and OTAs, no noise."""
    params = {"k_in": 1.0, "load1": 38 / 15, "k2": 0.75, "kff": 1.5, "load2": 2.25,
              "settle1": 0.0, "settle2": 0.0, "noise_rms": 0.0}
    params.update({f"coarse{k}": 4 / 15 for k in range(4)})
    params.update({f"fine{k}": 1 / 15 for k in range(7)})
    params.update({f"threshold{k}": 0.1 * (k - 8) for k in range(1, 16)})
    return params


def unit_draw(seed, sigma=0.01):
    """Element weights of both DACs from one fixed-seed draw of units: the segmented DAC's 23
    units (four coarse elements of four, seven fine) and a single bank's 15."""
    rng = np.random.default_rng(seed)
    units = 1 + sigma * rng.standard_normal(23)
    single = 1 + sigma * rng.standard_normal(15)
    segmented = {f"coarse{k}": units[4 * k:4 * k + 4].sum() / 15 for k in range(4)}
    segmented.update({f"fine{k}": units[16 + k] / 15 for k in range(7)})
    return segmented, {f"unit{k}": single[k] / 15 for k in range(15)}
