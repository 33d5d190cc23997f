# ==============================================================================
# test_testmode.py  tests of the test-mode measurement
# ==============================================================================

import numpy as np
import pytest

from conftest import failed, figures, run_measure, write_table


def bench_waveform(count, flag=0, overflow=0, depth=0.15, vdd=1.8, done_at=11000):
    """Synthetic co-simulation output, times in ns, load_on rising at 9000.5 ns."""
    nanoseconds = np.arange(14001)
    time = nanoseconds * 1e-9

    def logic(rise, fall=None):
        level = np.interp(nanoseconds, [rise, rise + 1], [0, vdd])
        if fall is not None:
            level = np.minimum(level, np.interp(nanoseconds, [fall, fall + 1], [vdd, 0]))
        return level

    # start-up from ground, droop at load_on, overshoot at its release
    knots = [(0, 0), (2000, 1.2), (9001, 1.2), (9011, 1.2 - depth), (9511, 1.2),
             (10801, 1.2), (10811, 1.35), (11400, 1.2), (14000, 1.2)]
    vout = np.interp(nanoseconds, [k[0] for k in knots], [k[1] for k in knots])

    waveform = {"time": time, "vout": vout,
                "vref_lo": np.full_like(time, 1.19), "vref_hi": np.full_like(time, 1.21),
                "load_on": logic(9000, 10800), "done": logic(done_at),
                "flag": logic(9300) if flag else np.zeros_like(time),
                "overflow": logic(10700) if overflow else np.zeros_like(time)}

    # bits count up while the test runs and hold the result at the end
    for bit in range(8):
        running = logic(9000 + 100 * (bit + 1), 9000 + 100 * (bit + 2))
        waveform[f"c{bit}"] = np.maximum(running, logic(10700) if count >> bit & 1 else 0)
    return waveform


def measure(tmp_path, waveform):
    return run_measure("testmode.py", write_table(tmp_path / "testmode.dat", waveform))


RECOVERY_NS = 10.5 + 500 * 0.14 / 0.15


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count, flag", [(5, 1), (6, 0), (4, 1), (129, 0)])
def test_known_count(tmp_path, count, flag):
    values = figures(measure(tmp_path, bench_waveform(count, flag=flag)))
    assert values["count"] == count
    assert values["flag"] == flag
    assert values["overflow"] == 0
    assert values["recovery_ns"] == pytest.approx(RECOVERY_NS, abs=0.5)
    assert values["count_error"] == pytest.approx(count - RECOVERY_NS / 100, abs=0.01)


def test_low_supply_and_shallow_droop(tmp_path):
    waveform = bench_waveform(3, depth=0.06, vdd=1.62)
    values = figures(measure(tmp_path, waveform))
    recovery = 10.5 + 500 * 0.05 / 0.06
    assert values["count"] == 3
    assert values["recovery_ns"] == pytest.approx(recovery, abs=0.5)
    assert values["count_error"] == pytest.approx(3 - recovery / 100, abs=0.01)


def test_file_from_signoff_dir(tmp_path):
    write_table(tmp_path / "testmode.dat", bench_waveform(5))
    values = figures(run_measure("testmode.py", signoff_dir=tmp_path))
    assert values["count"] == 5


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_done_never_rose(tmp_path):
    assert failed(measure(tmp_path, bench_waveform(5, done_at=20000)))


def test_overflow(tmp_path):
    assert failed(measure(tmp_path, bench_waveform(255, overflow=1)))


def test_no_reentry(tmp_path):
    waveform = bench_waveform(5)
    time = waveform["time"]
    waveform["vout"][(time > 9.011e-6) & (time < 10.9e-6)] = 1.05
    assert failed(measure(tmp_path, waveform))


def test_no_load_on(tmp_path):
    waveform = bench_waveform(5)
    waveform["load_on"][:] = 0
    assert failed(measure(tmp_path, waveform))


def test_missing_file(tmp_path):
    assert failed(run_measure("testmode.py", tmp_path / "testmode.dat"))
    assert failed(run_measure("testmode.py", signoff_dir=tmp_path))


def test_missing_column(tmp_path):
    waveform = bench_waveform(5)
    del waveform["c7"]
    assert failed(measure(tmp_path, waveform))


def test_garbled_rows(tmp_path):
    path = write_table(tmp_path / "testmode.dat", bench_waveform(5))
    lines = path.read_text().splitlines()
    lines[500] = lines[500] + " 1.0"
    lines[501] = "nan " * 16
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("testmode.py", path)
    assert failed(result)
    assert "line 501 has" in result.stderr
