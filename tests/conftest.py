# ==============================================================================
# conftest.py  shared helpers of the VASHI tests
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write_table(path, columns):
    """Write columns the way ngspice wrdata does with wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(stream, data, fmt="% .8e")
    return path


def run_measure(script, *arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(ROOT / "measure" / script), *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def failed(result):
    return result.returncode != 0 and result.stderr.strip() != ""
