# ==============================================================================
# test_matrix.py  tests of the step-matrix measurement
# ==============================================================================

import numpy as np
import pytest

from conftest import CASES, failed, figures, run_measure, write_table

US = 1e-6

# (start in us, from, to, edge in us) in the order of the bench
EDGES = [(6.0, 50e-6, 0.5e-3, 0.01), (8.0, 0.5e-3, 10e-3, 0.001), (9.5, 10e-3, 0.5e-3, 0.01),
         (11.0, 0.5e-3, 10e-3, 0.1), (12.5, 10e-3, 50e-6, 0.01), (16.0, 50e-6, 0.5e-3, 0.01),
         (18.0, 0.5e-3, 50e-6, 0.01)]
NAMES = ["50u_500u_1", "500u_10m_1ns", "10m_500u", "500u_10m_100ns", "10m_50u", "50u_500u_2",
         "500u_50u"]
STOP = 21.5
RELEASE = 4


def matrix_waveform(excursions=(0.06, 0.15, 0.18, 0.12, 0.3, 0.07, 0.1),
                    returns=(0.8, 0.5, 0.6, 0.5, 2.0, 0.9, 2.0), overruns=None,
                    edges=EDGES, stop=STOP, assist=None):
    """Synthetic matrix run: each edge moves vout by its excursion and back in its return time.

    overruns maps an edge index to a list of (delay after the return in us, level) knots,
    which may carry vout through the dead zone.
    """
    time = np.arange(0, stop * 1000 + 0.5) * 1e-9
    en = np.interp(time, [0, 0.5 * US, 0.501 * US, stop * US], [0, 0, 1.8, 1.8])

    load_knots, loads = [0], [edges[0][1]]
    for start, source, target, edge in edges:
        load_knots += [start, start + edge]
        loads += [source, target]
    load_knots.append(stop)
    loads.append(edges[-1][2])
    iload = np.interp(time, np.array(load_knots) * US, loads)

    # light-load start-up runs up to 1.33 V and falls back into the zone
    knots = [(0, 0), (0.5, 0), (2.5, 1.2), (3.0, 1.33), (5.0, 1.2)]
    overruns = overruns or {}
    for index, ((start, source, target, edge), excursion, back) in enumerate(
            zip(edges, excursions, returns)):
        sign = -1 if target > source else 1
        knots += [(start, 1.2), (start + max(edge, 0.01), 1.2 + sign * excursion),
                  (start + back, 1.2)]
        knots += [(start + back + delay, level) for delay, level in overruns.get(index, [])]
    knots.append((stop, 1.2))
    vout = np.interp(time, [k[0] * US for k in knots], [k[1] for k in knots])

    waveform = {"time": time, "vout": vout, "vref_lo": np.full_like(time, 1.19),
                "vref_hi": np.full_like(time, 1.21), "en": en, "iload": iload}

    # assist maps a column to (edge index, delay in us, peak) spells of 20 ns
    if assist is not None:
        for column, spells in assist.items():
            current = np.zeros_like(time)
            for index, delay, peak in spells:
                begin = edges[index][0] + delay
                current += np.interp(time, np.array([begin, begin + 0.01, begin + 0.02]) * US,
                                     [0, peak, 0], left=0, right=0)
            waveform[column] = current
    return waveform


def measure(tmp_path, waveform):
    return run_measure("matrix.py", write_table(tmp_path / "matrix.dat", waveform))


def back_ns(excursion, back, edge=0.01):
    """Time from the edge to the dead-zone threshold on the straight return."""
    settle = max(edge, 0.01)
    return (settle + (back - settle) * (excursion - 0.01) / excursion) * 1e3


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_matrix(tmp_path):
    excursions = (0.06, 0.15, 0.18, 0.12, 0.3, 0.07, 0.1)
    returns = (0.8, 0.5, 0.6, 0.5, 2.0, 0.9, 2.0)
    values = figures(measure(tmp_path, matrix_waveform(excursions, returns)))
    assert values["startup_us"] == pytest.approx(3.0 + 0.12 / 0.065 - 0.5005, abs=2e-3)
    assert values["startup_max_v"] == pytest.approx(1.33, abs=1e-6)
    for name, excursion, back, (_, source, target, edge) in zip(NAMES, excursions, returns,
                                                               EDGES):
        sign = -1 if target > source else 1
        assert values[f"extreme_{name}_v"] == pytest.approx(1.2 + sign * excursion, abs=1e-6)
        assert values[f"excursion_{name}_mv"] == pytest.approx(excursion * 1e3, abs=0.01)
        assert values[f"back_{name}_ns"] == pytest.approx(back_ns(excursion, back, edge), abs=1)
        assert values[f"crossings_{name}"] == 0
    assert values["crossings"] == 0
    assert values["unsettled"] == 0
    assert values["release_overshoot_mv"] == pytest.approx(300, abs=0.01)
    assert values["release_margin_mv"] == pytest.approx(10, abs=0.01)
    assert values["release_crossings"] == 0


@pytest.mark.parametrize("overruns, counts", [
    ({2: [(0.2, 1.18), (0.4, 1.2)], 6: [(0.2, 1.18), (0.4, 1.22), (0.6, 1.2)]},
     {"10m_500u": 1, "500u_50u": 2}),
    ({6: [(0.2, 1.18), (0.4, 1.2)], 2: [(0.2, 1.18), (0.4, 1.215), (0.6, 1.2)]},
     {"500u_50u": 1, "10m_500u": 2}),
])
def test_crossings_either_order(tmp_path, overruns, counts):
    values = figures(measure(tmp_path, matrix_waveform(overruns=overruns)))
    for name, count in counts.items():
        assert values[f"crossings_{name}"] == count
    assert values["crossings"] == 2


