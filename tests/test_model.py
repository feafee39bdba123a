import math
from dataclasses import replace

import numpy as np
import pytest

from kaytap import model

PERIOD = 1 / 622e6
HALF = PERIOD / 2


def linear_band(delay_at_lock, gain_s_per_v, lock_vctl=0.85):
    """A straight delay curve through delay_at_lock at lock_vctl."""
    points = np.linspace(0.55, 1.15, 13)
    return model.Band(tuple(points), tuple(delay_at_lock + gain_s_per_v * (points - lock_vctl)))


PERIOD_S = 1 / 622e6
RESTART = model.RESTART_CYCLES + model.SYNC_CYCLES * model.DIVIDE


def parameters(gain=-1.3e-9, current=150e-6, **changes):
    bands = (linear_band(HALF + 300e-12, gain), linear_band(HALF, gain), linear_band(HALF - 300e-12, gain),
             linear_band(HALF - 500e-12, gain))
    values = dict(bands=bands, trip_low_v=0.666, trip_high_v=1.044, search_low_v=0.70, search_high_v=1.01,
                  pump_up_a=(current,) * 4, pump_dn_a=(current,) * 4, reset_s=100e-12, capacitance_f=4e-12,
                  dcc_step_s=0.0)
    values.update(changes)
    return model.Parameters(**values)


def test_first_order_decay():
    p = parameters()
    a = 150e-6 * 1.3e-9 / 4e-12
    decay = model.normalised_decay(p, 40e-12, 30)
    assert decay[0] == pytest.approx(1.0)
    assert decay == pytest.approx((1 - a) ** np.arange(30), rel=1e-6)


def test_pump_gain_scales_the_skew_and_not_the_reset():
    # a pump gain 1.5 times the DC current: 1.5 times the loop gain and the decay's rate
    p = parameters(pump_gain_a=225e-6)
    a = 1.5 * 150e-6 * 1.3e-9 / 4e-12
    assert p.gain_ratio == pytest.approx(1.5)
    assert model.loop_gain(p, 1, 0.85) == pytest.approx(a)
    assert model.normalised_decay(p, 40e-12, 30) == pytest.approx((1 - a) ** np.arange(30), rel=1e-6)
    # every code takes the same ratio, so code 3 keeps its current over code 1's
    codes = parameters(pump_gain_a=225e-6, pump_up_a=(100e-6, 150e-6, 200e-6, 300e-6),
                       pump_dn_a=(100e-6, 150e-6, 200e-6, 300e-6))
    assert model.loop_gain(codes, 1, 0.85, pump_code=3) == pytest.approx(2 * a)
    # matched currents: the reset pulse moves no charge at either gain
    for value in (None, 225e-6):
        loop = model.Loop(parameters(pump_gain_a=value), vctl_v=0.85, band=1)
        loop.advance(5, model.Controls(band=1))
        assert loop.vctl_v == pytest.approx(0.85, abs=1e-9)


def test_unequal_currents_charge_through_the_reset_pulse_at_the_dc_currents():
    p = parameters(pump_gain_a=300e-6, pump_dn_a=(140e-6,) * 4)
    loop = model.Loop(p, vctl_v=0.85, band=1)
    loop.cycle(model.Controls(band=1))
    assert loop.vctl_v - 0.85 == pytest.approx(10e-6 * 100e-12 / 4e-12, rel=1e-6)


def test_line_follows_vctl_through_its_bias_lag():
    # held pump: vctl jumps 20 mV and the line's delay follows with the bias's time constant
    tau = 3 * PERIOD_S
    p = parameters(line_tau_s=tau)
    loop = model.Loop(p, vctl_v=0.85, band=1)
    loop.vctl_v = 0.87
    errors = [loop.cycle(model.Controls(band=1, hold=True)).error_s for _ in range(6)]
    step = -1.3e-9 * 0.02
    expected = step * (1 - np.exp(-np.arange(1, 7) / 3))
    assert errors == pytest.approx(expected, rel=1e-6)
    # no lag: the whole step at once
    loop = model.Loop(parameters(), vctl_v=0.85, band=1)
    loop.vctl_v = 0.87
    assert loop.error_s == pytest.approx(step)


