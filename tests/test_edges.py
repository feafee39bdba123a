import numpy as np
import pytest

from kaytap.edges import EdgeError, crossings, differential_crossings, require_edges

PERIOD = 1 / 622e6
STEP = 1e-12


def clock(time, delay, offset=0.0):
    """Clipped sine of one period, rising through zero at delay + k T when offset is 0."""
    return np.clip(4 * (np.sin(2 * np.pi * (time - delay) / PERIOD) - offset), -1, 1)


def grid(cycles=10):
    return np.arange(0, cycles * PERIOD, STEP)


def test_known_delay_of_a_differential_pair():
    time = grid()
    tap0 = differential_crossings(time, 1 + 0.2 * clock(time, 100e-12), 1 - 0.2 * clock(time, 100e-12))
    tap4 = differential_crossings(time, 1 + 0.2 * clock(time, 301e-12), 1 - 0.2 * clock(time, 301e-12))
    assert tap0.size == tap4.size == 10
    assert tap0 == pytest.approx(100e-12 + PERIOD * np.arange(10), abs=0.05e-12)
    assert tap4 - tap0 == pytest.approx(np.full(10, 201e-12), abs=0.1e-12)


def test_rising_and_falling_are_not_swapped():
    time = grid()
    signal = clock(time, 0.0, offset=0.5)
    rising = crossings(time, signal, direction="rising")
    falling = crossings(time, signal, direction="falling")
    assert rising[:3] == pytest.approx(PERIOD / 12 + PERIOD * np.arange(3), abs=0.5e-12)
    assert falling[:3] == pytest.approx(5 * PERIOD / 12 + PERIOD * np.arange(3), abs=0.5e-12)


def test_swapped_pair_turns_rising_into_falling():
    time = grid()
    positive, negative = 1 + 0.2 * clock(time, 100e-12), 1 - 0.2 * clock(time, 100e-12)
    straight = differential_crossings(time, positive, negative, "rising")
    swapped = differential_crossings(time, negative, positive, "rising")
    assert swapped == pytest.approx(straight + PERIOD / 2, abs=0.1e-12)


def test_threshold_of_a_single_ended_signal():
    time = grid()
    signal = 0.9 + 0.9 * clock(time, 50e-12)
    edges = crossings(time, signal, threshold=0.9)
    assert edges[:4] == pytest.approx(50e-12 + PERIOD * np.arange(4), abs=0.05e-12)


def test_noise_near_zero_gives_one_edge():
    time = np.arange(0, 200e-12, 1e-12)
    signal = np.where(time < 100e-12, -0.5, 0.5)
    chatter = (time >= 90e-12) & (time < 110e-12)
    signal[chatter] = np.where(np.arange(chatter.sum()) % 2, 0.01, -0.01)
    assert crossings(time, signal).size > 1
    edges = crossings(time, signal, hysteresis=0.05)
    assert edges.size == 1
    assert 90e-12 <= edges[0] <= 111e-12


def test_minimum_separation():
    time = np.arange(0, 100e-12, 1e-12)
    signal = np.where((time // 10e-12) % 2 == 0, -1.0, 1.0)
    assert crossings(time, signal).size == 5
    kept = crossings(time, signal, min_separation=35e-12)
    assert kept == pytest.approx([9.5e-12, 49.5e-12, 89.5e-12])


def test_no_edges_raises_when_required():
    time = grid(2)
    flat = crossings(time, np.full(time.size, 0.3))
    assert flat.size == 0
    with pytest.raises(EdgeError, match="tap 0"):
        require_edges(flat, "tap 0")
    with pytest.raises(EdgeError):
        require_edges(np.array([1e-9]), "tap 4", minimum=2)
