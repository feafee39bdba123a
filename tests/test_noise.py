"""Known answers for the jitter budget's arithmetic (kaytap.noise)."""

import math

import numpy as np
import pytest

from kaytap import noise

PERIOD = 1 / 622e6
F_REF = 622e6


def single_pole_sensitivity(phases, crossing, capacitance, resistance, slope):
    """g(t) of a node with R to ground and C: a charge before the crossing decays as exp(-dt/RC)
    and moves the crossing by the voltage left over the slope; one after it moves nothing."""
    before = crossing - phases
    return np.where(before > 0, np.exp(-before / (resistance * capacitance)) / (capacitance * slope), 0.0)


@pytest.mark.parametrize("count", [4000, 48])
def test_white_source_through_a_known_slope_gives_kt_over_c(count):
    # 20 fF on 5 kohm (a 100 ps pole) crossing at 2 V/ns: sqrt(kT/C)/slope = 0.227 ps at 300 K.
    capacitance, resistance, slope, temperature = 20e-15, 5e3, 2e9, 300.0
    crossing = 0.6 * PERIOD
    if count > 100:
        phases = np.linspace(0, PERIOD, count, endpoint=False)
    else:
        # a few kicks, dense over the pole's five time constants before the crossing
        phases = np.sort(np.concatenate([
            crossing - np.linspace(1e-15, 5 * resistance * capacitance, count - 8),
            np.linspace(0.7, 0.95, 8) * PERIOD]))
    g = single_pole_sensitivity(phases, crossing, capacitance, resistance, slope)[:, None]
    density = 4 * noise.BOLTZMANN * temperature / resistance
    sigma = math.sqrt(noise.white_variance(phases, g, PERIOD, density))
    expected = noise.thermal_kt_c_jitter(capacitance, slope, temperature)
    assert expected == pytest.approx(0.2275e-12, rel=2e-3)
    assert sigma == pytest.approx(expected, rel=0.03 if count < 100 else 2e-3)


def test_white_variance_adds_the_edges_after_a_kick():
    phases = np.linspace(0, PERIOD, 64, endpoint=False)
    g0 = np.full(64, 2e3)
    both = noise.white_variance(phases, np.stack([g0, g0], axis=1), PERIOD, 1e-24)
    one = noise.white_variance(phases, g0[:, None], PERIOD, 1e-24)
    assert both == pytest.approx(2 * one)
    assert one == pytest.approx(1e-24 / 2 * (2e3) ** 2 * PERIOD)


def test_flicker_sensitivity_keeps_the_sign():
    phases = np.linspace(0, PERIOD, 32, endpoint=False)
    g = np.full((32, 1), -1e3)
    assert noise.flicker_sensitivity(phases, g, PERIOD) == pytest.approx(-1e3 * PERIOD)


def drifting_edges(count):
    """Rising edges of a run whose delay drifts slowly, by 0.2 ps a period."""
    return np.arange(count) * PERIOD + 0.3e-9 + np.arange(count) * 0.2e-12


def test_reference_shifts_subtract_the_reference_edges_and_keep_the_sign():
    reference = drifting_edges(12)
    # the reference run's own wander, which the subtraction must take out
    reference = reference + 3e-12 * np.sin(np.arange(12))
    kicked = reference.copy()
    kicked[2] += 1e-12
    kicked[3] += 0.1e-12
    kicked[6] -= 2e-12
    kicks = np.array([1.9 * PERIOD, 5.5 * PERIOD])
    g = noise.reference_shifts(kicks, [1e-15, 0.5e-15], kicked, reference, 2, 50e-12)
    assert g.shape == (2, 2)
    assert g[0] == pytest.approx([1e3, 0.1e3])
    assert g[1] == pytest.approx([-4e3, 0.0], abs=1e-6)


