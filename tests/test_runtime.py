#======================================================================
# test_runtime.py    bench CPU minutes from run folders
#======================================================================

import os

import pytest

from moudet.records import MeasureError
from moudet.runtime import bench_minutes


def make_run(root, bench, corner, seconds):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_runs_add_up_by_bench(tmp_path):
    make_run(tmp_path, "sweep", "tt", 120)
    make_run(tmp_path, "sweep", "ff_hot", 60)
    make_run(tmp_path, "op", "tt", 30)
    minutes = bench_minutes(tmp_path)
    assert minutes["sweep"] == (pytest.approx(3.0), 2)
    assert minutes["op"] == (pytest.approx(0.5), 1)


def test_empty_tree_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run folders"):
        bench_minutes(tmp_path)
