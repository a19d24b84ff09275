"""Tests of the bench time profile of a signoff run."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import bench_times  # noqa: E402


def bench_run(root, bench, point, name, start, end):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    command.write_text("cd . && true\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_times_of_each_run(tmp_path):
    bench_run(tmp_path, "dc", "tt_1v80_27", "command", 1000, 2800)
    bench_run(tmp_path, "quant", "tt_1v80_27_sample_1", "run", 1000, 1240)
    bench_run(tmp_path, "quant", "tt_1v80_27_sample_2", "run", 1000, 1120)
    found = sorted(bench_times.runs(tmp_path))
    assert found == [("dc", "tt_1v80_27", 1800), ("quant", "tt_1v80_27_sample_1", 240),
                     ("quant", "tt_1v80_27_sample_2", 120)]


def test_unfinished_or_reversed_runs_fail(tmp_path, capsys):
    bench_run(tmp_path, "dc", "tt_1v80_27", "command", 2000, 1000)
    with pytest.raises(ValueError):
        bench_times.runs(tmp_path)
    (tmp_path / "spec" / "dc" / "tt_1v80_27" / "command.log").unlink()
    with pytest.raises(ValueError):
        bench_times.runs(tmp_path)
    assert bench_times.main([str(tmp_path)]) == 1
    assert bench_times.main([str(tmp_path / "empty")]) == 1
