# Known answers for the vss ladder of layout/delay_line.py
import importlib.util
import pathlib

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
