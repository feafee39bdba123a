import numpy as np
import pytest

from kaytap.start import StartError, choose, delay_curve, vctl_for

PERIOD = 1 / 622e6


def band_curve(shortest, longest, low=0.6, high=1.1, points=40):
    """A line whose delay falls linearly from longest at low vctl to shortest at high vctl."""
    control = np.linspace(low, high, points)
    return control, longest + (shortest - longest) * (control - low) / (high - low)


def test_vctl_for_a_known_line():
    control, delays = band_curve(600e-12, 1100e-12)
    assert vctl_for(control, delays, 850e-12) == pytest.approx(0.85, abs=1e-9)
    assert vctl_for(control[::-1], delays[::-1], 850e-12) == pytest.approx(0.85, abs=1e-9)
    assert vctl_for(control, delays, 1200e-12) is None


def test_choose_takes_the_band_nearest_the_middle_in_either_order():
    curves = {0: band_curve(480e-12, 900e-12), 1: band_curve(640e-12, 1000e-12), 2: band_curve(800e-12, 1400e-12)}
    window = (0.65, 1.05)
    for ordered in (curves, dict(reversed(list(curves.items())))):
        band, start, lock = choose(ordered, 804e-12, 50e-12, window)
        assert band == 1
        assert lock == pytest.approx(0.6 + 0.5 * (1000 - 804) / 360, abs=1e-6)
        assert start < lock


def test_choose_rejects_a_start_outside_the_window():
    curves = {0: band_curve(780e-12, 830e-12)}
    with pytest.raises(StartError):
        choose(curves, 804e-12, 50e-12, (0.6, 1.1))


def test_delay_curve_of_a_known_line():
    time = np.arange(0, 40 * PERIOD, 2e-12)
    delay = 800e-12
    phase0 = 2 * np.pi * time / PERIOD
    phase4 = 2 * np.pi * (time - delay) / PERIOD
    control = 0.9 + 0 * time
    values, delays = delay_curve(time, np.sin(phase0), -np.sin(phase0), np.sin(phase4), -np.sin(phase4), control,
                                 settle_time=5 * PERIOD)
    assert delays == pytest.approx(np.full(delays.size, delay), abs=0.2e-12)
    assert values == pytest.approx(0.9)
    with pytest.raises(StartError):
        delay_curve(time, np.sin(phase0), -np.sin(phase0), np.sin(phase4), -np.sin(phase4), control,
                    settle_time=38 * PERIOD)

