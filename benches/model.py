#!/usr/bin/env python3
"""model bench: block runs at this corner and sample, then the real-number model's SNDR and segmentation loss."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import blocks
import modulator as mod
from spectrum import power_spectrum, tone_figures

RECORD, SETTLE = 16384, 512
TONE_BIN, BAND_BIN = 13, 256            # 1.016 kHz; the 20 kHz band ends at bin 256
DRAWS = 64                              # unit-mismatch draws of the segmentation loss
FLOOR_DB = 140                          # a budget term too small to resolve prints this
MEAN_SQUARE = 0.5                       # the spectrum reads a sine of peak A as A^2, its mean square A^2/2
SOURCES = ["rtl/therm2bin.sv", "rtl/req.sv", "rtl/dwa.sv", "rtl/jinreq_logic.sv",
           "model/jinreq_model.sv", "model/model_run.sv"]


def build(folder):
    """Verilate the model and the logic from the tree into folder; returns the binary."""
    objects = folder / "model_obj"
    command = ["verilator", "--binary", "--timing", "-j", "1", "-O2", "-Wno-fatal", "--top-module", "model_run",
               "-Mdir", str(objects)] + [str(mod.ROOT / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = objects / "Vmodel_run"
    if done.returncode != 0 or not binary.exists():
        raise RuntimeError("Verilator could not build the model (verilator.log)")
    return binary


def run(binary, folder, name, params, cycles, amplitude=0.0, frequency=0.0, dc=0.0, dac=False):
    """One model run; returns its codes Y, one a cycle, and with dac its DAC values too."""
    blocks.write_params(folder / f"{name}.params", params)
    out = folder / f"{name}.codes"
    done = subprocess.run([str(binary), f"+params={folder / name}.params", f"+out={out}", f"+cycles={cycles}",
                           f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}", f"+dc={dc:.12g}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"model run {name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    try:
        table = np.loadtxt(out, ndmin=2)
    except ValueError as failure:
        raise RuntimeError(f"model run {name} wrote an unreadable record: {failure}") from None
    if table.shape != (cycles, 2) or not np.all(np.isfinite(table)):
        raise RuntimeError(f"model run {name} wrote {table.shape[0]} lines for {cycles} cycles")
    codes = table[:, 0].astype(int)
    if np.any(codes != table[:, 0]) or np.any((codes < 0) | (codes > 15)):
        raise RuntimeError(f"model run {name} wrote a code outside 0..15")
    return (codes, table[:, 1]) if dac else codes


def tone(binary, folder, name, params, amplitude_dbfs, record=RECORD, settle=SETTLE, tone_bin=TONE_BIN,
         band_bin=BAND_BIN):
    """Figures of a coherent tone: SNDR over the band, HD3 and HD5 beside their floors."""
    codes = run(binary, folder, name, params, settle + record, 10 ** (amplitude_dbfs / 20), tone_bin / record)
    return tone_figures((2 * codes[settle:] - 15) / 15, tone_bin, band_bin)


def in_band(sequence, band_bin=BAND_BIN):
    """In-band mean-square power of a record, full-scale units, by the same window as the tone."""
    return MEAN_SQUARE * float(power_spectrum(sequence)[2:band_bin + 1].sum())


def harmonics(sequence, tone_bin=TONE_BIN, band_bin=BAND_BIN):
    """Mean-square power in the lobes of the in-band harmonics of the tone."""
    power = power_spectrum(sequence)
    bins = [h * tone_bin + k for h in range(2, band_bin // tone_bin + 1) for k in (-1, 0, 1)
            if h * tone_bin + 1 <= band_bin]
    return MEAN_SQUARE * float(power[bins].sum())


def in_band_power(figures):
    """Signal power over SNDR: the in-band noise and distortion of a tone run, in full-scale units."""
    return signal_power(figures) / 10 ** (figures["sndr_db"] / 10)


def signal_power(figures):
    """The tone's mean-square power in full-scale units, the budget's signal."""
    return MEAN_SQUARE * 10 ** (figures["amplitude_dbfs"] / 10)


def noise_power(v2):
    """In-band power of white noise of variance v2 (V^2, differential, at the input), full-scale units."""
    return v2 / mod.FS ** 2 / blocks.OSR


def term_db(signal, power):
    """A budget term as signal over its own power, in dB; FLOOR_DB where it does not resolve."""
    return FLOOR_DB if power <= signal * 10 ** (-FLOOR_DB / 10) else 10 * math.log10(signal / power)


def mean_and_error(values):
    """Mean of draws and its standard error; one draw's loss spreads about a decibel."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a mean of draws needs two or more finite values")
    return float(values.mean()), float(values.std(ddof=1) / math.sqrt(values.size))


def amplitude_dbfs():
    text = os.environ.get("MODEL_AMPLITUDE", "-3dBFS").strip()
    value = float(text[:-4] if text.lower().endswith("dbfs") else text)
    if not -120 < value <= 0:
        raise ValueError(f"amplitude {text} outside -120..0 dBFS")
    return value


