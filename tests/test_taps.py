import numpy as np
import pytest

from kaytap import taps

PERIOD = 1 / 622e6
EDGE = 100e-12
STEP = 2e-12


def trapezoid(time, rises, falls, swing):
    """Differential square wave with linear edges centred on the given crossings."""
    points = []
    for edge in rises:
        points += [(edge - EDGE / 2, -swing), (edge + EDGE / 2, swing)]
    for edge in falls:
        points += [(edge - EDGE / 2, swing), (edge + EDGE / 2, -swing)]
    points.sort()
    at, level = zip(*points)
    return np.interp(time, at, level)


def line_data(rise_offsets, high_times, periods=8, clock_offsets=(0, 0, 0, 0)):
    """Five taps rising at rise_offsets within each period, each high for its high time."""
    time = np.arange(0, periods * PERIOD, STEP)
    data = {"time": time}
    starts = np.arange(periods) * PERIOD + 0.3e-9
    for tap, (offset, high) in enumerate(zip(rise_offsets, high_times)):
        data[f"x{tap}"] = trapezoid(time, starts + offset, starts + offset + high, 0.3)
    for clock in range(taps.CLOCKS):
        rises = starts + clock * PERIOD / 4 + 0.2e-9 + clock_offsets[clock]
        data[f"s{clock}"] = trapezoid(time, rises, rises + PERIOD / 2, 0.9) + 0.9
    return data


def ideal(delay=PERIOD / 8, high=PERIOD / 2):
    return [tap * delay for tap in range(taps.TAPS)], [high] * taps.TAPS


def test_locked_line_has_no_spacing_error():
    rises, highs = ideal()
    result = taps.figures(line_data(rises, highs), PERIOD, 1.8)
    assert result["spacing_error_ps"] == pytest.approx(0, abs=0.02)
    assert result["delay_scale"] == pytest.approx(1, abs=1e-4)
    assert result["sampling_spacing_error_ps"] == pytest.approx(0, abs=0.02)


def test_slow_line_is_scaled_to_lock():
    rises, highs = ideal(delay=1.05 * PERIOD / 8)
    result = taps.figures(line_data(rises, highs), PERIOD, 1.8)
    assert result["delay_scale"] == pytest.approx(1 / 1.05, rel=1e-4)
    assert result["spacing_error_ps"] == pytest.approx(0, abs=0.02)
    assert result["line_delay_fall_ps"] == pytest.approx(1.05 * PERIOD / 2 * 1e12, abs=0.05)


def test_duty_carried_down_the_line_counts_one_and_three_quarter_times_at_180_degrees():
    rises, highs = ideal(high=PERIOD / 2 + 8e-12)
    result = taps.figures(line_data(rises, highs), PERIOD, 1.8)
    assert result["tap0_duty_error_ps"] == pytest.approx(8, abs=0.02)
    assert result["delay_scale"] == pytest.approx(1 - 16e-12 / PERIOD, rel=1e-5)
    assert result["spacing3_ps"] == pytest.approx(PERIOD / 8 * 1e12 + 14, abs=0.03)
    assert result["spacing0_ps"] == pytest.approx(PERIOD / 8 * 1e12 - 2, abs=0.03)
    assert result["spacing_error_ps"] == pytest.approx(14, abs=0.03)


def test_duty_of_tap0_alone_moves_its_own_fall():
    rises, highs = ideal()
    highs[0] += 8e-12
    result = taps.figures(line_data(rises, highs), PERIOD, 1.8)
    assert result["delay_scale"] == pytest.approx(1, abs=1e-5)
    assert result["spacing3_ps"] == pytest.approx(PERIOD / 8 * 1e12 + 8, abs=0.03)
    assert result["spacing4_ps"] == pytest.approx(PERIOD / 8 * 1e12 - 8, abs=0.03)


@pytest.mark.parametrize("first, second", [(3e-12, -5e-12), (-5e-12, 3e-12)])
def test_worst_tap_shift_is_picked_in_either_order(first, second):
    rises, highs = ideal()
    rises[1] += first
    highs[1] -= 2 * first
    rises[3] += second
    highs[3] -= 2 * second
    result = taps.figures(line_data(rises, highs), PERIOD, 1.8)
    assert result["tap1_shift_ps"] == pytest.approx(-first * 1e12, abs=0.02)
    assert result["tap3_shift_ps"] == pytest.approx(-second * 1e12, abs=0.02)
    assert result["spacing_error_ps"] == pytest.approx(5, abs=0.03)


def test_late_sampling_clock_reads_its_own_offset():
    rises, highs = ideal()
    result = taps.figures(line_data(rises, highs, clock_offsets=(0, 0, 5e-12, 0)), PERIOD, 1.8)
    assert result["sampling_spacing_error_ps"] == pytest.approx(5, abs=0.03)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_offset_keeps_sign_in_any_order(values):
    assert taps.worst_offset(values, 0.0) == -3.0
    with pytest.raises(taps.TapsError):
        taps.worst_offset([], 0.0)


