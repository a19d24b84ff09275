#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the last signoff run and the model it calibrated."""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import model  # noqa: E402
from budget import model_runs, table  # noqa: E402
from spectrum import power_spectrum  # noqa: E402

CORNERS = ["tt_1v80_27", "ss_1v62_m40", "ff_1v98_85"]
CONFIGS = {"jinreq": ["signoff/jinreq.limits.toml", "signoff/jinreq.toml"],
           "dac_array": ["signoff/dac_array.limits.toml", "signoff/dac_array.toml"]}
STABLE_CYCLES = 4096
FS_HZ = 1.28e6

PORTS = """| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.8 V, full scale 0.8 V differential peak |
| vrefp, vrefn | in | references, 1.2 and 0.4 V |
| vcm, vcmi | in | 0.8 V common mode, 0.35 V OTA input common mode |
| ibias | in | 10 uA bias current, pushed in from vdd |
| clk | in | 1.28 MHz clock, phase 1 while high |
| rst_n | in | reset, active low, held for 3 us after the supply reaches 90 % |
| y3..y0 | out | quantizer code Y, 0..15; the DAC value is 2Y - 15 units |
| vdd, vss | supply | 1.62 to 1.98 V |
"""


def rows():
    """Every row of both configurations: name -> (limit text, unit, source, stretch, about)."""
    found = {}
    for files in CONFIGS.values():
        for name in files:
            for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
                limit = " and ".join(f"{'at least' if key == 'min' else 'at most'} {spec[key]:g}"
                                     for key in ("min", "max") if key in spec)
                found[spec["name"]] = (limit, spec.get("unit", ""), source(spec), spec.get("stretch", False),
                                       spec.get("about", ""))
    return found


def source(spec):
    """What a row's figure comes from."""
    bench = spec["figure"].split(".")[0]
    if spec["figure"] == "dc.agree_pct":
        return "model against the transistors of the same run"
    if bench == "model":
        return "model, on this run's block simulations"
    if bench in ("dc", "startup"):
        return "whole modulator on transistors, extracted array"
    if bench == "array":
        return "extracted array"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed netlist"
    return "schematic"


def values(folder):
    """row -> corner -> list of (value, netlist) from each configuration's values.csv."""
    found = {}
    for config in CONFIGS:
        path = folder / config / "spec" / "values.csv"
        if not path.exists():
            raise RuntimeError(f"{path} is missing: run make test first")
        with path.open() as handle:
            for record in csv.DictReader(handle):
                corner = next((c for c in CORNERS if record["where"].startswith(c)), record["where"])
                found.setdefault(record["row"], {}).setdefault(corner, []).append(
                    (float(record["value"]), record["netlist"]))
    return found


def statuses(folder):
    """Each row's status as signoff's table of the run gives it, keyed by the row's about text."""
    found = {}
    for config in CONFIGS:
        path = folder / config / "spec" / "table.md"
        if not path.exists():
            raise RuntimeError(f"{path} is missing: run make test first")
        for line in path.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
            if cells:
                # the source column says what each figure comes from, so the netlist's words go
                found[cells[0].replace("\\|", "|")] = re.sub(r" on the [\w ]+?(?= \(|$)", "", cells[-1])
    return found


def results_table(limits, measured, status):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | source | status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, (limit, unit, origin, stretch, about) in limits.items():
        if about not in status:
            raise RuntimeError(f"signoff's table of the run has no row {name}")
        cells = []
        for corner in CORNERS:
            got = measured.get(name, {}).get(corner)
            if not got:
                cells.append("")
                continue
            numbers = [value for value, _ in got]
            worst = min(numbers) if limit.startswith("at least") else max(numbers)
            cells.append(f"{worst:.6g}" + (f" (worst of {len(numbers)})" if len(numbers) > 1 else ""))
        if not any(cells):
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        label = f"{name} (stretch)" if stretch else name
        lines.append(f"| {label} | {limit} {unit} | " + " | ".join(cells) + f" | {origin} | {status[about]} |")
    return "\n".join(lines)


