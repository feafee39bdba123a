import re

import numpy as np
import pytest

from kaytap import model, modelbench
from kaytap.ngspice import BenchError

PERIOD = 1 / 622e6
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def taps(time, rising_at, falling_at=None, swap=False, period=PERIOD, high_time=None):
    """Differential tap 0 and tap 4 with 40 ps edges, tap 4 following tap 0's rising edges by
    rising_at(edge time) and its falling edges by falling_at(edge time). Tap 0 is high for
    high_time, half a period unless given."""
    falling_at = rising_at if falling_at is None else falling_at
    rises = np.arange(period / 4, time[-1], period)
    falls = rises + (period / 2 if high_time is None else high_time)

    def square(up, down):
        edge_times = np.sort(np.concatenate([up, down]))
        levels = np.where(np.isin(edge_times, up), 0.3, -0.3)
        corners = np.ravel(np.column_stack([edge_times - 20e-12, edge_times + 20e-12]))
        values = np.ravel(np.column_stack([-levels, levels]))
        return np.interp(time, corners, values)

    tap0 = square(rises, falls)
    tap4 = square(rises + rising_at(rises), falls + falling_at(falls))
    if swap:
        tap0, tap4 = tap4, tap0
    return {"time": time, "tap0p": 0.8 + tap0 / 2, "tap0n": 0.8 - tap0 / 2, "tap4p": 0.8 + tap4 / 2,
            "tap4n": 0.8 - tap4 / 2}


def schedule(levels, period, cycles=24):
    """(start, stop) of each level, held for cycles periods."""
    return [(index * cycles * period, (index + 1) * cycles * period) for index in range(len(levels))]


def level_run(levels, delays, swap=False, split=None, period=PERIOD):
    """A run through levels, delays[k] held in level k; split[k] is added to rising and taken from falling."""
    spans = schedule(levels, period)
    time = np.arange(0, spans[-1][1], period / 400)
    control, delay, skew = (np.zeros_like(time) for _ in range(3))
    for index, (level, value, (begin, end)) in enumerate(zip(levels, delays, spans)):
        inside = (time >= begin) & (time < end)
        control[inside], delay[inside] = level, value
        skew[inside] = split[index] if split else 0.0
    data = taps(time, lambda t: np.interp(t, time, delay + skew), lambda t: np.interp(t, time, delay - skew),
                swap=swap, period=period)
    data["control"] = control
    data["bias"] = np.zeros_like(time)
    return data, spans


def points(results):
    return [point for point, _ in results]


def test_level_delays_read_the_known_delays():
    data, spans = level_run([1.05, 0.86, 0.67], [420e-12, 804e-12, 1150e-12])
    results = modelbench.level_delays(data, spans, PERIOD)
    assert all(point is not None for point in points(results)), results
    assert [point[0] for point in points(results)] == pytest.approx([1.05, 0.86, 0.67])
    assert [point[1] for point in points(results)] == pytest.approx([420e-12, 804e-12, 1150e-12], abs=1e-12)


def test_duty_error_cancels_in_the_mean():
    # rising 60 ps late and falling 60 ps early, as a duty error on tap 0 gives
    data, spans = level_run([1.0, 0.8], [600e-12, 800e-12], split=[60e-12, -60e-12])
    assert [point[1] for point in points(modelbench.level_delays(data, spans, PERIOD))] == pytest.approx(
        [600e-12, 800e-12], abs=1e-12)


@pytest.mark.parametrize("excess", [30e-12, -30e-12])
def test_tap0_duty_error_keeps_its_sign(excess):
    levels = [1.0, 0.8]
    spans = schedule(levels, PERIOD)
    time = np.arange(0, spans[-1][1], PERIOD / 400)
    data = taps(time, lambda t: np.full(t.shape, 700e-12), high_time=PERIOD / 2 + excess)
    data["control"] = np.where(time < spans[1][0], levels[0], levels[1])
    data["bias"] = np.zeros_like(time)
    results = modelbench.level_delays(data, spans, PERIOD)
    assert [point[3] for point in points(results)] == pytest.approx([excess, excess], abs=0.5e-12)
    assert [point[1] for point in points(results)] == pytest.approx([700e-12, 700e-12], abs=1e-12)