def test_bias_lag_slows_the_first_cycles_of_a_decay():
    fast = model.normalised_decay(parameters(), 40e-12, 30)
    slow = model.normalised_decay(parameters(line_tau_s=3 * PERIOD_S), 40e-12, 30)
    assert slow[1] > fast[1] + 0.02 and slow[0] == pytest.approx(1.0)


def test_loop_gain_and_bandwidth():
    p = parameters()
    a = 150e-6 * 1.3e-9 / 4e-12
    assert model.lock_point(p) == (1, pytest.approx(0.85))
    assert model.loop_gain(p, 1, 0.85) == pytest.approx(a)
    assert model.bandwidth_mhz(p) == pytest.approx(a * 622 / (2 * math.pi))


def test_bandwidth_follows_pump_and_capacitance():
    base = model.bandwidth_mhz(parameters())
    assert model.bandwidth_mhz(parameters(current=75e-6)) == pytest.approx(base / 2)
    assert model.bandwidth_mhz(parameters(capacitance_f=8e-12)) == pytest.approx(base / 2)
    assert model.bandwidth_mhz(parameters(gain=-2.6e-9)) == pytest.approx(base * 2)


def test_error_sign_moves_vctl_the_right_way():
    # a slow line (positive error) must get up pulses, a higher vctl and less delay
    p = parameters()
    loop = model.Loop(p, vctl_v=0.85 - 30e-12 / 1.3e-9, band=1)
    before = loop.error_s
    assert before == pytest.approx(30e-12)
    out = loop.cycle(model.Controls(band=1))
    assert out.vctl_v > 0.85 - 30e-12 / 1.3e-9
    assert 0 < out.error_s < before
    assert not out.early


def test_droop_is_current_times_time_over_capacitance():
    p = parameters(leakage_a=0.5e-9)
    assert p.standby_droop_v(1e-3) == pytest.approx(-0.5e-9 * 1e-3 / 4e-12)
    loop = model.Loop(p, vctl_v=0.85, band=1)
    loop.advance(100, model.Controls(band=1, hold=True, pfd_en=False))
    assert loop.vctl_v == pytest.approx(0.85 - 0.5e-9 * 100 * PERIOD / 4e-12)


def test_measured_droop_takes_precedence():
    p = parameters(leakage_a=0.5e-9, droop_v=-0.060, droop_time_s=1e-3)
    assert p.standby_droop_v(2e-3) == pytest.approx(-0.120)


def test_relock_counts_waits_and_decay():
    p = parameters(droop_v=-0.100, droop_time_s=1e-3)
    a = 150e-6 * 1.3e-9 / 4e-12
    initial = 0.100 * 1.3e-9
    waits = RESTART + (model.EXIT_CYCLES + model.HOLD_RELEASE_CYCLES) * model.DIVIDE
    # error after k track cycles is initial (1 - a)^k; the first k within 5 ps, plus the waits
    track = math.ceil(math.log(5e-12 / initial) / math.log(1 - a))
    assert model.relock_ns(p) == pytest.approx((waits + track) * PERIOD * 1e9, abs=1.01 * PERIOD * 1e9)


def test_relock_is_never_shorter_than_the_exit_waits():
    waits = RESTART + (model.EXIT_CYCLES + model.HOLD_RELEASE_CYCLES) * model.DIVIDE
    for droop in (0.0, -0.001, 0.001):
        relock = model.relock_ns(parameters(droop_v=droop))
        assert relock == pytest.approx((waits + 1) * PERIOD * 1e9, abs=1.01 * PERIOD * 1e9)


def test_relock_counts_the_divider_restart_and_the_synchroniser():
    # 6 cycles of restart and two clk_div cycles of synchroniser, then the exit of 72 cycles
    assert RESTART == 22
    base = model.relock_ns(parameters(droop_v=0.0))
    assert base == pytest.approx((22 + 72 + 1) * PERIOD * 1e9, abs=0.01)
    slower = model.relock_ns(parameters(droop_v=0.0, restart_cycles=10, sync_cycles=3))
    assert slower - base == pytest.approx((4 + 8) * PERIOD * 1e9, abs=0.01)
    # the line stays off through the restart, so the droop is no smaller when the loop resumes
    assert model.relock_ns(parameters(droop_v=-0.100)) > base


