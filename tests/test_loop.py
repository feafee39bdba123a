import numpy as np
import pytest

from kaytap.loop import (LoopError, average_power, control_drift, cycle_delay_errors, cycle_errors, locked, output_spacing,
                         phase_error, settle_index, spacing_errors)

PERIOD = 1 / 622e6


def taps(line_delay, cycles=40, start=0.3e-9):
    tap0 = start + PERIOD * np.arange(cycles)
    return tap0, tap0 + line_delay


def test_errors_of_a_known_line():
    tap0, tap4 = taps(PERIOD / 2 + 7e-12)
    times, errors = cycle_errors(tap0, tap4, PERIOD)
    assert times == pytest.approx(tap0)
    assert errors == pytest.approx(np.full(40, 7e-12), abs=1e-15)


def test_swapped_taps_flip_the_sign():
    tap0, tap4 = taps(PERIOD / 2 + 7e-12)
    _, errors = cycle_errors(tap4, tap0, PERIOD)
    assert np.mean(errors) == pytest.approx(-7e-12, abs=1e-15)


@pytest.mark.parametrize("offset", [15e-12, -15e-12])
def test_late_and_early_lines_read_positive(offset):
    _, errors = cycle_errors(*taps(PERIOD / 2 + offset), PERIOD)
    assert phase_error(errors) == pytest.approx(15e-12, abs=1e-15)


def test_phase_error_uses_the_last_cycles():
    errors = np.concatenate([np.full(30, 40e-12), np.full(20, 4e-12)])
    assert phase_error(errors) == pytest.approx(4e-12)
    assert phase_error(errors, cycles=40) == pytest.approx(22e-12)
    with pytest.raises(LoopError):
        phase_error(errors[:10])


def line_edges(rising_delay, falling_delay, high_time=PERIOD / 2 - 6e-12, cycles=40, start=0.3e-9):
    rising0 = start + PERIOD * np.arange(cycles)
    falling0 = rising0 + high_time
    return rising0, falling0, rising0 + rising_delay, falling0 + falling_delay


def test_delay_errors_take_the_mean_of_both_edges():
    edges = line_edges(PERIOD / 2 + 10e-12, PERIOD / 2 + 30e-12)
    times, errors = cycle_delay_errors(*edges, PERIOD)
    assert times == pytest.approx(edges[0])
    assert errors == pytest.approx(np.full(40, 20e-12), abs=1e-15)
    _, errors = cycle_delay_errors(*line_edges(PERIOD / 2 - 30e-12, PERIOD / 2 - 10e-12), PERIOD)
    assert errors == pytest.approx(np.full(40, -20e-12), abs=1e-15)


def test_delay_errors_with_swapped_edges_read_far_off():
    # tap 4's rising and falling edges swapped pair each tap 0 edge half a period later
    rising0, falling0, rising4, falling4 = line_edges(PERIOD / 2 + 10e-12, PERIOD / 2 + 10e-12)
    times, errors = cycle_delay_errors(rising0, falling0, falling4, rising4, PERIOD)
    assert times.size == 39 and np.all(np.abs(errors) > PERIOD / 4)


def test_delay_errors_drop_cycles_without_edges():
    rising0, falling0, rising4, falling4 = line_edges(PERIOD / 2, PERIOD / 2)
    times, errors = cycle_delay_errors(rising0, falling0, rising4[:-3], falling4[:-3], PERIOD)
    assert times.size == 37 and errors == pytest.approx(np.zeros(37), abs=1e-15)
    with pytest.raises(LoopError):
        cycle_delay_errors(rising0, falling0, [], falling4, PERIOD)
    with pytest.raises(LoopError):
        cycle_delay_errors(rising0, falling0, rising4, falling4, 0.0)


def test_no_tap4_edge_after_tap0():
    with pytest.raises(LoopError):
        cycle_errors([2e-9, 3e-9], [1e-9], PERIOD)


