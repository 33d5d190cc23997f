# ==============================================================================
# test_offset.py  tests of the offset post script
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "offset.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))

import offset  # noqa: E402
from conftest import write_table  # noqa: E402

SUPPLY = 1.8
REF = 1.21


def write_wave(path, threshold_a, threshold_b, residual_a=2e-3, residual_b=-5e-3):
    """Offset bench output with ideal comparators tripping at the given errors (V)."""
    time = np.arange(0, 3.8e-6, 0.5e-9)
    vin = np.interp(time, [0, 0.5e-6, 3.7e-6, 3.8e-6], [REF - 8e-3, REF - 8e-3, REF + 8e-3, REF + 8e-3])
    ref = np.full_like(time, REF)
    clock = (time % 100e-9) < 50e-9
    phase = time % 50e-9
    phi1 = np.where(clock & ((time % 100e-9) > 5e-9), SUPPLY, 0.0)
    phi2 = np.where(~clock & ((time % 100e-9) > 55e-9), SUPPLY, 0.0)
    az1 = np.where((phi1 > 0) & (phase < 20e-9), SUPPLY, 0.0)
    az2 = np.where((phi2 > 0) & (phase < 20e-9), SUPPLY, 0.0)
    outa = np.where(vin - ref > threshold_a, SUPPLY, 0.0)
    outb = np.where(vin - ref > threshold_b, SUPPLY, 0.0)

    # the stage output drifts from its gate level during the pulse and ends at the residual
    gate = np.full_like(time, 0.7)
    out1_a = gate + np.where(az1 > 0, residual_a, 0.3)
    out1_b = gate + np.where(az2 > 0, residual_b, -0.3)
    columns = {"time": time, "in": vin, "ref": ref, "phi1": phi1, "phi2": phi2, "outa": outa,
               "outb": outb, "az1": az1, "az2": az2, "out1_a": out1_a, "gate_a": gate,
               "out1_b": out1_b, "gate_b": gate}
    return write_table(path, columns)


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()}


def test_known_trip_points(tmp_path):
    result = run(write_wave(tmp_path / "offset.dat", 2.0e-3, -3.0e-3))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["threshold_a_mv"] == pytest.approx(2.0, abs=0.3)
    assert values["threshold_b_mv"] == pytest.approx(-3.0, abs=0.3)
    assert values["threshold_error_mv"] == pytest.approx(-3.0, abs=0.3)
    assert values["residual_a_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["residual_b_mv"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("residual_a, residual_b", [(1e-3, -6e-3), (-6e-3, 1e-3)])
def test_residual_each_comparator(tmp_path, residual_a, residual_b):
    values = offset.measure(write_wave(tmp_path / "offset.dat", 1e-3, 1e-3, residual_a, residual_b))
    assert values["residual_a_mv"] == pytest.approx(1e3 * abs(residual_a), abs=0.01)
    assert values["residual_b_mv"] == pytest.approx(1e3 * abs(residual_b), abs=0.01)


@pytest.mark.parametrize("threshold_a, threshold_b, worst", [
    (3.0e-3, -1.5e-3, 3.0),
    (-1.5e-3, 3.0e-3, 3.0),
    (-4.0e-3, 2.5e-3, -4.0),
    (2.5e-3, -4.0e-3, -4.0),
])
def test_worse_comparator_either_order(tmp_path, threshold_a, threshold_b, worst):
    path = write_wave(tmp_path / "offset.dat", threshold_a, threshold_b)
    assert offset.measure(path)["threshold_error_mv"] == pytest.approx(worst, abs=0.3)


def test_reads_signoff_dir(tmp_path):
    write_wave(tmp_path / "offset.dat", 1.0e-3, 0.5e-3)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["threshold_a_mv"] == pytest.approx(1.0, abs=0.3)


def test_threshold_outside_ramp_fails(tmp_path):
    assert run(write_wave(tmp_path / "offset.dat", 20e-3, 0.0)).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.dat").returncode != 0


@pytest.mark.parametrize("case", ["offset_garbled.dat", "offset_no_outb.dat"])
def test_garbled_input_fails(case):
    assert run(CASES / case).returncode != 0


def test_short_row_is_named():
    result = run(CASES / "offset_bad_row.dat")
    assert result.returncode != 0
    assert "line 121 has 12 fields, header has 13" in result.stderr