def test_reference_shifts_fail_on_a_lost_edge_a_short_run_or_close_kicks():
    reference = drifting_edges(10)
    with pytest.raises(noise.NoiseError, match="lost or added"):
        noise.reference_shifts([1.5 * PERIOD], 1e-15, reference[:-1], reference, 1, 50e-12)
    moved = reference.copy()
    moved[2] += PERIOD / 2
    with pytest.raises(noise.NoiseError, match="lost or added"):
        noise.reference_shifts([1.5 * PERIOD], 1e-15, moved, reference, 1, 50e-12)
    with pytest.raises(noise.NoiseError, match="too few"):
        noise.reference_shifts([7.5 * PERIOD], 1e-15, reference, reference, 3, 50e-12)
    with pytest.raises(noise.NoiseError, match="before it are read"):
        noise.reference_shifts([1.5 * PERIOD], 1e-15, reference, reference, 2, 50e-12, other_kicks=[2.5 * PERIOD])
    with pytest.raises(noise.NoiseError, match="zero"):
        noise.reference_shifts([1.5 * PERIOD, 4.5 * PERIOD], [1e-15, 0.0], reference, reference, 1, 50e-12)
    with pytest.raises(noise.NoiseError, match="no kick"):
        noise.reference_shifts([], 1e-15, reference, reference, 1, 50e-12)
    with pytest.raises(noise.NoiseError, match="rise"):
        noise.reference_shifts([1.5 * PERIOD], 1e-15, reference, reference[::-1], 1, 50e-12)


def test_kicked_single_pole_node_gives_kt_over_c():
    # The whole reading on a single-pole node: kicks of 0.2 fC before its crossing move the
    # edge by g q against a reference run that wanders, and (S/2) integral g^2 over the window
    # must give sqrt(kT/C)/slope.
    capacitance, resistance, slope, temperature = 20e-15, 5e3, 2e9, 300.0
    tau = resistance * capacitance
    offsets = -np.concatenate([np.linspace(5 * tau, 0.5 * tau, 24), np.linspace(0.4 * tau, 1e-15, 16)])
    offsets = np.append(offsets, [50e-12, 120e-12])
    count = offsets.size
    # a kick every second period, and an edge after the last one
    crossings = (2 * np.arange(count + 1) + 0.6) * PERIOD
    reference = crossings + 2e-12 * np.cos(0.3 * np.arange(count + 1))
    kicks = crossings[:-1] + offsets
    # a kick after its crossing reaches only the next one
    moved = np.where(offsets < 0, np.arange(count), np.arange(count) + 1)
    g = single_pole_sensitivity(kicks, crossings[moved], capacitance, resistance, slope)
    charge = 0.2e-15
    kicked = reference.copy()
    kicked[moved] += g * charge
    read = noise.reference_shifts(kicks, charge, kicked, reference, 1, 50e-12)
    assert read[:, 0] == pytest.approx(g, rel=1e-6, abs=1e-3)
    density = 4 * noise.BOLTZMANN * temperature / resistance
    sigma = math.sqrt(noise.white_variance(offsets, read, PERIOD, density, window=True))
    assert sigma == pytest.approx(noise.thermal_kt_c_jitter(capacitance, slope, temperature), rel=0.02)


def test_window_integral_takes_nothing_outside_the_window():
    phases = np.linspace(0.2e-9, 0.6e-9, 41)
    g = np.full((41, 1), 1e3)
    assert noise.white_variance(phases, g, PERIOD, 2e-24, window=True) == pytest.approx(1e-24 * 1e6 * 0.4e-9)
    # the periodic form joins the window's ends across the rest of the period
    assert noise.white_variance(phases, g, PERIOD, 2e-24) == pytest.approx(1e-24 * 1e6 * PERIOD)


