#!/usr/bin/env python3
"""Error budget at each corner from the model bench's runs of the last signoff run."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from blocks import figures  # noqa: E402

TERMS = [("quantization", "budget_quantization_db", "measured flash thresholds, ideal otherwise"),
         ("thermal", "budget_thermal_db", "kT/C and OTA1's sampled white noise (estimate)"),
         ("1/f", "budget_flicker_db", "OTA1's in-band 1/f noise (estimate)"),
         ("mismatch", "budget_mismatch_db", "extracted DAC, Cs and Ci1"),
         ("settling", "budget_settling_db", "OTA crossover in phase 2"),
         ("distortion", "budget_distortion_db", "OTA gain against swing, clipping"),
         ("total", "budget_total_db", "every term together: the sndr row's figure")]


def model_runs(folder):
    """Figures of every model run below a signoff run folder, keyed by (corner, sample)."""
    runs = {}
    for log in sorted(Path(folder).glob("spec/model/*/command.log")):
        corner, _, sample = log.parent.name.partition("_sample_")
        found = figures(log.read_text())
        if "sndr_db" not in found:
            raise RuntimeError(f"{log} holds no sndr_db: the run failed or was cut short")
        runs[(corner, f"sample {sample}" if sample else "nominal")] = found
    if not runs:
        raise RuntimeError(f"no model runs below {folder}: run make test first")
    return runs


def table(runs):
    keys = sorted(runs)
    lines = ["| term (dB of a -3 dBFS tone) | " + " | ".join(f"{c} {s}" for c, s in keys) + " | what |",
             "|---|" + "---|" * len(keys) + "---|"]
    for term, name, what in TERMS:
        missing = [key for key in keys if name not in runs[key]]
        if missing:
            raise RuntimeError(f"the model run at {missing[0]} printed no {name}")
        lines.append(f"| {term} | " + " | ".join(f"{runs[key][name]:.1f}" for key in keys) + f" | {what} |")
    lines.append("| sum of the terms | " + " | ".join(f"{power_sum_db(runs[key]):.1f}" for key in keys)
                 + " | the six terms above added as powers, beside the total |")
    return "\n".join(lines)


def power_sum_db(run):
    """The terms, each tone over its own power, added as powers: a tone over their sum."""
    return -10 * math.log10(sum(10 ** (-run[name] / 10) for _, name, _ in TERMS[:-1]))


def main():
    if len(sys.argv) != 2:
        print("usage: budget.py SIGNOFF_RUN_FOLDER")
        return 2
    try:
        print(table(model_runs(sys.argv[1])))
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"Error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
