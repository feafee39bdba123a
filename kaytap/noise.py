"""Random jitter budget of a sampling output: an estimate from device noise, impulse sensitivities
and the loop's transfer.

ngspice has no periodic noise analysis and its devices are silent in transient, so no run here
shows jitter. The budget adds it up from three kinds of simulated figures instead:

- the impulse sensitivity of a noisy node, from small charge kicks in a transient of the locked
  line, interpolator and buffer: a kick of charge q at time t moves the output's later rising
  edges by g_l(t) q, l = 0, 1, ... counting them from the kick on, so g_l is in s/C;
- the node's noise current density S(f) in A^2/Hz (one-sided), from .noise at the cycle's bias
  points, with the white (thermal) part apart from the flicker part;
- the loop's transfer from the node to the output, which depends on where the node sits.

A white current of one-sided density S has the autocorrelation (S/2) delta(u), so the output
edge moves by an independent error a cycle of variance

    sigma^2 = (S/2) sum_l integral over one period of g_l(t)^2 dt,

and that sequence, sampled at f_ref, has the one-sided density 2 sigma^2 / f_ref up to f_ref/2.
A flicker current is slow next to a cycle, so each edge moves by Gamma i, with the sensitivity
Gamma = sum_l integral of g_l(t) dt in s/A, and the edge error has the density Gamma^2 S(f).

The loop is the first-order sampled DLL of the model: each reference cycle the pump removes a
fraction a of the error that the PFD reads between tap 4 and tap 0, through vctl, which moves
every stage of the line alike. With H(z) = a z^-1 / (1 - (1 - a) z^-1) the correction that
follows an error read at the PFD, an output at line position k (taps counted from tap 0, with
the three dummy stages before tap 0 that vctl moves too) takes w = (3 + k)/4 of the correction
of the four stages between tap 0 and tap 4. A source that moves the output's edge by d_o and
the PFD's reading by d_L therefore reaches the output as

    o = d_o - w H d_L,

so the kicks are read at both places. A source before tap 0 moves both taps alike and the PFD
can't see it (all-pass); one in the line before the output's taps moves both alike (high-pass,
1 - w H); one beyond them, or in the converters, moves only the PFD's reading (low-pass, w H).
For white noise the output's edge density is then

    (2 / f_ref) (sigma_o^2 - 2 w Re(H) sigma_oL + w^2 |H|^2 sigma_L^2),

with the variances and the covariance of the two readings a cycle, and for flicker the same
form with Gamma_o^2, Gamma_o Gamma_L and Gamma_L^2 times K / f.

A kick that rings moves many edges, and then the errors of neighbouring cycles are correlated.
With G(t, f) = sum_l g_l(t) z^-l, z = exp(j 2 pi f / f_ref), the output's edge density is

    (S / f_ref) integral over one period of |G_o(t, f) - w H(f) G_L(t, f)|^2 dt,

which is the white form above when only g_0 is there, and whose integral over 0 to f_ref/2
without the loop is sigma^2 (KickResponse). A slow ring thus lands at low frequencies, where
the loop's high-pass takes off what the PFD sees of it.

The loop's fraction a is taken from a bandwidth: the budget is judged at the specification's
limits of the loop bandwidth, 2 and 15 MHz, at whichever passes more of each source.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
BAND = (10e3, 311e6)
BANDWIDTH_LIMITS = (2e6, 15e6)
DUMMY_STAGES = 3
LINE_STAGES = 4
GRID_POINTS_PER_DECADE = 200


class NoiseError(ValueError):
    """Inputs that can't give a noise figure."""


