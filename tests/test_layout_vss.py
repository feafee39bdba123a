# Known answers for the vss ladder of layout/delay_line.py
import importlib.util
import pathlib

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "delay_line_layout", pathlib.Path(__file__).resolve().parents[1] / "layout" / "delay_line.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_one_metal_between_ends():
    # 0.1 ohm/sq, 100 um by 1 um: 10 ohm end to end, less one step at the far tap
    result = layout.ladder_resistance(100.0, 1.0, [0.1], [], [], [[(0.0, 1e-6)], [(100.0, 1e-6)]])
    assert result[0, 1] == pytest.approx(9.975, rel=1e-3)
    assert result[1, 0] == pytest.approx(result[0, 1])
    assert result[0, 0] == pytest.approx(0.0, abs=1e-9)


def test_two_metals_share_the_current():
    # dense vias put two equal metals in parallel: half of one
    result = layout.ladder_resistance(100.0, 1.0, [0.1, 0.1], [1000.0], [1.0],
                                      [[(0.0, 1e-6)], [(100.0, 1e-6)]])
    assert result[0, 1] == pytest.approx(4.99, rel=0.01)


def test_tap_resistances_add_and_worst_pair_is_farthest():
    taps = [[(0.0, 0.5)], [(50.0, 0.5)], [(100.0, 0.5)]]
    result = layout.ladder_resistance(100.0, 1.0, [0.1], [], [], taps)
    assert result[0, 1] == pytest.approx(1.0 + 5.0, rel=1e-3)
    assert result[0, 2] > result[0, 1] > 0
    assert result[2, 0] > result[1, 2]


def test_bad_input_fails():
    with pytest.raises(ValueError):
        layout.ladder_resistance(100.0, 1.0, [0.1], [], [], [[(0.0, 1.0)]])
    with pytest.raises(ValueError):
        layout.ladder_resistance(100.0, 1.0, [0.1], [], [], [[(0.0, 1.0)], []])
    with pytest.raises(ValueError):
        layout.ladder_resistance(100.0, 1.0, [0.1], [], [], [[(0.0, 1.0)], [(120.0, 1.0)]])
    with pytest.raises(ValueError):
        layout.ladder_resistance(100.0, 1.0, [0.1, 0.1], [], [], [[(0.0, 1.0)], [(50.0, 1.0)]])


NAMES = ["stage1", "stage2", "stage3", "replica"]


def matrix(pairs):
    result = np.zeros((len(NAMES), len(NAMES)))
    for (a, b), ohms in pairs.items():
        result[a, b] = result[b, a] = ohms
    return result


@pytest.mark.parametrize("pairs, named", [
    ({(0, 1): 0.27, (0, 2): 0.11, (1, 3): 0.05, (2, 3): 0.13}, ("stage1", "stage2")),
    ({(0, 1): 0.05, (0, 2): 0.11, (1, 3): 0.13, (2, 3): 0.27}, ("stage3", "replica")),
])
def test_worst_pair_is_picked_in_either_order(pairs, named):
    ohms, first, second = layout.worst_vss_pair(matrix(pairs), NAMES)
    assert ohms == pytest.approx(0.27)
    assert (first, second) == named


def test_table_names_the_worst_pair(capsys):
    names = [name for name, _, _ in layout.COLUMNS] + ["replica"]
    result = np.full((len(names), len(names)), 0.1)
    np.fill_diagonal(result, 0.0)
    result[2, 8] = result[8, 2] = 0.25
    assert layout.print_vss_table(result) == pytest.approx(0.25)
    assert "worst pair: dummy3 to replica, 0.250 ohm" in capsys.readouterr().out


def test_stop_above_the_limit():
    layout.check_vss(layout.VSS_LIMIT_OHMS - 0.001)
    with pytest.raises(SystemExit) as stop:
        layout.check_vss(layout.VSS_LIMIT_OHMS + 0.001)
    assert stop.value.code and "exceeds" in str(stop.value.code)
    with pytest.raises(SystemExit):
        layout.check_vss(float("nan"))


def test_bad_matrix_fails():
    with pytest.raises(ValueError):
        layout.worst_vss_pair(matrix({(0, 1): 0.2})[:3, :3], NAMES)
    with pytest.raises(ValueError):
        layout.worst_vss_pair(np.zeros((1, 1)), NAMES[:1])
    broken = matrix({(0, 1): 0.2})
    broken[1, 3] = float("nan")
    with pytest.raises(ValueError):
        layout.worst_vss_pair(broken, NAMES)