@pytest.mark.parametrize("phases, values, message", [
    ([0.0], [[1.0]], "two kick phases"),
    ([0.0, 0.5e-9, 0.4e-9], [[1.0]] * 3, "rise"),
    ([0.0, 2e-9], [[1.0]] * 2, "rise"),
    ([0.0, 0.5e-9], [[1.0]] * 3, "rows"),
    ([0.0, 0.5e-9], [[1.0], [math.nan]], "finite"),
])
def test_sensitivities_that_cannot_be_integrated_fail(phases, values, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.white_variance(phases, values, PERIOD, 1e-24)


def test_negative_density_fails():
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.white_variance([0.0, 1e-10], [[1.0], [1.0]], PERIOD, -1e-24)


def test_loop_fraction_puts_h_at_minus_3_db_at_the_bandwidth():
    for bandwidth in (2e6, 5e6, 15e6):
        fraction = noise.loop_fraction(bandwidth, F_REF)
        gain = abs(noise.correction([bandwidth], fraction, F_REF)[0])
        assert gain == pytest.approx(1 / math.sqrt(2), rel=1e-9)
        # small loop gain: a is about 2 pi f_bw / f_ref
        assert fraction == pytest.approx(2 * math.pi * bandwidth / F_REF, rel=0.08)
    # by hand: c = 1 - cos(2 pi 5/622) = 1.2752e-3, a = -c + sqrt(c^2 + 2c) = 0.049242
    assert noise.loop_fraction(5e6, F_REF) == pytest.approx(0.049242, rel=1e-4)
    with pytest.raises(noise.NoiseError):
        noise.loop_fraction(400e6, F_REF)


def density_at(source, frequency, position, bandwidth=5e6):
    fraction = noise.loop_fraction(bandwidth, F_REF)
    white, flicker = noise.edge_density(source, [frequency], fraction, F_REF, position)
    return white[0] + flicker[0]


def test_loop_shapes_each_kind_of_source():
    low, high = 1e3, 300e6
    sigma2 = 1e-26
    white = 2 * sigma2 / F_REF
    # before tap 0: the PFD can't see it, all-pass
    upstream = noise.Source("refbuf", white_output=sigma2)
    assert density_at(upstream, low, 2.5) == pytest.approx(white)
    assert density_at(upstream, high, 2.5) == pytest.approx(white)
    # in the line before an output at tap 1 (w = 1): both readings alike, removed at low frequency
    before = noise.Source("stage", white_output=sigma2, white_cross=sigma2, white_detector=sigma2)
    assert density_at(before, low, 1.0) < 1e-6 * white
    # at tap 0 the dummies take 3/4 of the correction, so a quarter of the error is left
    assert density_at(before, low, 0.0) == pytest.approx(0.0625 * white, rel=1e-3)
    # the PFD's error alone reaches the output by w^2 at low frequency and little above the bandwidth
    w = noise.output_weight(2.5)
    assert w == pytest.approx(1.375)
    detector = noise.Source("converter", white_detector=sigma2)
    assert density_at(detector, low, 2.5) == pytest.approx(w * w * white, rel=1e-3)
    assert density_at(detector, high, 2.5) < 0.01 * white
    with pytest.raises(noise.NoiseError, match="position"):
        noise.output_weight(4.5)


def test_a_covariance_larger_than_its_variances_allow_fails():
    with pytest.raises(noise.NoiseError, match="covariance"):
        noise.Source("bad", white_output=1e-26, white_cross=2e-26, white_detector=1e-26)
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.Source("bad", flicker_output=math.nan)


def test_white_covariance_of_equal_and_opposite_sensitivities():
    phases = np.linspace(0, PERIOD, 16, endpoint=False)
    g = np.full((16, 1), 3e3)
    same = noise.white_covariance(phases, g, g, PERIOD, 1e-24)
    assert same == pytest.approx(noise.white_variance(phases, g, PERIOD, 1e-24))
    assert noise.white_covariance(phases, g, -g, PERIOD, 1e-24) == pytest.approx(-same)
    with pytest.raises(noise.NoiseError, match="shape"):
        noise.white_covariance(phases, g, g[:, :0], PERIOD, 1e-24)


def test_white_after_the_line_keeps_its_share_of_the_band():
    sigma = 0.3e-12
    jitter, parts = noise.output_jitter([noise.Source("buffer", white_output=sigma ** 2)], F_REF, 2.5)
    # a white edge sequence spreads its variance evenly up to f_ref/2 = 311 MHz
    share = (311e6 - 10e3) / 311e6
    assert jitter == pytest.approx(sigma * math.sqrt(share), rel=2e-3)
    assert parts["buffer"][1] == 0.0


def test_flicker_after_the_line_integrates_as_a_log():
    coefficient = 1e-30
    jitter, parts = noise.output_jitter([noise.Source("pair", flicker_output=coefficient)], F_REF, 2.5)
    assert jitter ** 2 == pytest.approx(coefficient * math.log(311e6 / 10e3), rel=1e-3)
    assert parts["pair"][0] == 0.0


def test_line_flicker_takes_the_bandwidth_that_passes_more():
    source = noise.Source("stage", flicker_output=1e-30, flicker_cross=1e-30, flicker_detector=1e-30)
    _, parts = noise.output_jitter([source], F_REF, 4.0)
    _, slow = noise.output_jitter([source], F_REF, 4.0, bandwidths=(2e6,))
    _, fast = noise.output_jitter([source], F_REF, 4.0, bandwidths=(15e6,))
    # the high-pass leaves more at the lower bandwidth, in either order of the limits
    assert parts["stage"][1] == pytest.approx(slow["stage"][1])
    assert slow["stage"][1] > fast["stage"][1]
    _, reversed_parts = noise.output_jitter([source], F_REF, 4.0, bandwidths=(15e6, 2e6))
    assert reversed_parts["stage"][1] == pytest.approx(slow["stage"][1])


def test_a_source_given_twice_fails():
    source = noise.Source("stage", white_output=1e-26)
    with pytest.raises(noise.NoiseError, match="twice"):
        noise.output_jitter([source, source], F_REF, 1.0)


def test_worst_output_in_both_orders():
    assert noise.worst_output({"a": 1e-12, "b": 2e-12}) == ("b", 2e-12)
    assert noise.worst_output({"b": 2e-12, "a": 1e-12}) == ("b", 2e-12)
    with pytest.raises(noise.NoiseError):
        noise.worst_output({})


def test_phase_noise_of_a_known_density():
    # 1e-30 s^2/Hz at 622 MHz: (2 pi 622e6)^2 1e-30 / 2 = 7.64e-12, -111.17 dBc/Hz
    assert noise.phase_noise_dbc([1e-30], F_REF)[0] == pytest.approx(-111.17, abs=0.01)


def test_flicker_coefficient_of_an_exact_one_over_f():
    frequencies = np.geomspace(1e3, 1e6, 7)
    coefficient, spread = noise.flicker_coefficient(frequencies, 4e-20 / frequencies)
    assert coefficient == pytest.approx(4e-20)
    assert spread == pytest.approx(1.0)
    # S f then falls as f^-0.2, 0.6 decades over the three, 0.3 either side of the mean
    _, spread = noise.flicker_coefficient(frequencies, 4e-20 / frequencies ** 1.2)
    assert spread == pytest.approx(10 ** 0.3)
    with pytest.raises(noise.NoiseError):
        noise.flicker_coefficient(frequencies, np.full(7, math.nan))
    with pytest.raises(noise.NoiseError):
        noise.flicker_coefficient(frequencies[:3], np.ones(4))


def ring_response(ratio, edges=200, detector_share=0.0, density=1e-23):
    """A kick that moves the output's edges by g0 r^l on a window of phases, and the PFD's by a
    share of that."""
    phases = np.linspace(0.2e-9, 0.6e-9, 21)
    first = 4e3 * np.exp(-((phases - 0.4e-9) / 0.1e-9) ** 2)
    output = first[:, None] * ratio ** np.arange(edges)
    return noise.KickResponse(phases, output, detector_share * output, density, PERIOD)


def test_a_single_edge_response_gives_the_white_arithmetic():
    response = ring_response(0.0, edges=1, detector_share=0.6)
    frequencies = noise.frequency_grid()
    fraction = noise.loop_fraction(2e6, F_REF)
    sigma2 = response.variance()
    source = noise.Source("node", sigma2, 0.6 * sigma2, 0.36 * sigma2)
    white, _ = noise.edge_density(source, frequencies, fraction, F_REF, 2.5)
    kicked, _ = noise.edge_density(noise.Source("node", response=response), frequencies, fraction, F_REF, 2.5)
    assert kicked == pytest.approx(white, rel=1e-9)


def test_a_geometric_ring_has_the_density_of_a_first_order_sequence():
    # g_l = g_0 r^l gives |G|^2 = g_0^2 / (1 - 2 r cos(w T) + r^2), so the density at low
    # frequencies is 1/(1 - r)^2 = 16 times that of the first edge alone for r = 0.75
    ratio, density = 0.75, 2e-23
    response = ring_response(ratio, density=density)
    alone = ring_response(0.0, edges=1, density=density)
    frequencies = np.array([1e4, 50e6, 200e6, 300e6, 400e6])
    fraction = noise.loop_fraction(2e6, F_REF)
    zero_share = noise.KickResponse(response.phases, response.output, 0 * response.output, density, PERIOD)
    ring = zero_share.white_density(frequencies, fraction, F_REF, 2.5)
    first = alone.white_density(frequencies, fraction, F_REF, 2.5)
    cosine = np.cos(2 * np.pi * frequencies / F_REF)
    expected = first / (1 - 2 * ratio * cosine + ratio ** 2)
    assert ring[:4] == pytest.approx(expected[:4], rel=1e-9)
    assert ring[0] == pytest.approx(16 * first[0], rel=1e-6)
    assert ring[-1] == 0.0
    # the first edge alone: (S / f_ref) integral of g_0^2, twice sigma^2 over f_ref
    assert first[0] == pytest.approx(2 * alone.variance() / F_REF, rel=1e-12)


def test_a_ring_density_integrates_to_the_white_variance_without_the_loop():
    response = ring_response(0.9)
    frequencies = np.linspace(0, F_REF / 2, 200001)
    density = response.white_density(frequencies, 1e-12, F_REF, 2.5)
    total = noise.integrate(frequencies, density)
    assert total == pytest.approx(response.variance(), rel=1e-4)
    # a ring of 0.9 carries 1/(1 - 0.81) = 5.3 times the first edge's variance
    assert total == pytest.approx(ring_response(0.0, edges=1).variance() / (1 - 0.81), rel=1e-4)


def test_the_loop_takes_off_a_ring_that_the_pfd_sees_alike():
    # A ring that moves the output and the PFD alike at an output with w = 1 (position 1) is
    # left at low frequencies as |1 - H|^2 |G|^2, which goes to zero at zero frequency
    response = ring_response(0.95, detector_share=1.0)
    frequencies = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    fraction = noise.loop_fraction(15e6, F_REF)
    closed = response.white_density(frequencies, fraction, F_REF, 1)
    open_loop = ring_response(0.95).white_density(frequencies, fraction, F_REF, 1)
    high_pass = np.abs(1 - noise.correction(frequencies, fraction, F_REF)) ** 2
    assert closed == pytest.approx(open_loop * high_pass, rel=1e-9)
    assert closed[0] < 1e-4 * open_loop[0]


def test_kick_response_fails_on_mismatched_or_bad_tables():
    phases = np.array([1e-10, 2e-10, 3e-10])
    good = np.ones((3, 4))
    with pytest.raises(noise.NoiseError, match="one shape"):
        noise.KickResponse(phases, good, np.ones((3, 5)), 1e-23, PERIOD)
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.KickResponse(phases, np.full((3, 4), np.nan), good, 1e-23, PERIOD)
    with pytest.raises(noise.NoiseError, match="rows"):
        noise.KickResponse(phases, np.ones((2, 4)), np.ones((2, 4)), 1e-23, PERIOD)
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.KickResponse(phases, good, good, -1e-23, PERIOD)