def _samples(phases, values):
    """Kick phases and the sensitivities at them as arrays, checked: at least two phases,
    strictly rising, a row of values for each, every value finite."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.size < 2:
        raise NoiseError("at least two kick phases are needed")
    if values.shape[0] != phases.size:
        raise NoiseError(f"{values.shape[0]} rows of sensitivity for {phases.size} kick phases")
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("kick phases must rise strictly")
    if not np.all(np.isfinite(values)):
        raise NoiseError("a sensitivity is not a finite number")
    return phases, values


def periodic_integral(phases, values, period):
    """Integral over one period of samples at sorted phases in [0, period), by the trapezoid rule
    with the last sample joined to the first one period on."""
    if period <= 0:
        raise NoiseError(f"period must be positive, not {period}")
    phases, values = _samples(phases, values)
    if phases[0] < 0 or phases[-1] >= period:
        raise NoiseError("kick phases must rise strictly within one period")
    closed_phases = np.append(phases, phases[0] + period)
    closed_values = np.concatenate([values, values[:1]], axis=0)
    widths = np.diff(closed_phases)
    middles = (closed_values[1:] + closed_values[:-1]) / 2
    return np.tensordot(widths, middles, axes=(0, 0))


def reference_shifts(kick_times, charges, edges, reference_edges, affected, limit, other_kicks=()):
    """Impulse sensitivities g[kick, l] in s/C from a kicked run and a reference run at the same
    steps without kicks.

    The `affected` edges after each kick are read as its effect, each less the same edge of the
    reference run, so the run's own drift and its numerical error at those steps cancel. Every
    kick's edges must be read before the next kick, whether that is one of kick_times or of
    other_kicks (the kicks of other kinds that move the same reading). The two runs must have
    the same edges: a different count, or an edge that moved by more than limit, is taken for a
    lost or added edge.
    """
    edges = np.asarray(edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), kick_times.shape)
    if kick_times.ndim != 1 or kick_times.size == 0:
        raise NoiseError("no kick to read")
    if np.any(charges == 0):
        raise NoiseError("a kick charge is zero")
    if affected < 1:
        raise NoiseError("each kick needs at least one edge")
    for name, values in (("kicked", edges), ("reference", reference_edges)):
        if values.ndim != 1 or np.any(np.diff(values) <= 0) or not np.all(np.isfinite(values)):
            raise NoiseError(f"the edges of the {name} run must rise")
    if edges.size != reference_edges.size:
        raise NoiseError(f"{edges.size} edges in the kicked run against {reference_edges.size} in the reference "
                         "run, so an edge was lost or added")
    shifts = edges - reference_edges
    first = np.searchsorted(reference_edges, kick_times, side="right")
    if np.any(first + affected > reference_edges.size):
        raise NoiseError("a kick has too few edges after it")
    everyone = np.sort(np.concatenate([kick_times, np.asarray(other_kicks, dtype=float)]))
    rows = []
    for time, start, charge in zip(kick_times, first, charges):
        later = everyone[everyone > time]
        if later.size and reference_edges[start + affected - 1] >= later[0]:
            raise NoiseError("a kick comes before the edges of the one before it are read")
        rows.append(per_charge(shifts[start:start + affected], charge, limit))
    return np.array(rows)


def per_charge(shifts, charge, limit, error=NoiseError):
    """A kick's edge shifts over its charge (s/C). A shift past limit is taken for a lost or added
    edge and raises `error`."""
    if np.any(np.abs(shifts) > limit):
        worst = float(shifts[np.argmax(np.abs(shifts))])
        raise error(f"an edge moved by {worst * 1e12:.1f} ps, past {limit * 1e12:.1f} ps, so an edge was lost or added")
    return shifts / charge


def window_integral(phases, values):
    """Integral of samples over a window of kick phases by the trapezoid rule, taken as zero
    outside the window."""
    phases, values = _samples(phases, values)
    widths = np.diff(phases)
    middles = (values[1:] + values[:-1]) / 2
    return np.tensordot(widths, middles, axes=(0, 0))


def white_variance(phases, sensitivities, period, density, window=False):
    """Variance (s^2) of the edge error a cycle from a white current of one-sided density (A^2/Hz),
    with sensitivities g[phase, l] in s/C at the kick phases: over one period, or over the
    kicked window alone with the sensitivity taken as zero outside it."""
    if density < 0:
        raise NoiseError(f"a noise density can't be negative ({density})")
    squares = np.asarray(sensitivities, dtype=float) ** 2
    if window:
        return density / 2 * float(np.sum(window_integral(phases, squares)))
    return density / 2 * float(np.sum(periodic_integral(phases, squares, period)))


def flicker_sensitivity(phases, sensitivities, period):
    """Gamma in s/A: the edge shift per ampere of a current that is steady over a few cycles."""
    return float(np.sum(periodic_integral(phases, sensitivities, period)))


def flicker_coefficient(frequencies, densities):
    """K of a density K / f fitted to flicker densities (A^2/Hz) at frequencies, as the geometric
    mean of S(f) f, with the worst point's ratio to it, which says how far the part is from 1/f."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.size == 0 or frequencies.size != densities.size:
        raise NoiseError("flicker densities and frequencies must be given in pairs")
    if np.any(frequencies <= 0) or np.any(densities < 0) or not np.all(np.isfinite(densities)):
        raise NoiseError("flicker densities need positive frequencies and finite, non-negative values")
    products = densities * frequencies
    if np.all(products == 0):
        return 0.0, 1.0
    if np.any(products == 0):
        raise NoiseError("a flicker density is zero at some frequencies only")
    coefficient = float(np.exp(np.mean(np.log(products))))
    spread = float(np.max(np.abs(np.log(products / coefficient))))
    return coefficient, math.exp(spread)