def test_locked():
    assert locked(np.full(20, 40e-12)) == 1
    assert locked(np.full(20, -40e-12)) == 1
    assert locked(np.full(20, 60e-12)) == 0
    assert locked(np.full(20, -60e-12)) == 0
    wandering = 10e-12 + 6e-12 * np.where(np.arange(20) % 2, 1, -1)
    assert locked(wandering) == 0
    assert locked(10e-12 + 4e-12 * np.where(np.arange(20) % 2, 1, -1)) == 1
    drifting = np.linspace(0, 8e-12, 20)
    assert locked(drifting) == 0
    assert locked(drifting[::-1]) == 0
    assert locked(np.full(20, 48e-12) + 4e-12 * np.where(np.arange(20) % 2, 1, -1)) == 0
    settling = np.concatenate([np.linspace(200e-12, 0, 30), np.zeros(20)])
    assert locked(settling) == 1
    assert locked(settling[:40]) == 0


def test_settle_index():
    errors = np.concatenate([np.full(5, 1e-12), 50e-12 * 0.8 ** np.arange(40)])
    index = settle_index(errors, 5e-12)
    expected = 5 + int(np.ceil(np.log(0.1) / np.log(0.8)))
    assert index == expected
    assert settle_index(np.full(30, 2e-12), 5e-12) == 0
    ringing = 20e-12 * np.where(np.arange(30) % 2, 1, -1)
    assert settle_index(ringing, 5e-12) is None


def test_average_power_weights_by_time():
    time = np.array([0, 1, 1.001, 2, 3, 4, 5, 6, 7, 8, 9, 10.0]) * 1e-9
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    vdd = np.full(time.size, 1.8)
    assert average_power(time, vdd, current, 6e-9, 10e-9) == pytest.approx(5.4e-3)
    assert average_power(time, vdd, current, 0, 4e-9) == pytest.approx(1.8e-3)
    with pytest.raises(LoopError):
        average_power(time, vdd, current, 8e-9, 12e-9)


def test_control_drift():
    steady = 0.85 + 0.5e-3 * np.where(np.arange(30) % 2, 1, -1)
    assert control_drift(steady) == pytest.approx(1e-3)
    falling = np.linspace(0.7, 0.65, 30)
    assert control_drift(falling) == pytest.approx(0.05 * 19 / 29)
    assert control_drift(falling[::-1]) == pytest.approx(0.05 * 19 / 29)
    with pytest.raises(LoopError):
        control_drift(falling[:10])


def sampling_clocks(shifts, cycles=30, start=0.2e-9):
    base = start + PERIOD * np.arange(cycles)
    return [base + index * PERIOD / 4 + shift for index, shift in enumerate(shifts)]


def test_spacing_of_known_clocks():
    clocks = sampling_clocks((0, 3e-12, -5e-12, 0))
    errors = spacing_errors(clocks, PERIOD, 0, 30 * PERIOD)
    assert errors == pytest.approx([3e-12, -8e-12, 5e-12, 0], abs=1e-16)
    assert output_spacing(clocks, PERIOD, 0, 30 * PERIOD) == pytest.approx(8e-12, abs=1e-16)


def test_spacing_at_equal_codes_is_zero():
    assert output_spacing(sampling_clocks((0, 0, 0, 0)), PERIOD, 0, 30 * PERIOD) == pytest.approx(0, abs=1e-16)


@pytest.mark.parametrize("shifts", [(0, 6e-12, 0, -2e-12), (0, -2e-12, 0, 6e-12)])
def test_spacing_picks_the_worst_in_both_orders(shifts):
    assert output_spacing(sampling_clocks(shifts), PERIOD, 0, 30 * PERIOD) == pytest.approx(6e-12, abs=1e-16)


def test_spacing_uses_the_window_only():
    clocks = sampling_clocks((0, 0, 0, 0), cycles=40)
    clocks[1][:20] += 30e-12
    assert output_spacing(clocks, PERIOD, 20 * PERIOD, 40 * PERIOD) == pytest.approx(0, abs=1e-16)
    assert output_spacing(clocks, PERIOD, 0, 40 * PERIOD) > 10e-12


def test_swapped_clocks_give_a_large_error():
    clocks = sampling_clocks((0, 0, 0, 0))
    clocks[1], clocks[3] = clocks[3], clocks[1]
    assert output_spacing(clocks, PERIOD, 0, 30 * PERIOD) > PERIOD / 4


def test_missing_clock_fails():
    clocks = sampling_clocks((0, 0, 0, 0))
    with pytest.raises(LoopError):
        output_spacing(clocks[:3], PERIOD, 0, 30 * PERIOD)
    clocks[2] = np.empty(0)
    with pytest.raises(LoopError):
        output_spacing(clocks, PERIOD, 0, 30 * PERIOD)