def test_slower_reference_reads_long_delays():
    period = 1 / 240e6
    data, spans = level_run([1.0, 0.65], [1300e-12, 2700e-12], period=period)
    assert [point[1] for point in points(modelbench.level_delays(data, spans, period))] == pytest.approx(
        [1300e-12, 2700e-12], abs=2e-12)


def test_swapped_taps_give_no_sound_delay():
    # tap 4 before tap 0 reads as a period less the true delay, past the pairing limit
    data, spans = level_run([1.05, 0.86], [100e-12, 120e-12], swap=True)
    results = modelbench.level_delays(data, spans, PERIOD)
    assert points(results) == [None, None]
    assert all("past" in reason for _, reason in results)


def test_swapped_taps_within_the_limit_fail_the_band():
    # here the remainders (T - D) pass the per-level checks but fall as vctl falls
    data, spans = level_run([1.05, 0.86, 0.67], [500e-12, 650e-12, 800e-12], swap=True)
    results = modelbench.level_delays(data, spans, PERIOD)
    assert all(point is not None for point in points(results))
    with pytest.raises(BenchError, match="mispaired"):
        modelbench.make_band(points(results), 0)


def test_level_without_edges_gives_no_point():
    data, spans = level_run([1.05, 0.86], [600e-12, 804e-12])
    late = data["time"] >= spans[1][0]
    data["tap4p"][late] = 0.8
    data["tap4n"][late] = 0.8
    results = modelbench.level_delays(data, spans, PERIOD)
    assert results[0][0] is not None and results[1][0] is None


def test_lost_tap4_edge_gives_no_point():
    data, spans = level_run([1.05, 0.86], [600e-12, 804e-12])
    begin = spans[1][1] - 2.6 * PERIOD
    blank = (data["time"] >= begin) & (data["time"] < begin + 1.2 * PERIOD)
    data["tap4p"][blank] = 0.95
    data["tap4n"][blank] = 0.65
    results = modelbench.level_delays(data, spans, PERIOD)
    assert results[1][0] is None


def test_mispaired_falling_edge_gives_no_point():
    # a falling delay a period longer than the rising one
    data, spans = level_run([1.05, 0.86], [400e-12, 500e-12], split=[0.0, -600e-12])
    results = modelbench.level_delays(data, spans, PERIOD)
    assert results[0][0] is not None and results[1][0] is None


def test_unsettled_level_is_rejected():
    levels = [1.05, 0.86]
    spans = schedule(levels, PERIOD)
    time = np.arange(0, spans[-1][1], PERIOD / 400)
    # 20 ps over the last four cycles: still moving
    moving = np.where(time < spans[1][0], 600e-12, 760e-12 + 20e-12 * (time - spans[1][0]) / (4 * PERIOD))
    data = taps(time, lambda t: np.interp(t, time, moving))
    data["control"] = np.where(time < spans[1][0], 1.05, 0.86)
    data["bias"] = np.zeros_like(time)
    results = modelbench.level_delays(data, spans, PERIOD)
    assert results[0][0] is not None
    assert results[1][0] is None and "delay still moves" in results[1][1]


def test_truncated_run_gives_no_last_point():
    data, spans = level_run([1.05, 0.86], [600e-12, 804e-12])
    keep = data["time"] < spans[1][0] + 3 * PERIOD
    data = {name: values[keep] for name, values in data.items()}
    results = modelbench.level_delays(data, spans, PERIOD)
    assert results[0][0] is not None and results[1][0] is None