def test_stay_inside_zone_is_no_crossing(tmp_path):
    # overruns to the far threshold but not past it
    overruns = {1: [(0.2, 1.209), (0.4, 1.2)], 4: [(0.2, 1.191), (0.4, 1.2)]}
    values = figures(measure(tmp_path, matrix_waveform(overruns=overruns)))
    assert values["crossings"] == 0


def test_release_through_the_zone(tmp_path):
    values = figures(measure(tmp_path, matrix_waveform(overruns={RELEASE: [(0.3, 1.17),
                                                                           (0.8, 1.2)]})))
    assert values["release_crossings"] == 1
    assert values["crossings"] == 1


def test_slow_release(tmp_path):
    returns = (0.8, 0.5, 0.6, 0.5, 3.4, 0.9, 2.0)
    result = measure(tmp_path, matrix_waveform(returns=returns))
    values = figures(result)
    # 3 us into a fall of 0.3 V over 3.39 us
    assert values["release_margin_mv"] == pytest.approx(1.21e3 - (1.5 - 0.3 * 2.99 / 3.39) * 1e3,
                                                        abs=0.05)
    assert values["back_10m_50u_ns"] == pytest.approx(back_ns(0.3, 3.4), abs=1)


def test_release_not_back(tmp_path):
    waveform = matrix_waveform()
    time = waveform["time"]
    waveform["vout"][(time > 12.6 * US) & (time < 16.0005 * US)] = 1.25
    result = measure(tmp_path, waveform)
    values = figures(result)
    assert "back_10m_50u_ns" not in values
    assert values["unsettled"] == 1
    assert "not back in the dead zone before the next edge: 10m_50u" in result.stderr


def test_unsettled_edge_counted(tmp_path):
    waveform = matrix_waveform()
    time = waveform["time"]
    waveform["vout"][(time > 17.5 * US) & (time < 18.0005 * US)] = 1.25
    result = measure(tmp_path, waveform)
    assert figures(result)["unsettled"] == 1
    assert "not back in the dead zone before the next edge: 50u_500u_2" in result.stderr


def test_startup_not_settled(tmp_path):
    waveform = matrix_waveform()
    early = waveform["time"] < 6.0005 * US
    waveform["vout"][early] = np.minimum(waveform["vout"][early], 1.1)
    result = measure(tmp_path, waveform)
    values = figures(result)
    assert "startup_us" not in values
    assert values["unsettled"] == 1
    assert "start-up (vout is outside the static band" in result.stderr


def test_assist_actions_after_each_edge(tmp_path):
    assist = {"i_droop": [(0, 0.01, 2e-3), (0, 0.3, 1e-3), (1, 0.0, 4e-3)],
              "i_release": [(4, 0.01, 3e-3)]}
    values = figures(measure(tmp_path, matrix_waveform(assist=assist)))
    assert values["assist_droop_50u_500u_1"] == 2
    assert values["assist_droop_500u_10m_1ns"] == 1
    assert values["assist_droop_10m_50u"] == 0
    assert values["assist_release_10m_50u"] == 1
    assert values["assist_release_50u_500u_1"] == 0


def test_no_assist_columns(tmp_path):
    result = measure(tmp_path, matrix_waveform())
    assert not any(name.startswith("assist_") for name in figures(result))
    assert "no assist current column(s) i_droop, i_release" in result.stderr


def test_file_from_signoff_dir(tmp_path):
    write_table(tmp_path / "matrix.dat", matrix_waveform())
    assert figures(run_measure("matrix.py", signoff_dir=tmp_path))["crossings"] == 0


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_slow_edge(tmp_path):
    edges = list(EDGES)
    edges[3] = (11.0, 0.5e-3, 10e-3, 0.01)
    result = measure(tmp_path, matrix_waveform(edges=edges))
    assert failed(result)
    assert "no 500uA to 10mA edge of 100 ns" in result.stderr


def test_swapped_release(tmp_path):
    edges = list(EDGES)
    edges[4] = (12.5, 10e-3, 0.5e-3, 0.01)
    edges[5] = (16.0, 0.5e-3, 50e-6, 0.01)
    edges[6] = (18.0, 50e-6, 0.5e-3, 0.01)
    result = measure(tmp_path, matrix_waveform(edges=edges))
    assert failed(result)
    assert "no 10mA to 50uA edge of 10 ns" in result.stderr


def test_release_margin_past_the_run(tmp_path):
    edges = list(EDGES)
    edges[5] = (15.0, 50e-6, 0.5e-3, 0.01)
    result = measure(tmp_path, matrix_waveform(edges=edges))
    assert failed(result)
    assert "followed within 3 us by the next edge or the end of the run" in result.stderr


def test_missing_file(tmp_path):
    assert "no such file" in run_measure("matrix.py", tmp_path / "matrix.dat").stderr
    assert "SIGNOFF_DIR is not set" in run_measure("matrix.py").stderr


def test_missing_column(tmp_path):
    waveform = matrix_waveform()
    del waveform["iload"]
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "missing column(s) iload" in result.stderr


def test_one_bad_row():
    result = run_measure("matrix.py", CASES / "matrix_bad_row.dat")
    assert failed(result)
    assert "line 7 has 7 fields, header has 6" in result.stderr


def test_nan_row_is_named():
    result = run_measure("matrix.py", CASES / "matrix_nan_row.dat")
    assert failed(result)
    assert "line 151 holds NaN" in result.stderr
