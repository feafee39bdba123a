import math

import numpy as np
import pytest

from kaytap import ripplebench
from kaytap.ngspice import BenchError, Reference

VDD = 1.8
REFERENCE = Reference(cycles=ripplebench.run_cycles(1 / 622e6))
PERIOD = REFERENCE.period
RIPPLE = 1 / ripplebench.FREQUENCY
RAMP = 20e-12
STEP = 4e-12


def square(time, rising, falling, low, high):
    """A trapezoid wave with the given edge times, each a RAMP wide at its middle."""
    points = [(0.0, low)]
    for up, down in zip(rising, falling):
        points += [(up - RAMP / 2, low), (up + RAMP / 2, high), (down - RAMP / 2, high), (down + RAMP / 2, low)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def clock(time, delay, amplitude, falling_amplitude=0.0, ramp=0.0, drop=None):
    count = REFERENCE.cycles + 1
    n = np.arange(1, count)
    base = n * PERIOD + delay
    rising = base + amplitude * np.sin(2 * math.pi * ripplebench.FREQUENCY * base) + ramp * base / time[-1]
    falling = rising + PERIOD / 2 + falling_amplitude * np.cos(2 * math.pi * ripplebench.FREQUENCY * base)
    if drop is not None:
        rising, falling = np.delete(rising, drop), np.delete(falling, drop)
    return rising, falling


def waveforms(output=2e-12, tap4=1e-12, falling=5e-12, ramp=0.0, supply=ripplebench.AMPLITUDE, drop=None):
    time = np.arange(0, REFERENCE.stop_time, STEP)
    data = {"time": time}
    rising, fall = clock(time, 0.9e-9, output, falling, ramp, drop)
    data["clk_sample2"] = square(time, rising, fall, 0.0, VDD)
    for name, delay, amplitude in (("tap0", 0.2e-9, 0.0), ("tap4", 0.2e-9 + PERIOD / 2, tap4)):
        rising, fall = clock(time, delay, amplitude)
        data[f"{name}p"] = square(time, rising, fall, 0.7, 1.1)
        data[f"{name}n"] = square(time, rising, fall, 1.1, 0.7)
    data["vdd"] = VDD + supply * np.sin(2 * math.pi * ripplebench.FREQUENCY * time)
    data["vctl"] = 0.8 + 1e-3 * np.sin(2 * math.pi * ripplebench.FREQUENCY * time)
    return data


def test_run_cycles_cover_arming_settling_and_three_ripple_periods():
    assert ripplebench.run_cycles(1 / 622e6) == 44 + 6 + 187 + 1


def test_known_wander_at_the_output_and_the_taps():
    figures = ripplebench.measure(waveforms(), REFERENCE, VDD)
    assert figures["jitter_pp_ps"] == pytest.approx(4.0, abs=0.1)
    assert figures["tap4_pp_ps"] == pytest.approx(2.0, abs=0.1)
    assert figures["tap0_pp_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["line_error_pp_ps"] == pytest.approx(2.0, abs=0.1)
    assert figures["phase_error_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["jitter_drift_ps"] == pytest.approx(0.0, abs=0.1)
    for index in (1, 2, 3):
        assert figures[f"jitter_pp_period{index}_ps"] == pytest.approx(4.0, abs=0.1)
    assert figures["vctl_pp_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["vctl_mean_v"] == pytest.approx(0.8, abs=1e-4)
    assert figures["supply_pp_mv"] == pytest.approx(40.0, abs=0.1)


def test_larger_wander_reads_larger():
    figures = ripplebench.measure(waveforms(output=4e-12, tap4=0.5e-12), REFERENCE, VDD)
    assert figures["jitter_pp_ps"] == pytest.approx(8.0, abs=0.1)
    assert figures["tap4_pp_ps"] == pytest.approx(1.0, abs=0.1)


def test_a_drift_shows_between_the_ripple_periods():
    window = 3 * RIPPLE
    ramp = 3e-12 * REFERENCE.stop_time / window
    figures = ripplebench.measure(waveforms(output=0.0, ramp=ramp), REFERENCE, VDD)
    assert figures["jitter_drift_ps"] == pytest.approx(2.0, abs=0.1)
    assert figures["jitter_pp_ps"] == pytest.approx(3.0, abs=0.1)


def test_a_lost_edge_fails():
    with pytest.raises(ripplebench.RippleError, match="lost or added"):
        ripplebench.measure(waveforms(drop=REFERENCE.cycles - 40), REFERENCE, VDD)


def test_a_supply_without_ripple_fails():
    with pytest.raises(BenchError, match="peak to peak"):
        ripplebench.measure(waveforms(supply=0.0), REFERENCE, VDD)


def test_a_run_too_short_for_the_window_fails():
    data = waveforms()
    keep = data["time"] < 200e-9
    with pytest.raises(ripplebench.RippleError, match="before pfd_en"):
        ripplebench.measure({name: values[keep] for name, values in data.items()}, REFERENCE, VDD)


def test_deviations_need_a_window_and_edges():
    with pytest.raises(ripplebench.RippleError):
        ripplebench.deviations([1e-9, 2e-9], PERIOD, 5e-9, 5e-9)
    with pytest.raises(ripplebench.RippleError):
        ripplebench.deviations([1e-9], PERIOD, 0.0, 10e-9)


def test_ripple_figures_need_readings_in_every_period():
    times = np.linspace(0, RIPPLE, 50)
    with pytest.raises(ripplebench.RippleError, match="ripple period 2"):
        ripplebench.ripple_figures(times, np.zeros_like(times), 0.0, RIPPLE)