def test_make_band_in_either_order():
    readings = [(0.67, 1000e-12, 0), (1.05, 600e-12, 0), (0.86, 800e-12, 0)]
    forward = modelbench.make_band(readings)
    backward = modelbench.make_band(readings[::-1])
    assert forward == backward
    assert forward.vctl_v == (0.67, 0.86, 1.05)
    assert modelbench.make_band([None, (0.86, 800e-12, 0)]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_line_figures_pick_the_worst_in_either_order(order):
    # the larger drift, the larger duty error (negative here) and the larger spread lie in different levels
    readings = [(0, 622e6, 1.0, (1.0, 600e-12, 1e-12, -5e-12, 4e-12), "", "curve"),
                (0, 622e6, 0.9, (0.9, 700e-12, 3e-12, 2e-12, 1e-12), "", "curve"),
                (0, 622e6, 0.8, None, "tap 4 swings 20 mV pp", "curve")][::order]
    figures = modelbench.line_figures(readings)
    assert figures["line_settling_ps"] == pytest.approx(3)
    assert figures["line_tap0_duty_error_ps"] == pytest.approx(5)
    assert figures["line_wander_ps"] == pytest.approx(4)
    assert (figures["line_levels"], figures["line_levels_rejected"]) == (3, 1)


def test_make_band_refuses_a_rising_curve():
    with pytest.raises(BenchError):
        modelbench.make_band([(0.67, 700e-12, 0), (0.86, 800e-12, 0)], 1)


def test_band_frequencies_keep_the_slow_ends_paired():
    # slowest band ends of the line bench at ss (trip plus 20 mV) on the line with the 2 Iu
    # replica floor, with 5% for the level beyond the trip
    slow_ends = (937e-12, 1286e-12, 1852e-12, 2578e-12)
    for frequency, delay in zip(modelbench.BAND_FREQUENCIES, slow_ends):
        assert 1.05 * delay * frequency < modelbench.PAIR_LIMIT
    assert modelbench.BAND_FREQUENCIES[0] == modelbench.LOCK_FREQUENCY


def test_hold_deck_takes_the_run_netlist(tmp_path):
    from kaytap.ngspice import Reference, write_deck

    deck = tmp_path / "hold.sp"
    deck.write_text("hold: title\n.lib /kit/sky130.lib.spice tt\n.include ../spice/charge_pump.sp\n"
                    f".include {modelbench.HOLD_DECK.parent / 'drivers.sp'}\n"
                    ".param vdd=1.8\n.param vstart=0.8\nvdd vdd 0 {vdd}\n")
    (tmp_path / "run").mkdir()
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    body = write_deck(tmp_path / "run", deck, header, netlist, "tt", Reference(), 1.8, name="hold.sp").read_text()
    assert ".lib" not in body and "../spice" not in body and "vdd=1.8" not in body
    assert f".include {modelbench.ROOT / 'benches' / 'drivers.sp'}" in body
    assert ".param vstart=0.8" in body and "vdd vdd 0 {vdd}" in body
    assert f'.include "{netlist.resolve()}"' in body


def test_hold_deck_resolves_its_bench_include():
    from kaytap.ngspice import own_body

    body = own_body(modelbench.HOLD_DECK.read_text(), modelbench.HOLD_DECK.parent)
    assert "../spice" not in body and ".lib" not in body
    assert f'.include "{(modelbench.ROOT / "benches" / "drivers.sp").resolve()}"' in body


LOG = (CASES / "model_pump.log").read_text()
GAIN_LOG = (CASES / "model_gain.log").read_text()


def test_printed_figures_from_a_log():
    figures = modelbench.printed_figures(LOG, modelbench.PUMP_FIGURES + modelbench.TRIP_FIGURES)
    assert figures["pump_up_ua_1"] == pytest.approx(156.5774)
    assert figures["trip_low_outer"] == pytest.approx(0.6562132)
    gain = modelbench.printed_figures(GAIN_LOG, modelbench.GAIN_FIGURES)
    assert gain["pump_gain_ua"] == pytest.approx(221.6064)
    assert gain["reset_ps"] == pytest.approx(112.05)
    # the slope of the log's own charges: (8.469 + 9.260) fC over 40 ps and two cycles
    assert gain["pump_gain_ua"] == pytest.approx((8.46873 + 9.25978) / 40 / 2 * 1e3, rel=1e-5)


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated", "twice"])
def test_damaged_log_fails(damage):
    lines = LOG.splitlines()
    if damage == "missing":
        text = "\n".join(line for line in lines if not line.startswith("filter_pf"))
    elif damage == "garbled":
        text = LOG.replace("filter_pf = 4.159494e+00", "filter_pf = 4.15x9494e+00")
    elif damage == "truncated":
        text = "\n".join(lines[: len(lines) // 2])
    else:
        text = LOG + "\nfilter_pf = 4.0e+00\n"
    with pytest.raises(BenchError):
        modelbench.printed_figures(text, modelbench.PUMP_FIGURES + modelbench.TRIP_FIGURES)


def test_monitor_instances_follow_the_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vctl_monitor vdd vss pb vctl\n+ vctl_high vctl_low\n.ends\n")
    text, has_search = modelbench.monitor_instances(netlist)
    assert not has_search
    assert "xmonitor_outer vdd 0 monitor_pb monitor_vctl high_outer low_outer vctl_monitor" in text
    netlist.write_text(".subckt vctl_monitor vdd vss pb vctl search vctl_high vctl_low\n.ends\n")
    text, has_search = modelbench.monitor_instances(netlist)
    assert has_search
    assert "xmonitor_search vdd 0 monitor_pb monitor_vctl logic_high high_search low_search vctl_monitor" in text
    netlist.write_text(".subckt vctl_monitor vdd vss pb vctl search enable vctl_high vctl_low\n.ends\n")
    text, _ = modelbench.monitor_instances(netlist)
    assert "xmonitor_outer vdd 0 monitor_pb monitor_vctl logic_low logic_high high_outer low_outer vctl_monitor" in text
    netlist.write_text(".subckt vctl_monitor vdd vss pb vctl trim vctl_high vctl_low\n.ends\n")
    with pytest.raises(BenchError):
        modelbench.monitor_instances(netlist)
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(BenchError):
        modelbench.monitor_instances(netlist)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_gain_log_fails(damage):
    if damage == "missing":
        text = "\n".join(line for line in GAIN_LOG.splitlines() if not line.startswith("pump_gain_ua"))
    else:
        text = GAIN_LOG.replace("pump_gain_ua = 2.216064e+02", "pump_gain_ua = nan")
    with pytest.raises(BenchError):
        modelbench.printed_figures(text, modelbench.GAIN_FIGURES)


def blocks(**changes):
    values = modelbench.printed_figures(LOG, modelbench.PUMP_FIGURES + modelbench.TRIP_FIGURES)
    values.update(modelbench.printed_figures(GAIN_LOG, modelbench.GAIN_FIGURES))
    values.update(changes)
    return values


def bands():
    points = np.linspace(0.6, 1.1, 6)
    return tuple(model.Band(tuple(points), tuple(offset + 804e-12 - 1.3e-9 * (points - 0.85)))
                 for offset in (-250e-12, 0.0, 250e-12, 500e-12))


def test_fit_takes_the_measured_figures():
    p = modelbench.fit(bands(), blocks(), {"droop_mv": -2.0}, 105.0, 1.8)
    assert p.pump_up_a[1] == pytest.approx(156.5774e-6)
    assert p.pump_dn_a[3] == pytest.approx(260.1712e-6)
    assert p.capacitance_f == pytest.approx(4.159494e-12)
    assert p.reset_s == pytest.approx(112.05e-12)
    assert p.pump_gain_a == pytest.approx(221.6064e-6)
    assert p.gain_ratio == pytest.approx(221.6064 / 156.578, rel=1e-4)
    assert p.droop_v == pytest.approx(-2e-3)
    assert p.leakage_a == pytest.approx(2e-3 * 4.159494e-12 / 1e-3)
    assert p.temperature_c == 105.0
    assert model.lock_point(p)[0] == 1


@pytest.mark.parametrize("changes", [{"pump_up_ua_1": -150.0}, {"pump_dn_ua_0": 0.0}, {"filter_pf": -4.1},
                                     {"reset_ps": -5.0}, {"pump_gain_ua": 0.0}, {"pump_gain_ua": -220.0}, {"trip_low_outer": 1.2},
                                     {"trip_low_search": 0.60}, {"trip_high_search": 1.1}])
def test_fit_refuses_unphysical_figures(changes):
    with pytest.raises(BenchError):
        modelbench.fit(bands(), blocks(**changes), {"droop_mv": -2.0}, 27.0, 1.8)


def pwl_times(line):
    values = [float(item) for item in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reset_clocks_are_equal_and_stop():
    text = modelbench.reset_clocks(1.8, PERIOD, cycles=3)
    ref, fb, late, early = (line for line in text.splitlines() if line.startswith("v"))
    assert ref.split("pwl")[1] == fb.split("pwl")[1]
    assert ref.count(" 1.8") == 6
    assert ref.rstrip(")").endswith(" 0")
    ref_times, ref_levels = pwl_times(ref)
    for line, shift in ((late, 20e-12), (early, -20e-12)):
        times, levels = pwl_times(line)
        assert levels == pytest.approx(ref_levels)
        assert times[1:] - ref_times[1:] == pytest.approx(np.full(times.size - 1, shift), abs=1e-17)


def test_gain_window_lies_between_pulses():
    text = modelbench.reset_clocks(1.8, PERIOD, delay=2e-9, gain_edges=(7, 9))
    values = dict(re.findall(r"(gain_\w+)=([-+.\de]+)", text))
    assert float(values["gain_from"]) == pytest.approx(2e-9 + 7 * PERIOD)
    assert float(values["gain_to"]) == pytest.approx(2e-9 + 9 * PERIOD)
    assert float(values["gain_cycles"]) == 2 and float(values["gain_skew"]) == pytest.approx(20e-12)


def test_model_bench_runs_without_the_loop_bench():
    import subprocess
    import sys

    script = "import sys, kaytap.modelbench; sys.exit('kaytap.loopbench' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", script], cwd=modelbench.ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert "not set" in capsys.readouterr().err




class FakeRun:
    """Stands in for LineRun: a line whose delay is curves[band](vctl), and the levels asked for."""

    curves = {}
    refused = ()

    bias_tau = 5e-9

    def __init__(self, values, folder, frequency, name, timeout):
        self.period = 1 / frequency
        self.time = 0.0
        self.asked = []
        self.bias_steps = []
        FakeRun.last = self

    def level(self, band, vctl, settle=True, least=None):
        if self.asked and self.asked[-1][0] == band:
            step = vctl - self.asked[-1][1]
            if modelbench.BIAS_STEP[0] <= abs(step) <= modelbench.BIAS_STEP[1]:
                self.bias_steps.append((band, vctl, step, self.bias_tau))
        self.asked.append((band, round(vctl, 4)))
        self.time += 20 * self.period
        delay = self.curves[band](vctl)
        if any(abs(vctl - level) < 1e-3 for level in self.refused):
            return None, "delay still moves 25.3 ps over the read cycles", delay
        return (vctl, delay, 1e-12, 3e-12, 2e-12), "", delay

    def has_room(self):
        return True

    def close(self):
        return 42.0


def linear(at_high, slope, high=1.08):
    """Delay falling by slope (s/V) from at_high at vctl high."""
    return lambda vctl: at_high + slope * (high - vctl)


@pytest.mark.parametrize("slope0, ratio", [(0.62e-9, 1.2), (0.62e-9, 1.25), (0.55e-9, 1.17)])
def test_fit_run_finds_band_1_and_brackets_its_lock_point(monkeypatch, tmp_path, slope0, ratio):
    # band 0 never reaches T/2; band 1 holds it, with a slope ratio times band 0's
    target = PERIOD / 2
    FakeRun.curves = {0: linear(520e-12, slope0), 1: linear(ratio * 520e-12, ratio * slope0)}
    FakeRun.refused = ()
    monkeypatch.setattr(modelbench, "LineRun", FakeRun)
    bands, readings, cpu, cycles, tau = modelbench.measure_line({"SIGNOFF_VDD": 1.8}, tmp_path, 60)
    lock = 1.08 - (target - ratio * 520e-12) / (ratio * slope0)
    if FakeRun.curves[0](0.648) >= target:
        pytest.skip("this band 0 reaches T/2")
    assert bands[0] is not None and bands[1] is not None and bands[2] is None
    assert bands[1].vctl_for(target) == pytest.approx(lock, abs=1e-4)
    assert bands[1].gain(lock) == pytest.approx(-ratio * slope0, rel=1e-6)
    # the pair lies either side of the lock point, and the curve covers the start 50 ps slow
    assert min(bands[1].vctl_v) < lock - 0.02 and max(bands[1].vctl_v) > lock + 0.02
    assert bands[1].vctl_for(target + 50e-12) is not None
    assert [band for band, _ in FakeRun.last.asked[:2]] == [0, 0]
    assert cpu == 42.0 and cycles == pytest.approx(20 * len(FakeRun.last.asked))


def test_fit_run_keeps_band_0_where_it_reaches_half_a_period(monkeypatch, tmp_path):
    target = PERIOD / 2
    FakeRun.curves = {0: linear(600e-12, 0.7e-9), 1: lambda vctl: pytest.fail("band 1 is not needed")}
    FakeRun.refused = ()
    monkeypatch.setattr(modelbench, "LineRun", FakeRun)
    bands, readings, _, _, tau = modelbench.measure_line({"SIGNOFF_VDD": 1.8}, tmp_path, 60)
    lock = 1.08 - (target - 600e-12) / 0.7e-9
    assert bands[1] is None
    assert bands[0].vctl_for(target) == pytest.approx(lock, abs=1e-4)
    assert bands[0].gain(lock) == pytest.approx(-0.7e-9)
    assert all(band == 0 for band, _ in FakeRun.last.asked)


def test_fit_run_refuses_a_band_0_that_rises_with_vctl(monkeypatch, tmp_path):
    FakeRun.curves = {0: linear(800e-12, -0.6e-9), 1: linear(900e-12, 0.7e-9)}
    FakeRun.refused = ()
    monkeypatch.setattr(modelbench, "LineRun", FakeRun)
    with pytest.raises(BenchError, match="mispaired"):
        modelbench.measure_line({"SIGNOFF_VDD": 1.8}, tmp_path, 60)


def test_fit_run_fails_without_a_band_0_reading(monkeypatch, tmp_path):
    class Silent(FakeRun):
        def level(self, band, vctl, settle=True, least=None):
            return None, "tap 4 swings 12 mV pp", None

    monkeypatch.setattr(modelbench, "LineRun", Silent)
    with pytest.raises(BenchError, match="band 0 gave no delay"):
        modelbench.measure_line({"SIGNOFF_VDD": 1.8}, tmp_path, 60)


def test_unsettled_pair_level_falls_back_on_the_other_levels(monkeypatch, tmp_path, capsys):
    FakeRun.curves = {0: linear(520e-12, 0.62e-9), 1: linear(624e-12, 0.744e-9)}
    FakeRun.refused = ()
    monkeypatch.setattr(modelbench, "LineRun", FakeRun)
    modelbench.measure_line({"SIGNOFF_VDD": 1.8}, tmp_path, 60)
    lower = min(vctl for band, vctl in FakeRun.last.asked[3:] if band == 1)
    FakeRun.refused = (lower,)
    bands, readings, _, _, tau = modelbench.measure_line({"SIGNOFF_VDD": 1.8}, tmp_path, 60)
    assert round(lower, 3) not in [round(v, 3) for v in bands[1].vctl_v]
    # the lowest level is the start level, held again while it has not settled
    unsettled = [round(level, 4) for _, _, level, point, _, _ in readings if point is None]
    assert unsettled == [round(lower, 4)] * modelbench.START_HOLDS
    assert "the curve falls back on its other levels" in capsys.readouterr().err


class RingingStart(FakeRun):
    """A line whose delay has not settled, for its first `holds` holds, at levels more than 50 ps
    slow of lock in band 1."""

    holds = 1
    room = True

    def level(self, band, vctl, settle=True, least=None):
        point, reason, delay = super().level(band, vctl, settle, least)
        slow = band == 1 and delay > PERIOD / 2 + 50e-12
        if point is not None and slow and self.asked.count((band, round(vctl, 4))) <= self.holds:
            return None, "delay still moves 13.7 ps over the read cycles", delay
        return point, reason, delay

    def has_room(self):
        return self.room


@pytest.mark.parametrize("holds, room, covered", [(0, True, True), (1, True, True), (2, True, True),
                                                  (3, True, False), (1, False, False)])
def test_start_level_is_held_again_until_it_settles(monkeypatch, tmp_path, capsys, holds, room, covered):
    target = PERIOD / 2
    RingingStart.curves = {0: linear(520e-12, 0.62e-9), 1: linear(624e-12, 0.744e-9)}
    RingingStart.refused = ()
    RingingStart.holds, RingingStart.room = holds, room
    monkeypatch.setattr(modelbench, "LineRun", RingingStart)
    bands, readings, _, _, _ = modelbench.measure_line({"SIGNOFF_VDD": 1.8}, tmp_path, 60)
    slowest = min(level for band, level in RingingStart.last.asked if band == 1)
    held = RingingStart.last.asked.count((1, slowest))
    assert held == (1 if not room else min(holds + 1, modelbench.START_HOLDS))
    assert (bands[1].vctl_for(target + 60e-12) is not None) == covered
    assert ("the curve falls back" in capsys.readouterr().err) != covered


def test_start_levels_follow_a_band_that_flattens(monkeypatch, tmp_path):
    # below 0.79 V the band's slope falls to 0.3 ns/V, so a start level placed along the slope
    # at lock falls short of START_COVER and another one is placed beyond it
    target = PERIOD / 2
    steep = linear(624e-12, 0.744e-9)
    FakeRun.curves = {0: linear(520e-12, 0.62e-9),
                      1: lambda vctl: steep(vctl) if vctl >= 0.79 else steep(0.79) + 0.3e-9 * (0.79 - vctl)}
    FakeRun.refused = ()
    monkeypatch.setattr(modelbench, "LineRun", FakeRun)
    bands, readings, _, _, _ = modelbench.measure_line({"SIGNOFF_VDD": 1.8}, tmp_path, 60)
    starts = [level for _, _, level, _, _, role in readings if role == "start"]
    assert len(starts) >= 2 and starts == sorted(starts, reverse=True)
    assert FakeRun.curves[1](starts[0]) < target + modelbench.START_COVER
    assert bands[1].vctl_for(target + modelbench.START_COVER) is not None


@pytest.mark.parametrize("frequency, step", [(622e6, 20e-12), (1e9, 12.5e-12), (240e6, 20e-12)])
def test_line_run_steps_as_the_loop_decks_do(monkeypatch, tmp_path, frequency, step):
    sent = []

    class FakeSession:
        def __init__(self, deck, timeout):
            pass

        def send(self, *commands):
            sent.extend(commands)
            return []

    def read_wrdata(path, names):
        return {"time": np.array([0.0, 1.0]), **{name: np.zeros(2) for name in names}}

    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(modelbench, "Session", FakeSession)
    monkeypatch.setattr(modelbench, "read_wrdata", read_wrdata)
    values = {"SIGNOFF_VDD": 1.8, "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt"}
    run = modelbench.LineRun(values, tmp_path, frequency, "model_line", 60)
    run._run_to(10 / frequency, [])
    tran = [command.split() for command in sent if command.startswith("tran ")]
    assert len(tran) == 1 and float(tran[0][-1]) == pytest.approx(step, rel=1e-3)
    assert float(tran[0][-1]) == pytest.approx(run.reference.max_step, rel=1e-3)


def test_session_stops_alters_and_resumes(tmp_path):
    import shutil

    deck = tmp_path / "session_rc.sp"
    shutil.copy(CASES / "session_rc.sp", deck)
    session = modelbench.Session(deck, timeout=60)
    try:
        session.send(f"source {deck.name}")
        session.send("stop when time > 5n", "tran 10p 40n")
        session.send("alter vlevel dc = 2", "delete all", "stop when time > 15n", "resume")
        session.send("wrdata rc.dat v(out)")
        with pytest.raises(BenchError, match="ngspice reported"):
            session.send("source no_such_deck.sp")
    finally:
        cpu = session.close()
    data = modelbench.read_wrdata(tmp_path / "rc.dat", ["v(out)"])
    time, out = data["time"], data["v(out)"]
    # 1 V until the alter at 5 ns, then 2 V less e^(-t/1 ns); the stop lands just past 15 ns
    assert 15e-9 <= time[-1] < 15.2e-9
    assert np.interp(4.9e-9, time, out) == pytest.approx(1.0, abs=1e-3)
    assert np.interp(6e-9, time, out) == pytest.approx(2 - np.exp(-1), abs=0.03)
    assert out[-1] == pytest.approx(2.0, abs=1e-3)
    assert cpu >= 0


def test_fit_run_places_its_pair_again_where_the_first_one_misses(monkeypatch, tmp_path):
    # band 1 is far shallower than the prior puts it, so the first pair lies wholly above lock
    target = PERIOD / 2
    FakeRun.curves = {0: linear(520e-12, 0.62e-9), 1: linear(700e-12, 0.4e-9)}
    FakeRun.refused = ()
    monkeypatch.setattr(modelbench, "LineRun", FakeRun)
    bands, readings, _, _, tau = modelbench.measure_line({"SIGNOFF_VDD": 1.8}, tmp_path, 60)
    lock = 1.08 - (target - 700e-12) / 0.4e-9
    assert bands[1].vctl_for(target) == pytest.approx(lock, abs=1e-4)
    assert min(bands[1].vctl_v) < lock < max(bands[1].vctl_v)
    assert len(FakeRun.last.asked) >= 6


def test_crossing_between_and_beyond_the_readings():
    readings = [(0.9, 760e-12), (0.8, 840e-12), (1.0, 680e-12)]
    assert modelbench._crossing(readings, 800e-12) == pytest.approx(0.85)
    assert modelbench._crossing(readings[::-1], 880e-12) == pytest.approx(0.75)
    with pytest.raises(BenchError):
        modelbench._crossing([(0.9, 760e-12)], 800e-12)


def settling_bias(tau, span, step_time=10e-9, end_time=60e-9):
    time = np.linspace(0, end_time, 6001)
    bias = 0.74 - span * (1 - np.exp(-np.clip(time - step_time, 0, None) / tau))
    return time, bias


@pytest.mark.parametrize("span", [0.025, -0.025])
@pytest.mark.parametrize("tau", [2.5e-9, 5e-9])
def test_bias_time_constant_of_a_known_pole(tau, span):
    time, bias = settling_bias(tau, span)
    # a kick at every edge, as the line gives, is averaged out
    bias = bias + 0.004 * (np.sin(2 * np.pi * time / PERIOD) > 0.99)
    assert modelbench.bias_time_constant(time, bias, 10e-9, 60e-9, PERIOD) == pytest.approx(tau, rel=0.03)


def test_bias_time_constant_refuses_what_is_no_step():
    time, bias = settling_bias(5e-9, 0.0005)
    assert modelbench.bias_time_constant(time, bias, 10e-9, 60e-9, PERIOD) is None
    time, _ = settling_bias(5e-9, 0.025)
    assert modelbench.bias_time_constant(time, 0.74 + 0.02 * np.sin(time / 3e-9), 10e-9, 60e-9, PERIOD) is None
    assert modelbench.bias_time_constant(time, bias, 10e-9, 13e-9, PERIOD) is None


def test_fit_run_without_a_bias_step_fails(monkeypatch, tmp_path):
    FakeRun.curves = {0: linear(500e-12, 0.62e-9), 1: linear(1.2 * 500e-12, 1.2 * 0.62e-9)}
    FakeRun.refused = ()
    monkeypatch.setattr(modelbench, "LineRun", FakeRun)
    monkeypatch.setattr(modelbench, "BIAS_STEP", (1.0, 2.0))
    with pytest.raises(BenchError, match="time constant"):
        modelbench.measure_line({"SIGNOFF_VDD": 1.8}, tmp_path, 60)


@pytest.mark.parametrize("listed, expected", [
    ((0, 1), []),
    ((0, 1, 2, 3), [(0, 622e6), (1, 622e6), (1, 450e6), (2, 320e6), (3, 240e6)]),
])
def test_record_run_reads_every_listed_band_at_the_fixed_levels(monkeypatch, tmp_path, listed, expected):
    curve = model.Band((0.6, 1.0), (900e-12, 600e-12))
    calls = []

    def fake_line(values, folder, timeout):
        return (curve, curve, None, None), [], 10.0, 100, 5e-9

    def fake_levels(values, folder, band, levels, frequency, name, timeout):
        calls.append((band, frequency))
        assert len(levels) == len(modelbench.LEVELS) and min(levels) == pytest.approx(0.36 * 1.8)
        points = [(level, 2e-9 - level * 1e-9, 0.0, 0.0, 0.0) for level in sorted(levels)]
        return [(band, frequency, point[0], point, "", "fixed") for point in points], 1.0, 50

    def stop(*arguments):
        raise BenchError("stop")

    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(modelbench, "measure_line", fake_line)
    monkeypatch.setattr(modelbench, "run_levels", fake_levels)
    monkeypatch.setattr(modelbench, "measure_blocks", stop)
    with pytest.raises(BenchError, match="stop"):
        modelbench.measure_and_fit({"SIGNOFF_VDD": 1.8}, tmp_path, 60, listed)
    assert calls == expected
    text = (tmp_path / "model_curves.txt").read_text()
    assert ("1 450 fixed" in text) == bool(expected)
