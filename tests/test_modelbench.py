import numpy as np
import pytest

from kaytap import model, modelbench
from kaytap.loopbench import BenchError

PERIOD = 1 / 622e6
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def taps(time, delays_at, swap=False):
    """Differential tap 0 and tap 4 waveforms, tap 4 following tap 0 by delays_at(edge time)."""
    def clock(shift):
        return 0.3 * np.tanh(5 * np.sin(2 * np.pi * (time - shift) / PERIOD))

    tap0 = clock(0.0)
    tap4 = clock(delays_at(time))
    if swap:
        tap0, tap4 = tap4, tap0
    return {"time": time, "tap0p": 0.8 + tap0 / 2, "tap0n": 0.8 - tap0 / 2, "tap4p": 0.8 + tap4 / 2,
            "tap4n": 0.8 - tap4 / 2}


def level_run(levels, delays, swap=False):
    spans = modelbench.level_schedule(levels, PERIOD)
    time = np.arange(0, spans[-1][1], PERIOD / 400)
    control = np.zeros_like(time)
    delay = np.zeros_like(time)
    for level, value, (begin, end) in zip(levels, delays, spans):
        inside = (time >= begin) & (time < end)
        control[inside], delay[inside] = level, value
    data = taps(time, lambda t: np.interp(t, time, delay), swap=swap)
    data["control"] = control
    return data, spans


def test_level_delays_read_the_known_delays():
    data, spans = level_run([1.05, 0.86, 0.67], [600e-12, 804e-12, 1010e-12])
    points = modelbench.level_delays(data, spans, PERIOD)
    assert [point[0] for point in points] == pytest.approx([1.05, 0.86, 0.67])
    assert [point[1] for point in points] == pytest.approx([600e-12, 804e-12, 1010e-12], abs=0.5e-12)


def test_swapped_taps_give_no_sound_delay():
    # tap 4 before tap 0 reads as a delay of a period less the true one, past the 0.9 T limit
    data, spans = level_run([1.05, 0.86], [100e-12, 120e-12], swap=True)
    assert modelbench.level_delays(data, spans, PERIOD) == [None, None]


def test_level_without_edges_gives_no_point():
    data, spans = level_run([1.05, 0.86], [600e-12, 804e-12])
    late = data["time"] >= spans[1][0]
    data["tap4p"][late] = 0.8
    data["tap4n"][late] = 0.8
    points = modelbench.level_delays(data, spans, PERIOD)
    assert points[0] is not None and points[1] is None


def test_make_band_in_either_order():
    points = [(0.67, 1000e-12, 0), (1.05, 600e-12, 0), (0.86, 800e-12, 0)]
    forward = modelbench.make_band(points)
    backward = modelbench.make_band(points[::-1])
    assert forward == backward
    assert forward.vctl_v == (0.67, 0.86, 1.05)
    assert modelbench.make_band([None, (0.86, 800e-12, 0)]) is None


def test_vctl_source_holds_each_level():
    spans = modelbench.level_schedule([1.0, 0.8], PERIOD)
    assert spans[0] == (0.0, pytest.approx(modelbench.FIRST_LEVEL_CYCLES * PERIOD))
    assert spans[1][1] - spans[1][0] == pytest.approx(modelbench.LEVEL_CYCLES * PERIOD)
    source = modelbench.vctl_source([1.0, 0.8], spans)
    assert source.startswith("vctl vctl 0 pwl(0.000000e+00 1.00000 ")
    assert source.count("0.80000") == 2


def test_control_block_sets_the_band_bits():
    block = modelbench.control_block([2])
    assert "alter vband1 dc = $&high" in block and "alter vband0 dc = 0" in block
    assert "wrdata model_band2.dat tap0p tap0n tap4p tap4n control" in block


LOG = (CASES / "model_pump.log").read_text()


def test_printed_figures_from_a_log():
    figures = modelbench.printed_figures(LOG, modelbench.PUMP_FIGURES + modelbench.TRIP_FIGURES)
    assert figures["pump_up_ua_1"] == pytest.approx(156.5937)
    assert figures["reset_ps"] == pytest.approx(117.58)
    assert figures["trip_low_outer"] == pytest.approx(0.6592626)


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated", "twice"])
def test_damaged_log_fails(damage):
    lines = LOG.splitlines()
    if damage == "missing":
        text = "\n".join(line for line in lines if not line.startswith("reset_ps"))
    elif damage == "garbled":
        text = LOG.replace("reset_ps = 1.175800e+02", "reset_ps = 1.17x800e+02")
    elif damage == "truncated":
        text = "\n".join(lines[: len(lines) // 2])
    else:
        text = LOG + "\nreset_ps = 1.0e+02\n"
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
    netlist.write_text(".subckt vctl_monitor vdd vss pb vctl enable vctl_high vctl_low\n.ends\n")
    with pytest.raises(BenchError):
        modelbench.monitor_instances(netlist)
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(BenchError):
        modelbench.monitor_instances(netlist)


def blocks(**changes):
    values = modelbench.printed_figures(LOG, modelbench.PUMP_FIGURES + modelbench.TRIP_FIGURES)
    values.update(changes)
    return values


def bands():
    points = np.linspace(0.6, 1.1, 6)
    return tuple(model.Band(tuple(points), tuple(offset + 804e-12 - 1.3e-9 * (points - 0.85)))
                 for offset in (-250e-12, 0.0, 250e-12, 500e-12))


def test_fit_takes_the_measured_figures():
    p = modelbench.fit(bands(), blocks(), {"droop_mv": -2.0}, 105.0, 1.8)
    assert p.pump_up_a[1] == pytest.approx(156.5937e-6)
    assert p.pump_dn_a[3] == pytest.approx(259.8614e-6)
    assert p.capacitance_f == pytest.approx(4.130214e-12)
    assert p.reset_s == pytest.approx(117.58e-12)
    assert p.droop_v == pytest.approx(-2e-3)
    assert p.leakage_a == pytest.approx(2e-3 * 4.130214e-12 / 1e-3)
    assert p.temperature_c == 105.0
    assert model.lock_point(p)[0] == 1


@pytest.mark.parametrize("changes", [{"pump_up_ua_1": -150.0}, {"pump_dn_ua_0": 0.0}, {"filter_pf": -4.1},
                                     {"reset_ps": -5.0}, {"trip_low_outer": 1.2},
                                     {"trip_low_search": 0.60}, {"trip_high_search": 1.1}])
def test_fit_refuses_unphysical_figures(changes):
    with pytest.raises(BenchError):
        modelbench.fit(bands(), blocks(**changes), {"droop_mv": -2.0}, 27.0, 1.8)


def test_reset_clocks_are_equal_and_stop():
    text = modelbench.reset_clocks(1.8, PERIOD, cycles=3)
    ref, fb = text.splitlines()
    assert ref.split("pwl")[1] == fb.split("pwl")[1]
    assert ref.count(" 1.8") == 6
    assert ref.rstrip(")").endswith(" 0")


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert "not set" in capsys.readouterr().err