def test_slopes_of_known_edges():
    rises, highs = ideal()
    result = taps.figures(line_data(rises, highs), PERIOD, 1.8)
    assert result["tap2_slope_v_per_ns"] == pytest.approx(0.6 / (EDGE * 1e9), rel=1e-3)


def test_truncated_run_fails():
    rises, highs = ideal()
    data = line_data(rises, highs, periods=3)
    with pytest.raises(taps.TapsError):
        taps.figures(data, PERIOD, 1.8)


def test_tap_that_stops_switching_fails():
    rises, highs = ideal()
    data = line_data(rises, highs)
    data["x3"] = np.full_like(data["time"], 0.3)
    with pytest.raises(taps.TapsError):
        taps.figures(data, PERIOD, 1.8)


def write_run(folder, data, log="period_s = 1.60772E-09\nvdd_v = 1.8\n"):
    names = ["time"] + [f"x{tap}" for tap in range(taps.TAPS)] + [f"s{clock}" for clock in range(taps.CLOCKS)]
    rows = np.column_stack([data[name] for name in names])
    with open(folder / taps.DATA_FILE, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)
    (folder / "run.log").write_text(log)


def test_main_prints_the_row_figure(tmp_path, monkeypatch, capsys):
    rises, highs = ideal()
    write_run(tmp_path, line_data(rises, highs))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert taps.main() == 0
    assert "spacing_error_ps = " in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_period"])
def test_main_fails_on_bad_input(tmp_path, monkeypatch, damage):
    rises, highs = ideal()
    write_run(tmp_path, line_data(rises, highs))
    if damage == "missing":
        (tmp_path / taps.DATA_FILE).unlink()
    elif damage == "garbled":
        text = (tmp_path / taps.DATA_FILE).read_text().splitlines()
        text[50] = "0.1 nan abc"
        (tmp_path / taps.DATA_FILE).write_text("\n".join(text))
    else:
        (tmp_path / "run.log").write_text("vdd_v = 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert taps.main() == 1


def edges(offsets, high, periods=8, period=PERIOD):
    """Rising and falling crossings of taps that rise at offsets within each period."""
    starts = np.arange(periods) * period + 0.3e-9
    rises = [starts + offset for offset in offsets]
    return rises, [rise + high for rise in rises]


def test_slow_line_just_inside_the_guard_is_read():
    # four equal stages put tap 4's fall 5 ps inside 1.5 periods
    delay = (PERIOD - 5e-12) / 4
    rises, falls = edges([tap * delay for tap in range(taps.TAPS)], PERIOD / 2)
    times = taps.tap_times(rises, falls, PERIOD)
    assert times.rise_delays == pytest.approx([delay] * 4, rel=1e-9)
    assert times.fall_delays == pytest.approx([delay] * 4, rel=1e-9)
    assert times.high_times == pytest.approx([PERIOD / 2] * taps.TAPS, rel=1e-9)


def test_slow_line_just_outside_the_guard_fails():
    delay = (PERIOD + 5e-12) / 4
    rises, falls = edges([tap * delay for tap in range(taps.TAPS)], PERIOD / 2)
    with pytest.raises(taps.TapsError, match="1.5 periods"):
        taps.tap_times(rises, falls, PERIOD)


def clock_edges(spacing, periods=8):
    """Rises of the four clocks, clock k a k-th of spacing after clock 0, which repeats at spacing."""
    starts = np.arange(periods) * spacing + 0.3e-9
    return [starts + clock * spacing / 4 for clock in range(taps.CLOCKS)]


def test_clock_cycle_just_inside_the_guard_is_read():
    spacing = 1.5 * PERIOD - 5e-12
    assert taps.clock_spacings(clock_edges(spacing), PERIOD) == pytest.approx([spacing / 4] * 4, rel=1e-9)


def test_clock_cycle_just_outside_the_guard_fails():
    with pytest.raises(taps.TapsError, match="misses an edge"):
        taps.clock_spacings(clock_edges(1.5 * PERIOD + 5e-12), PERIOD)


@pytest.mark.parametrize("clock", range(taps.CLOCKS))
def test_clock_with_one_edge_missing_fails(clock):
    rises, highs = ideal()
    data = line_data(rises, highs)
    # drop the clock's rise and fall in period 5, inside the three windows read
    starts = np.arange(8) * PERIOD + 0.3e-9
    clock_rises = np.delete(starts + clock * PERIOD / 4 + 0.2e-9, 5)
    data[f"s{clock}"] = trapezoid(data["time"], clock_rises, clock_rises + PERIOD / 2, 0.9) + 0.9
    with pytest.raises(taps.TapsError, match="misses an edge"):
        taps.figures(data, PERIOD, 1.8)
    edges_by_clock = [starts + k * PERIOD / 4 + 0.2e-9 for k in range(taps.CLOCKS)]
    edges_by_clock[clock] = clock_rises
    with pytest.raises(taps.TapsError, match="misses an edge"):
        taps.clock_spacings(edges_by_clock, PERIOD)
