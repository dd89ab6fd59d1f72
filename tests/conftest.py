#======================================================================
# conftest.py    shared helpers of the measurement tests
#======================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchRun:
    def __init__(self, done):
        self.code = done.returncode
        self.stdout = done.stdout
        self.stderr = done.stderr
        self.figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}


def run_bench(name, folder, **environment):
    """python3 -m moudet.bench NAME from the project root, as signoff runs it."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "PYTHONPATH": ""} | environment
    done = subprocess.run([sys.executable, "-m", "moudet.bench", name], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    return BenchRun(done)


def assert_failed(run):
    """Non-zero exit, a message, and no figure printed."""
    assert run.code != 0
    assert run.stderr.strip()
    assert run.figures == {}


def write_wrdata(path, time, signals):
    """ngspice wrdata layout: time before every column."""
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")


def place(case, folder, name):
    shutil.copy(CASES / case, Path(folder) / name)


@pytest.fixture
def square_curve():
    from moudet.readback import read_curve
    return read_curve(CASES / "curve_square.csv")