def main():
    try:
        folder = Path(mod.setting("SIGNOFF_DIR"))
        temp = float(mod.setting("SIGNOFF_TEMP"))
        # a nominal run has no mismatch seed
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        amplitude = amplitude_dbfs()
        binary = build(folder)
        runs = blocks.measure(folder)
        params, noise = blocks.parameters(runs, temp)
        params["noise_seed"] = seed
        ideal = blocks.ideal_params()

        # the row's figure
        full = tone(binary, folder, "sndr", params, amplitude)

        # segmentation loss: both DACs at 1 % unit mismatch over the same draws, no noise
        quiet = {**params, "noise_rms": 0.0}
        segmented, single = [], []
        for draw in range(DRAWS):
            seg_weights, single_weights = blocks.unit_draw(1000 * seed + draw)
            segmented.append(tone(binary, folder, f"seg{draw}", {**quiet, **seg_weights}, -3)["sndr_db"])
            single.append(tone(binary, folder, f"single{draw}", {**quiet, **single_weights, "single_bank": 1},
                               -3)["sndr_db"])
        loss, loss_error = mean_and_error(np.array(single) - np.array(segmented))

        # budget: each impairment alone on the designed loop
        cycles, peak, frequency = SETTLE + RECORD, 10 ** (-3 / 20), TONE_BIN / RECORD
        codes, dac = run(binary, folder, "budget_ideal", ideal, cycles, peak, frequency, dac=True)
        base = tone_figures((2 * codes[SETTLE:] - 15) / 15, TONE_BIN, BAND_BIN)
        signal = signal_power(base)
        steps = (peak * np.sin(2 * np.pi * frequency * np.arange(cycles)) - dac)[SETTLE:]
        floor = harmonics((2 * codes[SETTLE:] - 15) / 15)
        terms = {"quantization": in_band_power(tone(binary, folder, "budget_quantization",
                                                    {**ideal, **{f"threshold{k}": params[f"threshold{k}"]
                                                                 for k in range(1, 16)}}, -3))}

        # the extracted DAC's error against a straight line through the codes, at the input
        changes = {name: params[name] for name in params if name == "k_in" or name.startswith(("coarse", "fine"))}
        codes, dac = run(binary, folder, "budget_mismatch", {**ideal, **changes}, cycles, peak, frequency, dac=True)
        levels = (2 * codes[SETTLE:] - 15) / 15
        error = dac[SETTLE:] - levels * np.dot(dac[SETTLE:], levels) / np.dot(levels, levels)
        terms["mismatch"] = in_band(error) / params["k_in"] ** 2

        # each phase leaves settle1 of I1's step behind
        terms["settling"] = params["settle1"] ** 2 * in_band(steps)

        # harmonics that the OTAs' gain against swing and their clipping add
        changes = {name: params[name] for name in params if name.startswith(("out", "gain", "load"))}
        codes = run(binary, folder, "budget_distortion", {**ideal, **changes}, cycles, peak, frequency)
        terms["distortion"] = harmonics((2 * codes[SETTLE:] - 15) / 15) - floor
        thermal = noise_power(noise["ktc_v2"] + noise["ota_v2"])
        flicker = noise_power(noise["flicker_v2"])

        # the transistor tone run's input and record, noise off
        short = tone(binary, folder, "tone1024", quiet, -3, record=1024, settle=64, tone_bin=3, band_bin=16)
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"Error: {failure}")
        return 1

    print(f"record = {RECORD}")
    print(f"tone_bin = {TONE_BIN}")
    print(f"band_bin = {BAND_BIN}")
    print(f"amplitude_dbfs = {full['amplitude_dbfs']:.2f}")
    print(f"sndr_db = {full['sndr_db']:.2f}")
    print(f"hd3_dbc = {full['hd3_dbc']:.2f}")
    print(f"hd5_dbc = {full['hd5_dbc']:.2f}")
    print(f"seg_sndr_db = {np.mean(segmented):.2f}")
    print(f"single_sndr_db = {np.mean(single):.2f}")
    print(f"seg_draws = {DRAWS}")
    print(f"seg_loss_db = {loss:.2f}")
    print(f"seg_loss_se_db = {loss_error:.2f}")
    print(f"noise_ktc_uv = {1e6 * math.sqrt(noise['ktc_v2'] / blocks.OSR):.2f}")
    print(f"noise_ota_uv = {1e6 * math.sqrt(noise['ota_v2'] / blocks.OSR):.2f}")
    print(f"noise_flicker_uv = {1e6 * math.sqrt(noise['flicker_v2'] / blocks.OSR):.2f}")
    print(f"budget_ideal_db = {base['sndr_db']:.2f}")
    for term in ("quantization", "mismatch", "settling", "distortion"):
        print(f"budget_{term}_db = {term_db(signal, terms[term]):.2f}")
    print(f"budget_thermal_db = {term_db(signal, thermal):.2f}")
    print(f"budget_flicker_db = {term_db(signal, flicker):.2f}")
    print(f"budget_total_db = {full['sndr_db']:.2f}")
    for name in ("sndr_db", "hd3_dbc", "hd3_floor_dbc", "hd5_dbc", "hd5_floor_dbc"):
        print(f"tone1024_{name} = {short[name]:.2f}")
    print(f"k_in = {params['k_in']:.6f}")
    for name, value in blocks.ratio_errors(params).items():
        print(f"array_{name} = {value:.4f}")
    print(f"latch_after_p1d_ns = {runs['clkgen']['latch_after_p1d_ns']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