def test_relock_grows_with_droop_and_falls_with_gain():
    small = model.relock_ns(parameters(droop_v=-0.050))
    large = model.relock_ns(parameters(droop_v=-0.200))
    assert large > small
    assert model.relock_ns(parameters(droop_v=-0.200, current=300e-6)) < large


def test_relock_includes_dcc_recovery():
    without = model.relock_ns(parameters(droop_v=-0.050))
    with_dcc = model.relock_ns(parameters(droop_v=-0.050, dcc_step_s=30e-12, dcc_tau_s=200e-9))
    assert with_dcc > without + 100


def test_relock_fails_without_gain():
    with pytest.raises(model.ModelError):
        model.relock_ns(parameters(droop_v=-0.100, current=0.0), limit_cycles=2000)


def test_arming_on_falling_edge_pairs_the_nearest_edges():
    p = parameters()
    for error in (-100e-12, -20e-12, 20e-12, 300e-12):
        loop = model.Loop(p, vctl_v=0.85 - error / 1.3e-9, band=1)
        for release in (0.05, 0.5, 0.95):
            loop.armed = False
            loop._arm(model.Controls(band=1, release_phase=release), error)
            assert loop._phase(error) == pytest.approx(error)


def test_arming_at_once_can_take_the_wrong_pair():
    # released between the feedback edge and the next reference edge: dn pulses nearly a period long
    p = parameters(arm_on_falling_edge=False)
    loop = model.Loop(p, vctl_v=0.85 - 50e-12 / 1.3e-9, band=1)
    loop._arm(model.Controls(band=1, release_phase=0.01), 50e-12)
    assert loop._phase(50e-12) == pytest.approx(50e-12 - PERIOD)
    outputs = loop.advance(50, model.Controls(band=1))
    assert outputs[-1].error_s > 50e-12


def test_sampler_outputs():
    p = parameters(window_s=84e-12)
    loop = model.Loop(p, vctl_v=0.85 + 100e-12 / 1.3e-9, band=1)
    out = loop.cycle(model.Controls(band=1, pfd_en=False))
    assert out.early and out.outside and not out.harmonic
    out = loop.cycle(model.Controls(band=1, pfd_en=False, outside_clear=True))
    assert not out.outside
    loop.vctl_v = 0.85
    out = loop.cycle(model.Controls(band=1, pfd_en=False))
    assert not out.outside and not out.early
    long_line = model.Loop(parameters(bands=(linear_band(HALF + 900e-12, -1.3e-9),)), vctl_v=0.55, band=0)
    assert long_line.cycle(model.Controls(band=0, pfd_en=False)).harmonic


def test_monitor_trips_with_search():
    p = parameters()
    loop = model.Loop(p, vctl_v=0.68, band=1)
    assert not loop.cycle(model.Controls(band=1, pfd_en=False)).vctl_low
    assert loop.cycle(model.Controls(band=1, pfd_en=False, search=True)).vctl_low
    loop.vctl_v = 1.03
    assert loop.cycle(model.Controls(band=1, pfd_en=False, search=True)).vctl_high
    assert not loop.cycle(model.Controls(band=1, pfd_en=False)).vctl_high


def test_temperature_drift_scales_the_line():
    p = parameters()
    loop = model.Loop(p, vctl_v=0.85, band=1, temperature_c=-40)
    assert loop.line_delay_s() == pytest.approx(HALF * 826 / 804, rel=1e-9)
    hot = model.Loop(replace(p, temperature_c=105), vctl_v=0.85, band=1, temperature_c=27)
    assert hot.line_delay_s() == pytest.approx(HALF * 804 / 813, rel=1e-9)


def test_band_gain_and_inverse():
    band = model.Band((0.6, 0.8, 1.0), (900e-12, 800e-12, 600e-12))
    assert band.gain(0.7) == pytest.approx(-0.5e-9)
    assert band.gain(0.9) == pytest.approx(-1.0e-9)
    assert band.vctl_for(700e-12) == pytest.approx(0.9)
    assert band.vctl_for(1000e-12) is None
    assert band.delay(0.2) == pytest.approx(900e-12)


