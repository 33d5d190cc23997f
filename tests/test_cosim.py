# ==============================================================================
# test_cosim.py  co-simulated controller in ngspice
# ==============================================================================

import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT

LIBRARY = ROOT / "build" / "cosim" / "step_ctrl_cosim.so"
PERIOD  = 100e-9

# re-entry after load_on in the deck, and the whole periods it spans
EXPECTED = [(650e-9, 6, 1), (380e-9, 3, 0)]


def edges(time, level, direction):
    high = level > 0.9
    index = np.flatnonzero(high[1:] != high[:-1])
    index = index[high[index + 1] == (direction > 0)]
    return time[index + 1]


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("cosim")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True, capture_output=True)
    assert LIBRARY.is_file(), f"{LIBRARY} was not built"

    deck = (CASES / "cosim_smoke.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "cosim_smoke.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    path = tmp_path / "cosim_smoke.dat"
    assert path.is_file(), result.stdout
    with path.open() as stream:
        names = [name[2:-1] if name.startswith("v(") else name for name in stream.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def test_two_step_tests(wave):
    time = wave["time"]

    starts = edges(time, wave["load_on"], +1)
    reentries = edges(time, wave["below"], -1)
    finishes = edges(time, wave["done"], +1)
    assert len(starts) == len(reentries) == len(finishes) == len(EXPECTED)

    for start, reentry, finish, (delay, count, flag) in zip(starts, reentries, finishes, EXPECTED):
        assert abs((reentry - start) - delay) < 2e-9
        assert count == int((reentry - start) // PERIOD)

        # read back a period after done, when every output has settled
        index = np.searchsorted(time, finish + 50e-9)
        bits = {name: int(wave[name][index] > 0.9) for name in wave if name != "time"}
        readback = sum(bits[f"c{bit}"] << bit for bit in range(8))
        assert readback == count
        assert bits["flag"] == flag
        assert bits["overflow"] == 0
        assert bits["load_on"] == 0


def test_release_overshoot_reached_above(wave):
    falls = edges(wave["time"], wave["load_on"], -1)
    trips = edges(wave["time"], wave["above"], +1)
    assert len(falls) == len(EXPECTED)
    assert all(np.any(np.abs(trips - fall) < 2e-9) for fall in falls)
    assert wave["flag"][-1] < 0.9