def open_items():
    """The rows of signoff/pending, each with its reason."""
    text = (ROOT / "signoff" / "pending").read_text()
    found = [line.split(None, 1) for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not found:
        return "signoff/pending holds no open item.\n"
    return "Open items, as signoff/pending lists them:\n\n" + "".join(
        f"- {key}: {rest[0] if rest else ''}\n" for key, *rest in found)


def run_folder(folder, corner):
    """A model run at a corner, the nominal one where there is one: its parameter file and label."""
    found = sorted((folder / "jinreq" / "spec" / "model").glob(f"{corner}*/sndr.params"))
    if not found:
        raise RuntimeError(f"no model run at {corner} in {folder}")
    _, _, sample = found[0].parent.name.partition("_sample_")
    return found[0], f"{corner}, sample {sample}" if sample else f"{corner}, nominal devices"


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        params[name] = float(value)
    return params


def stable_amplitude(binary, work, params, bin_index, record):
    """The largest amplitude, in 0.5 dB steps, at which the codes never reach 0 or 15."""
    best = None
    for level in np.arange(0.0, -20.5, -0.5):
        codes = model.run(binary, work, "stable", params, STABLE_CYCLES, 10 ** (level / 20), bin_index / record)
        if not np.any((codes[64:] == 0) | (codes[64:] == 15)):
            best = level
            break
    return best


def plots(folder, doc, binary, work, worst):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made = {}
    for corner in dict.fromkeys(["tt_1v80_27", worst]):
        path, label = run_folder(folder, corner)
        params = read_params(path)
        codes = model.run(binary, work, f"spectrum_{corner}", params, model.SETTLE + model.RECORD, 10 ** (-3 / 20),
                          model.TONE_BIN / model.RECORD)
        power = power_spectrum((2 * codes[model.SETTLE:] - 15) / 15)
        frequency = np.arange(power.size) * FS_HZ / model.RECORD
        figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.6)
        axis.axvline(20e3, color="gray", linestyle="--", linewidth=0.8)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("dBFS per bin")
        axis.set_title(f"model, {label}, -3 dBFS at {model.TONE_BIN * FS_HZ / model.RECORD:.0f} Hz, "
                       f"{model.RECORD} points, Hann")
        axis.set_ylim(-180, 5)
        figure.tight_layout()
        name = f"model_spectrum_{corner}.png"
        figure.savefig(doc / name)
        plt.close(figure)
        made[corner] = name

    path, label = run_folder(folder, "tt_1v80_27")
    params = read_params(path)
    levels = np.arange(-80, 1, 5.0)
    sndr = [model.tone(binary, work, "sweep", params, float(level))["sndr_db"] for level in levels[:-1]]
    sndr.append(model.tone(binary, work, "sweep", params, -0.5)["sndr_db"])
    levels[-1] = -0.5
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(levels, sndr, marker="o", markersize=3)
    axis.set_xlabel("input (dBFS)")
    axis.set_ylabel("SNDR in 20 kHz (dB)")
    axis.set_title(f"model, {label}")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(doc / "model_sndr_amplitude.png")
    plt.close(figure)

    record = 4096
    bins = [4, 16, 64, 256, 512, 1024, 1536, 2047]
    stable = [(b * FS_HZ / record, stable_amplitude(binary, work, params, b, record)) for b in bins]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx([f for f, _ in stable], [a for _, a in stable], marker="o", markersize=3)
    axis.set_xlabel("input frequency (Hz)")
    axis.set_ylabel("largest stable input (dBFS)")
    axis.set_title(f"model, {label}: codes never at 0 or 15", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(doc / "model_stable_range.png")
    plt.close(figure)
    return made, list(zip(levels, sndr)), stable, label


def main():
    if len(sys.argv) != 3:
        print("usage: datasheet.py SIGNOFF_FOLDER DOC_FOLDER")
        return 2
    folder, doc = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        run = (folder / "run.txt").read_text().strip()
        limits = rows()
        measured = values(folder)
        sndr = measured.get("sndr", {})
        if not sndr:
            raise RuntimeError("the last run has no sndr figures")
        worst = min(sndr, key=lambda corner: min(value for value, _ in sndr[corner]))
        budget = table(model_runs(folder / "jinreq"))
        work = ROOT / "build" / "datasheet"
        work.mkdir(parents=True, exist_ok=True)
        binary = model.build(work)
        spectra, sweep, stable, label = plots(folder, doc, binary, work, worst)
    except (RuntimeError, ValueError, OSError, KeyError) as failure:
        print(f"Error: {failure}")
        return 1

    peak = max(sweep, key=lambda pair: pair[1])
    text = f"""# jinreq datasheet

This page and its plots are written by `make datasheet` (sweeps/datasheet.py) after `make test`.

jinreq is a second-order, 4-bit, switched-capacitor delta-sigma modulator for SKY130. It
converts a 20 kHz band at a 1.28 MHz clock (OSR 32) and gives its 4-bit code Y each cycle to a
decimator outside the IP. Its feedback DAC is a segmented cap_mim_m3_1 array, four coarse
elements of four units and seven fine units, each bank with its own data-weighted averaging,
behind a first-order noise-shaped requantizer.

Every figure below comes from the signoff run of {run} (`make test`), read from its table.
Rows marked model come from the real-number model, which takes its block figures from
simulations of the blocks made in that same run at the same corner; its in-band thermal and
1/f noise are estimates from .noise and kT/C. Rows marked schematic come from transistor
simulations of the schematic, and rows marked extracted from the drawn and extracted DAC array.
The plots come from the model with the parameters of that run.

## Ports

{PORTS}
## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.62 to 1.98 V (the kit's 1.8 V devices) |
| temperature | -40 to 85 C |
| clock | 1.28 MHz, 1 ns edges |
| references | vrefp - vrefn = 0.8 V, each through 10 ohm with 1 nF |
| input | 100 ohm a side with a 10 pF anti-alias capacitor |

## Results

The worst corner of the sndr row is {worst}. A row with mismatch samples shows its worst sample;
its status is signoff's, and a missed row that is not a stretch row stands in signoff/pending.

{results_table(limits, measured, statuses(folder))}

{open_items()}
## Error budget

Each term is the tone's mean-square power over the in-band power of that impairment alone on
the designed loop (-3 dBFS, 20 kHz, {model.RECORD} points), on the sndr row's scale;
{model.FLOOR_DB} dB means the term is too small to resolve. The thermal and 1/f terms are
estimates from .noise and kT/C. The last row adds the six terms as powers, beside the total.

{budget}

## Spectrum

![model spectrum at typical](model_spectrum_tt_1v80_27.png)
{"" if worst == "tt_1v80_27" else f"![model spectrum at {worst}]({spectra[worst]})"}

## SNDR against input amplitude

The model's SNDR peaks at {peak[1]:.1f} dB for a {peak[0]:.1f} dBFS input ({label}).

![SNDR against amplitude](model_sndr_amplitude.png)

## Stable input range against frequency

The signal transfer function 2z^-1 - z^-2 gains up to 3 toward fs/2, so the largest input that
keeps the quantizer out of overload falls with frequency. The table gives the largest tone, in
0.5 dB steps, for which the model's codes never reach 0 or 15 in {STABLE_CYCLES} cycles ({label}),
which is the quantizer's no-overload range.

| frequency | largest stable input |
|---|---|
""" + "".join(f"| {f / 1e3:.1f} kHz | {'below -20' if a is None else f'{a:.1f}'} dBFS |\n" for f, a in stable) + """
![stable range](model_stable_range.png)

## Layout

![DAC array](dac_array.png)
"""
    (doc / "datasheet.md").write_text(text)
    print(f"wrote {doc / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