def test_band_rejects_bad_points():
    with pytest.raises(model.ModelError):
        model.Band((0.6,), (800e-12,))
    with pytest.raises(model.ModelError):
        model.Band((0.8, 0.6), (700e-12, 800e-12))


def test_no_band_reaches_the_target():
    p = parameters(bands=(linear_band(HALF + 900e-12, -1e-10),))
    with pytest.raises(model.ModelError):
        model.bandwidth_mhz(p)


def test_lock_point_takes_the_first_band_inside_the_search_trips():
    # band 0 holds T/2 only between the outer and search trips, band 2 well inside
    gain = -1.3e-9
    bands = (linear_band(HALF, gain, lock_vctl=0.68), linear_band(HALF + 900e-12, gain),
             linear_band(HALF, gain, lock_vctl=0.90))
    p = parameters(bands=bands)
    assert model.lock_point(p) == (2, pytest.approx(0.90))
    assert model.lock_point(parameters(bands=bands[:2])) == (0, pytest.approx(0.68))


# comparison of the model with a transistor run

def synthetic_run(a, initial=50e-12, static=20e-12, cycles=120, ripple=0.0):
    rng = np.random.default_rng(7)
    errors = static + initial * (1 - a) ** np.arange(cycles)
    return errors + ripple * rng.standard_normal(cycles)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_transistors_with_wrong_gain_fail_the_comparison(factor):
    p = parameters()
    a = model.loop_gain(p, 1, 0.85)
    assert model.model_error_pct(p, synthetic_run(a * factor), band=1) > 20


@pytest.mark.parametrize("factor", [0.0, -1.0])
def test_transistors_without_a_decay_are_refused(factor):
    # a flat run has nothing to normalise by and a growing one never settles
    p = parameters()
    a = model.loop_gain(p, 1, 0.85)
    errors = 20e-12 + 50e-12 * (1 - a * factor) ** np.arange(120)
    with pytest.raises(model.ModelError):
        model.model_error_pct(p, errors, band=1)


@pytest.mark.parametrize("factor", [0.0, 0.5, 2.0, -1.0])
def test_model_with_wrong_gain_fails_the_comparison(factor):
    true = parameters()
    a = model.loop_gain(true, 1, 0.85)
    wrong = parameters(current=150e-6 * factor)
    assert model.model_error_pct(wrong, synthetic_run(a), band=1) > 20


def test_true_gain_passes_the_comparison():
    p = parameters()
    a = model.loop_gain(p, 1, 0.85)
    assert model.model_error_pct(p, synthetic_run(a), band=1) < 2
    assert model.model_error_pct(p, synthetic_run(a, ripple=1e-12), band=1) < 20
    assert model.model_error_pct(p, synthetic_run(a, initial=-40e-12), band=1) < 2


def test_comparison_takes_a_given_final_error():
    p = parameters()
    a = model.loop_gain(p, 1, 0.85)
    short = synthetic_run(a, cycles=60)
    assert model.model_error_pct(p, short, band=1, final_error_s=20e-12) < 2
    with pytest.raises(model.ModelError):
        model.model_error_pct(p, short, band=1, final_error_s=0.0)


def test_comparison_refuses_short_or_flat_runs():
    p = parameters()
    with pytest.raises(model.ModelError):
        model.model_error_pct(p, np.full(10, 20e-12), band=1)
    with pytest.raises(model.ModelError):
        model.model_error_pct(p, np.full(100, 20e-12), band=1)
    errors = synthetic_run(0.05)
    errors[30] = np.nan
    with pytest.raises(model.ModelError):
        model.model_error_pct(p, errors, band=1)


def test_timing_constants_match_the_logic():
    assert (model.PRESET_CYCLES, model.SETTLE_CYCLES, model.LOCK_CYCLES, model.LOSS_READS, model.EXIT_CYCLES,
            model.HOLD_RELEASE_CYCLES, model.DIVIDE) == (4, 50, 16, 2, 8, 1, 8)
