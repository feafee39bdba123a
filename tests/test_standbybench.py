import numpy as np
import pytest

from kaytap import standbybench
from kaytap.ngspice import BenchError, Reference
from kaytap.waveforms import WaveformError

REFERENCE = Reference(cycles=standbybench.CYCLES)
PERIOD = REFERENCE.period
VDD = 1.8
SUPPLIES = [("xbias", "sense_xbias"), ("xrefbuf", "sense_xrefbuf"), ("xline_vddr", "sense_xline_vddr")]

TOP = """* top
.subckt top vdd vss ref en out
xbias vdd vss pb bias_core
xline vdd vdd vss pb en
+ out dummy line
xres vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=10 ; trim divider
xfoot mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw mid vss 5f
.ends top
"""
CELLS = """.subckt bias_core vdd vss pb
.ends
.subckt line vdd vddr vss pb line_en out extra
.ends
"""


def square(time, start, period, high, low=0.0, duty=0.5):
    phase = np.mod(time - start, period) / period
    return np.where((time >= start) & (phase < duty), high, low)


def waveforms(clock_stop_at=13.6, stop_late=False, pin_fall=standbybench.PIN_FALL, reverse=False):
    """A run whose blocks draw known currents and whose clk_div stops high and restarts.

    xbias draws 20 uA flat, xrefbuf 30 uA for a quarter of every period (7.5 uA on average) and
    xline_vddr 2 uA, or, reversed, xbias and xline_vddr swap their figures."""
    time = np.arange(0, (REFERENCE.cycles + 1) * PERIOD, PERIOD / 100)
    bias, line = (2e-6, 20e-6) if reverse else (20e-6, 2e-6)
    data = {"time": time, "i_xbias": np.full_like(time, bias), "i_xline_vddr": np.full_like(time, line),
            "i_xrefbuf": square(time, 0.0, PERIOD, 30e-6, duty=0.25)}
    data["idd"] = data["i_xbias"] + data["i_xline_vddr"] + data["i_xrefbuf"]

    # clk_div: rises at 5.3 T and every 8 T; stops high once clock_stop is up, restarts after the pin
    restart = (np.floor(pin_fall + 0.5) + 0.5) * PERIOD
    stopped_at = (5.3 + 8 * (np.floor((clock_stop_at - 5.3) / 8))) * PERIOD
    running = square(time, 5.3 * PERIOD, 8 * PERIOD, VDD)
    clock = np.where((time >= stopped_at) & (time < restart), VDD, running)
    after = time >= restart
    clock[after] = square(time[after], restart + 4 * PERIOD, 8 * PERIOD, VDD)
    if stop_late:
        clock = running
    data["clk_div"] = clock
    data["clock_stop"] = np.where(time >= clock_stop_at * PERIOD, VDD, 0.0)
    data["standby"] = np.where((time >= standbybench.PIN_RISE * PERIOD) & (time < pin_fall * PERIOD), VDD, 0.0)
    return data


def test_split_gives_every_supply_pin_its_own_node():
    text, ports, supplies = standbybench.split_top(TOP, CELLS, top="top")
    assert ports == ["vdd", "vss", "ref", "en", "out"]
    assert supplies == [("xbias", "sense_xbias"), ("xline_vdd", "sense_xline_vdd"),
                        ("xline_vddr", "sense_xline_vddr"), ("xres", "sense_xres")]
    assert ".subckt kaytap_standby vdd vss ref en out sense_xbias sense_xline_vdd sense_xline_vddr sense_xres" in text
    assert "xline sense_xline_vdd sense_xline_vddr vss pb en out dummy line" in text
    assert "xres sense_xres mid vss sky130_fd_pr__res_high_po w=0.35 l=10" in text
    assert "xfoot mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in text
    assert " vdd " not in text.split("\n", 2)[2]


@pytest.mark.parametrize("damage", ["no top", "no ends", "ports", "bare element", "no supply"])
def test_split_refuses_a_top_it_cannot_split(damage):
    top = {"no top": TOP.replace(".subckt top", ".subckt other"),
           "no ends": TOP.replace(".ends top", ""),
           "ports": TOP.replace("+ out dummy line", "+ out line"),
           "bare element": TOP.replace("cw mid vss 5f", "cw vdd vss 5f"),
           "no supply": TOP.replace("xbias vdd", "xbias vss").replace("xline vdd vdd", "xline vss vss")
           .replace("xres vdd", "xres vss")}[damage]
    with pytest.raises(BenchError):
        standbybench.split_top(top, CELLS, top="top")