def loop_fraction(bandwidth, reference_frequency):
    """The fraction a that the loop removes a cycle for a -3 dB bandwidth of H: the root of
    |H|^2 = 1/2, a^2 + 2 a c - 2 c = 0 with c = 1 - cos(2 pi f_bw / f_ref)."""
    if not 0 < bandwidth < reference_frequency / 2:
        raise NoiseError(f"a bandwidth of {bandwidth:g} Hz is outside (0, f_ref/2)")
    c = 1 - math.cos(2 * math.pi * bandwidth / reference_frequency)
    return -c + math.sqrt(c * c + 2 * c)


def correction(frequencies, fraction, reference_frequency):
    """H at the frequencies: the loop's correction of an error read at the PFD."""
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) / reference_frequency)
    return fraction / z / (1 - (1 - fraction) / z)


def output_weight(position):
    """Share of the four stages' correction that reaches an output at line position (taps from
    tap 0), with the dummy stages before tap 0 moved by vctl as well."""
    if not 0 <= position <= LINE_STAGES:
        raise NoiseError(f"line position {position} outside 0 to {LINE_STAGES}")
    return (DUMMY_STAGES + position) / LINE_STAGES


def white_covariance(phases, output_sensitivities, detector_sensitivities, period, density):
    """Covariance (s^2) of a white source's edge errors at the output and at the PFD, a cycle."""
    if density < 0:
        raise NoiseError(f"a noise density can't be negative ({density})")
    output_sensitivities = np.asarray(output_sensitivities, dtype=float)
    detector_sensitivities = np.asarray(detector_sensitivities, dtype=float)
    if output_sensitivities.shape != detector_sensitivities.shape:
        raise NoiseError("the output and PFD sensitivities must have one shape")
    products = output_sensitivities * detector_sensitivities
    return density / 2 * float(np.sum(periodic_integral(phases, products, period)))


def sequence_transform(sensitivities, frequencies, reference_frequency):
    """G[phase, f] = sum over l of g[phase, l] z^-l, with z = exp(j 2 pi f / f_ref)."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    if sensitivities.ndim != 2 or sensitivities.shape[1] == 0:
        raise NoiseError("sensitivities must be a table of phases by edges")
    frequencies = np.asarray(frequencies, dtype=float)
    delays = np.exp(-2j * np.pi * np.outer(np.arange(sensitivities.shape[1]), frequencies) / reference_frequency)
    return sensitivities @ delays


@dataclass(frozen=True)
class KickResponse:
    """A white current source's kicks: phases (s), g[phase, l] in s/C at the output's edges and at
    the PFD's readings from the kick on, the source's one-sided density (A^2/Hz), and whether the
    phases cover a window (zero outside it) or the whole period."""

    phases: np.ndarray
    output: np.ndarray
    detector: np.ndarray
    density: float
    period: float
    window: bool = True

    def __post_init__(self):
        output = np.asarray(self.output, dtype=float)
        detector = np.asarray(self.detector, dtype=float)
        if output.shape != detector.shape or output.ndim != 2:
            raise NoiseError("the output and PFD sensitivities must be tables of one shape")
        _samples(self.phases, output)
        _samples(self.phases, detector)
        if not self.density >= 0:
            raise NoiseError(f"a noise density can't be negative ({self.density})")

    def _integral(self, values):
        if self.window:
            return window_integral(self.phases, values)
        return periodic_integral(self.phases, values, self.period)

    def white_density(self, frequencies, fraction, reference_frequency, position):
        """One-sided density (s^2/Hz) of the output's edge error at the frequencies, loop included."""
        frequencies = np.asarray(frequencies, dtype=float)
        weighted = output_weight(position) * correction(frequencies, fraction, reference_frequency)
        closed = (sequence_transform(self.output, frequencies, reference_frequency)
                  - weighted * sequence_transform(self.detector, frequencies, reference_frequency))
        density = self.density / reference_frequency * self._integral(np.abs(closed) ** 2)
        return np.where(frequencies <= reference_frequency / 2, density, 0.0)

    def variance(self, values=None):
        """(S/2) times the integral of the sum over edges of g^2, s^2: the white arithmetic's sigma^2."""
        values = self.output if values is None else values
        return self.density / 2 * float(np.sum(self._integral(np.asarray(values, dtype=float) ** 2)))