def test_the_real_top_level_splits():
    cells = "".join((standbybench.ROOT / "spice" / f"{name}.sp").read_text()
                    for name in ("bias_core", "ref_buffer", "delay_line", "divider", "vctl_monitor"))
    _, ports, supplies = standbybench.split_top(standbybench.TOP.read_text(), cells)
    labels = [label for label, _ in supplies]
    assert {"xbias", "xrefbuf", "xdivider", "xmonitor", "xline_vdd", "xline_vddr", "xbtrimtop"} <= set(labels)
    assert "standby" in ports and "clock_stop" in ports
    assert standbybench.instance_line(ports, supplies).startswith("xdut vdd 0 ref")


@pytest.mark.parametrize("reverse", [False, True])
def test_known_currents(reverse):
    figures = standbybench.measure(waveforms(reverse=reverse), SUPPLIES, REFERENCE, VDD)
    bias, line = (2.0, 20.0) if reverse else (20.0, 2.0)
    assert figures["currents"]["xbias"] * 1e6 == pytest.approx(bias, rel=1e-6)
    assert figures["currents"]["xline_vddr"] * 1e6 == pytest.approx(line, rel=1e-6)
    assert figures["currents"]["xrefbuf"] * 1e6 == pytest.approx(7.5, rel=0.02)
    assert figures["current_ua"] == pytest.approx(29.5, rel=0.01)
    assert figures["ip_power_uw"] == pytest.approx(29.5 * VDD, rel=0.01)


def test_restart_timing():
    figures = standbybench.measure(waveforms(), SUPPLIES, REFERENCE, VDD)
    released = standbybench.PIN_FALL * PERIOD
    restart = (np.floor(standbybench.PIN_FALL + 0.5) + 0.5) * PERIOD
    assert figures["restart_ns"] == pytest.approx((restart + 4 * PERIOD - released) * 1e9, abs=0.02)
    assert figures["restart_low_ns"] == pytest.approx(4 * PERIOD * 1e9, abs=0.02)
    assert figures["restart_period_ns"] == pytest.approx(8 * PERIOD * 1e9, abs=0.02)
    assert figures["last_period_ns"] == pytest.approx(8 * PERIOD * 1e9, abs=0.02)


def test_a_clock_that_never_stopped_fails():
    with pytest.raises(BenchError):
        standbybench.measure(waveforms(stop_late=True), SUPPLIES, REFERENCE, VDD)


def test_a_missing_block_fails():
    data = waveforms()
    del data["i_xrefbuf"]
    with pytest.raises(BenchError):
        standbybench.measure(data, SUPPLIES, REFERENCE, VDD)


@pytest.mark.parametrize("damage", ["sign", "sum", "supply sign"])
def test_inconsistent_currents_fail(damage):
    data = waveforms()
    if damage == "sign":
        data["i_xbias"] = -data["i_xbias"]
        data["idd"] = data["i_xbias"] + data["i_xline_vddr"] + data["i_xrefbuf"]
    elif damage == "sum":
        data["idd"] = 2 * data["idd"]
    else:
        data["idd"] = -data["idd"]
    with pytest.raises(BenchError):
        standbybench.measure(data, SUPPLIES, REFERENCE, VDD)


def write_data(path, data, rows=None):
    names = ["time", "idd", "clk_div", "clock_stop", "standby"] + [f"i_{label}" for label, _ in SUPPLIES]
    table = np.column_stack([data[name] for name in names])[:rows]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in table))


def test_read_data_round_trip(tmp_path):
    write_data(tmp_path / "standby.dat", waveforms())
    data = standbybench.read_data(tmp_path / "standby.dat", SUPPLIES, REFERENCE)
    assert standbybench.measure(data, SUPPLIES, REFERENCE, VDD)["current_ua"] == pytest.approx(29.5, rel=0.01)


@pytest.mark.parametrize("damage", ["truncated", "missing", "garbled"])
def test_damaged_data_fails(tmp_path, damage):
    path = tmp_path / "standby.dat"
    data = waveforms()
    if damage == "truncated":
        write_data(path, data, rows=len(data["time"]) // 2)
    elif damage == "garbled":
        write_data(path, data)
        path.write_text(path.read_text().replace("e-", "x-", 1))
    if damage != "missing":
        assert path.is_file()
    with pytest.raises(WaveformError):
        standbybench.read_data(path, SUPPLIES, REFERENCE)


def test_logic_power(tmp_path):
    path = tmp_path / "logic_power.toml"
    path.write_text('standby_uw = 3.25\nrun = "flow-tt"\n')
    assert standbybench.logic_power(path) == (3.25, "flow-tt")


@pytest.mark.parametrize("text", [None, 'run = "flow-tt"\n', "standby_uw = 3.25\n", 'standby_uw = "x"\nrun = "a"\n',
                                  'standby_uw = -1\nrun = "a"\n', "standby_uw = = 3\n"])
def test_logic_power_missing_or_garbled(tmp_path, text):
    path = tmp_path / "logic_power.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        standbybench.logic_power(path)