@dataclass(frozen=True)
class Source:
    """One noise source as it reaches the output and the PFD.

    White: the variances a cycle of the output's and the PFD's edge errors and their covariance,
    in s^2. Flicker: Gamma_o^2 K, Gamma_o Gamma_L K and Gamma_L^2 K, in s^2, the edge densities
    at 1 Hz, falling as 1/f. With a KickResponse, the white part is its density instead."""

    name: str
    white_output: float = 0.0
    white_cross: float = 0.0
    white_detector: float = 0.0
    flicker_output: float = 0.0
    flicker_cross: float = 0.0
    flicker_detector: float = 0.0
    response: KickResponse = None

    def __post_init__(self):
        for kind in ("white", "flicker"):
            own = getattr(self, f"{kind}_output")
            cross = getattr(self, f"{kind}_cross")
            detector = getattr(self, f"{kind}_detector")
            if not all(math.isfinite(value) for value in (own, cross, detector)):
                raise NoiseError(f"{self.name}: a {kind} figure is not finite")
            if own < 0 or detector < 0 or cross * cross > own * detector * (1 + 1e-9) + 1e-60:
                raise NoiseError(f"{self.name}: the {kind} variances and covariance are not a covariance")


def loop_gain_terms(frequencies, fraction, reference_frequency, position):
    """(-2 w Re H, w^2 |H|^2) at the frequencies, the weights of the cross and PFD terms."""
    weighted = output_weight(position) * correction(frequencies, fraction, reference_frequency)
    return -2 * weighted.real, np.abs(weighted) ** 2


def edge_density(source, frequencies, fraction, reference_frequency, position):
    """One-sided density (s^2/Hz) of a source's edge error at the output, loop included:
    (white, flicker)."""
    frequencies = np.asarray(frequencies, dtype=float)
    cross, detector = loop_gain_terms(frequencies, fraction, reference_frequency, position)
    if source.response is None:
        white = (source.white_output + cross * source.white_cross + detector * source.white_detector)
        white = np.where(frequencies <= reference_frequency / 2, 2 * white / reference_frequency, 0.0)
    else:
        white = source.response.white_density(frequencies, fraction, reference_frequency, position)
    flicker = (source.flicker_output + cross * source.flicker_cross
               + detector * source.flicker_detector) / frequencies
    return np.maximum(white, 0.0), np.maximum(flicker, 0.0)


def frequency_grid(band=BAND, points_per_decade=GRID_POINTS_PER_DECADE):
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"band {band} must rise from a positive frequency")
    count = max(2, int(math.ceil(math.log10(high / low) * points_per_decade)) + 1)
    return np.geomspace(low, high, count)


def integrate(frequencies, density):
    """Integral of a density over the grid, by the trapezoid rule on its samples."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sum(np.diff(frequencies) * (density[1:] + density[:-1]) / 2))


def worse_density(source, frequencies, fractions, reference_frequency, position):
    """(white, flicker) edge densities of a source at the output at whichever of the loop's
    fractions passes more of it over the frequencies (the first of equals)."""
    best = best_total = None
    for fraction in fractions:
        white, flicker = edge_density(source, frequencies, fraction, reference_frequency, position)
        total = integrate(frequencies, white) + integrate(frequencies, flicker)
        if best is None or total > best_total:
            best, best_total = (white, flicker), total
    return best


def output_jitter(sources, reference_frequency, position, band=BAND, bandwidths=BANDWIDTH_LIMITS):
    """Rms jitter (s) of one output over the band, and each source's (thermal, flicker) variance.

    Each source is taken at the loop bandwidth of the given ones that passes more of it."""
    frequencies = frequency_grid(band)
    fractions = [loop_fraction(bandwidth, reference_frequency) for bandwidth in bandwidths]
    if not fractions:
        raise NoiseError("no loop bandwidth given")
    parts = {}
    for source in sources:
        if source.name in parts:
            raise NoiseError(f"source {source.name} given twice")
        white, flicker = worse_density(source, frequencies, fractions, reference_frequency, position)
        parts[source.name] = (integrate(frequencies, white), integrate(frequencies, flicker))
    total = sum(white + flicker for white, flicker in parts.values())
    return math.sqrt(total), parts


def worst_output(jitters):
    """(name, jitter) of the largest of a mapping of output names to rms jitter."""
    if not jitters:
        raise NoiseError("no output to judge")
    name = max(jitters, key=lambda key: jitters[key])
    return name, jitters[name]


def phase_noise_dbc(edge_density_s2, reference_frequency):
    """Single-sideband phase noise L(f) in dBc/Hz of an edge error density (s^2/Hz): the phase
    density is (2 pi f_ref)^2 times it, and L is half of that."""
    phase = (2 * math.pi * reference_frequency) ** 2 * np.asarray(edge_density_s2, dtype=float) / 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(phase)


def thermal_kt_c_jitter(capacitance, slope, temperature_k):
    """The kT/C noise voltage of a node over its edge's slope, sqrt(kT/C)/slope: the jitter of a
    node that a resistor's white noise charges through a single pole. A known answer for the tests."""
    return math.sqrt(BOLTZMANN * temperature_k / capacitance) / slope
