"""Sampled z-domain model of the kaytap loop, one update per reference cycle."""

import functools
import math
from dataclasses import dataclass, field, replace

import numpy as np

# Logic timing, in clk_div cycles (the RTL uses the same numbers)
DIVIDE = 8
PRESET_CYCLES = 4
SETTLE_CYCLES = 50
LOCK_CYCLES = 16
LOSS_READS = 2
EXIT_CYCLES = 8
HOLD_RELEASE_CYCLES = 1

# Restart of the stopped divider, in reference cycles from the pin's fall to clk_div's first
# rising edge: up to one period to the retiming flop's falling edge, half a period to the first
# edge let through, and four more periods until clk_div rises (5.5 periods, rounded up). The
# pin's synchroniser then takes two clk_div cycles before the sequencer leaves standby.
RESTART_CYCLES = 6
SYNC_CYCLES = 2

NOMINAL_PUMP_CODE = 1
RELOCK_BAND = 5e-12

# Line delay at a fixed vctl at tt (line bench over temperature), scaled to the corner
DRIFT_POINTS = ((-40.0, 826e-12), (27.0, 804e-12), (105.0, 813e-12))


@functools.lru_cache(maxsize=64)
def _drift_factor(points, measured_c, temperature_c):
    temperatures, delays = zip(*points)
    curve = np.polyfit(temperatures, delays, len(delays) - 1)
    return float(np.polyval(curve, temperature_c) / np.polyval(curve, measured_c))


class ModelError(ValueError):
    """The parameters or the run can't give the figure."""


@dataclass(frozen=True)
class Band:
    """Line delay of one band against vctl, measured at the parameters' temperature.

    Delay falls as vctl rises. Outside the measured points the delay is held at the end
    values, as the line's tail is then fully steered.

    The stages' input coupling makes the delay follow the reference period. Where period_s is
    set, the curve was read at that period, and the delay at another period T moves by
    period_slope (T - period_s). Without it the curve holds at every period.
    """

    vctl_v: tuple
    delay_s: tuple
    period_s: float = None
    period_slope: float = 0.0

    def __post_init__(self):
        if len(self.vctl_v) != len(self.delay_s) or len(self.vctl_v) < 2:
            raise ModelError("a band needs at least two (vctl, delay) points of equal count")
        if any(b <= a for a, b in zip(self.vctl_v, self.vctl_v[1:])):
            raise ModelError("a band's vctl points must rise")
        if self.period_s is not None and not (self.period_s > 0 and 0 <= self.period_slope < 0.5):
            raise ModelError("a band's read period must be positive and its period slope from 0 to 0.5")

    def _shift(self, period):
        if self.period_s is None or period is None:
            return 0.0
        return self.period_slope * (period - self.period_s)

    def delay(self, vctl, period=None):
        return float(np.interp(vctl, self.vctl_v, self.delay_s)) + self._shift(period)

    def gain(self, vctl):
        """K_DL in s/V at vctl, the slope of the segment that holds it (negative), at a fixed period."""
        index = int(np.clip(np.searchsorted(self.vctl_v, vctl) - 1, 0, len(self.vctl_v) - 2))
        return (self.delay_s[index + 1] - self.delay_s[index]) / (self.vctl_v[index + 1] - self.vctl_v[index])

    def lock_delay(self, vctl, scale=1.0):
        """The delay D at vctl when the period is 2 D, with every delay scaled by scale (drift)."""
        curve = self.delay(vctl)
        if self.period_s is None:
            return scale * curve
        return scale * (curve - self.period_slope * self.period_s) / (1 - 2 * scale * self.period_slope)

    def vctl_for(self, delay, period=None):
        """vctl at which the band gives delay at the period, or None where it never does."""
        delay -= self._shift(period)
        delays = np.asarray(self.delay_s)
        for index in range(len(delays) - 1):
            low, high = sorted((delays[index], delays[index + 1]))
            if low <= delay <= high and delays[index] != delays[index + 1]:
                share = (delay - delays[index]) / (delays[index + 1] - delays[index])
                return float(self.vctl_v[index] + share * (self.vctl_v[index + 1] - self.vctl_v[index]))
        return None


@dataclass(frozen=True)
class Parameters:
    """Everything the model reads, in SI units. Currents are magnitudes.

    bands: one Band per band code, measured at temperature_c (None where a band gave too
    few sound delays to draw a curve).
    trip_low_v, trip_high_v: the monitor's outer trips (track); search_low_v and
    search_high_v the inner pair used while search is high.
    pump_up_a, pump_dn_a: pump currents per pump code (0 to 3).
    line_tau_s: time constant with which the line's bias, and so its delay, follows vctl.
    pump_gain_a: charge a cycle per unit of PFD input skew at the nominal code, where measured.
    The switching edges move charge too, so it differs from the DC current, and the skew term
    of every code is scaled by its ratio to the nominal code's mean current.
    reset_s: the PFD's both-on time. dead_zone_s: phase error below which no pulse comes.
    leakage_a: current out of vctl while the filter is held (positive lowers vctl).
    droop_v: measured vctl change over droop_time_s of hold (signed); relock uses it.
    window_s: the lock sampler's half-width t_w.
    dcc_step_s, dcc_tau_s: tap 0 duty error after standby exit and its recovery time constant.
    """

    bands: tuple
    reference_hz: float = 622e6
    temperature_c: float = 27.0
    trip_low_v: float = 0.37 * 1.8
    trip_high_v: float = 0.58 * 1.8
    search_low_v: float = 0.37 * 1.8 + 0.035
    search_high_v: float = 0.58 * 1.8 - 0.035
    preset_v: float = 0.62 * 1.8
    pump_up_a: tuple = (100e-6, 150e-6, 200e-6, 250e-6)
    pump_dn_a: tuple = (100e-6, 150e-6, 200e-6, 250e-6)
    reset_s: float = 112e-12
    pump_gain_a: float = None
    line_tau_s: float = 0.0
    dead_zone_s: float = 0.0
    capacitance_f: float = 4e-12
    leakage_a: float = 0.0
    droop_v: float = None
    droop_time_s: float = 1e-3
    window_s: float = 84e-12
    dcc_step_s: float = 2e-12
    dcc_tau_s: float = 120e-9
    drift_points: tuple = DRIFT_POINTS
    arm_on_falling_edge: bool = True
    preset_cycles: int = PRESET_CYCLES
    settle_cycles: int = SETTLE_CYCLES
    lock_cycles: int = LOCK_CYCLES
    loss_reads: int = LOSS_READS
    restart_cycles: int = RESTART_CYCLES
    sync_cycles: int = SYNC_CYCLES
    exit_cycles: int = EXIT_CYCLES
    hold_release_cycles: int = HOLD_RELEASE_CYCLES
    divide: int = DIVIDE

    @property
    def period_s(self):
        return 1 / self.reference_hz

    @property
    def gain_ratio(self):
        """Pump gain over the nominal code's mean DC current, 1 where the gain was not measured."""
        if self.pump_gain_a is None:
            return 1.0
        code = NOMINAL_PUMP_CODE
        return self.pump_gain_a / ((self.pump_up_a[code] + self.pump_dn_a[code]) / 2)

    def standby_droop_v(self, standby_s):
        """vctl change over standby_s of hold: the measured droop scaled in time, else I t / C."""
        if self.droop_v is not None:
            return self.droop_v * standby_s / self.droop_time_s
        return -self.leakage_a * standby_s / self.capacitance_f

    def drift_factor(self, temperature_c):
        """Line delay at temperature_c over the delay at the measured temperature."""
        return _drift_factor(self.drift_points, self.temperature_c, temperature_c)


@dataclass(frozen=True)
class Controls:
    """The logic's outputs during one reference cycle.

    release_phase is where pfd_en rises within the cycle, as a fraction of the period after
    a ref_c rising edge; it matters only when the PFD arms at once (arm_on_falling_edge off).
    """

    band: int = 0
    pump_code: int = NOMINAL_PUMP_CODE
    preset: bool = False
    hold: bool = False
    pfd_en: bool = True
    line_en: bool = True
    search: bool = False
    outside_clear: bool = False
    release_phase: float = 0.0


@dataclass(frozen=True)
class Outputs:
    """Loop state seen at the end of one reference cycle."""

    error_s: float
    vctl_v: float
    early: bool
    outside: bool
    harmonic: bool
    vctl_high: bool
    vctl_low: bool
    armed: bool


@dataclass
class Loop:
    """State of the loop: vctl, the PFD's pairing, the dcc's duty error and the sampler's sticky flag.

    error_s is the line delay error (line delay minus T/2). The PFD sees the error plus the
    dcc's duty error on tap 0, because the loop locks D to T minus tap 0's high time. The line
    follows bias_v, which follows vctl with the time constant line_tau_s (at once where it is 0).
    """

    parameters: Parameters
    vctl_v: float = None
    band: int = 0
    temperature_c: float = None
    duty_error_s: float = 0.0
    armed: bool = False
    pairing: int = 0
    outside: bool = False
    cycles: int = 0
    history: list = field(default_factory=list)
    bias_v: float = None

    def __post_init__(self):
        if self.vctl_v is None:
            self.vctl_v = self.parameters.preset_v
        if self.bias_v is None:
            self.bias_v = self.vctl_v
        if self.temperature_c is None:
            self.temperature_c = self.parameters.temperature_c
        self._pfd_en = False
        self._line_en = True

    def line_delay_s(self, vctl=None, band=None):
        bands = self.parameters.bands
        band = self.band if band is None else band
        if not 0 <= band < len(bands) or bands[band] is None:
            raise ModelError(f"band {band} has no measured delay curve")
        if vctl is None:
            vctl = self.bias_v if self.parameters.line_tau_s > 0 else self.vctl_v
        return bands[band].delay(vctl, self.parameters.period_s) * self.parameters.drift_factor(self.temperature_c)

    @property
    def error_s(self):
        return self.line_delay_s() - self.parameters.period_s / 2

    def _arm(self, controls, seen):
        # fb_c arrives seen + T/2 after tap 0 rises, so at phase p of a cycle after ref_c
        period = self.parameters.period_s
        arrival = seen % period
        release = period / 2 if self.parameters.arm_on_falling_edge else controls.release_phase * period
        first = arrival if release > arrival else arrival - period
        self.pairing = round((first - seen) / period)
        self.armed = True

    def _phase(self, seen):
        period = self.parameters.period_s
        phase = seen + self.pairing * period
        # A pulse that runs past a whole period slips one cycle of pairing
        while phase >= period:
            self.pairing -= 1
            phase -= period
        while phase <= -period:
            self.pairing += 1
            phase += period
        return phase

    def cycle(self, controls=Controls()):
        """Advance one reference cycle under controls and return the Outputs."""
        p = self.parameters
        period = p.period_s
        self.band = controls.band

        # standby: line off, the dcc holds its trim, the filter leaks
        if controls.line_en and not self._line_en:
            self.duty_error_s = p.dcc_step_s
        self._line_en = controls.line_en
        if controls.line_en:
            self.duty_error_s *= math.exp(-period / p.dcc_tau_s)

        if not controls.pfd_en or not controls.line_en:
            self.armed = False
        seen = self.error_s + self.duty_error_s
        if controls.pfd_en and controls.line_en and not self.armed:
            self._arm(controls, seen)

        # pump pulses: the error with its pairing at the pump gain, plus the reset time on both sides
        if controls.preset:
            self.vctl_v = p.preset_v
        elif self.armed and not controls.hold:
            phase = self._phase(seen)
            if abs(phase) < p.dead_zone_s:
                phase = 0.0
            up_a, dn_a = p.pump_up_a[controls.pump_code], p.pump_dn_a[controls.pump_code]
            skew = p.gain_ratio * (up_a * max(phase, 0.0) - dn_a * max(-phase, 0.0))
            charge = skew + (up_a - dn_a) * p.reset_s
            self.vctl_v += charge / p.capacitance_f
        self.vctl_v -= p.leakage_a * period / p.capacitance_f
        follow = 1 - math.exp(-period / p.line_tau_s) if p.line_tau_s > 0 else 1.0
        self.bias_v += follow * (self.vctl_v - self.bias_v)

        # lock sampler and monitor
        error = self.error_s
        delay = self.line_delay_s()
        if controls.outside_clear:
            self.outside = False
        elif controls.line_en and abs(error + self.duty_error_s) > p.window_s:
            self.outside = True
        low, high = (p.search_low_v, p.search_high_v) if controls.search else (p.trip_low_v, p.trip_high_v)
        outputs = Outputs(error_s=error, vctl_v=self.vctl_v, early=error + self.duty_error_s < 0,
                          outside=self.outside, harmonic=delay > period, vctl_high=self.vctl_v > high,
                          vctl_low=self.vctl_v < low, armed=self.armed)
        self.cycles += 1
        self.history.append(outputs)
        return outputs

    def advance(self, count, controls=Controls()):
        """Run count cycles under the same controls; returns the list of Outputs."""
        return [self.cycle(controls) for _ in range(count)]


def loop_gain(parameters, band, vctl, pump_code=NOMINAL_PUMP_CODE):
    """a = Icp |K_DL| / C, the share of the error removed each cycle (Icp the mean of up and down,
    at the pump gain)."""
    current = parameters.gain_ratio * (parameters.pump_up_a[pump_code] + parameters.pump_dn_a[pump_code]) / 2
    return current * abs(parameters.bands[band].gain(vctl)) / parameters.capacitance_f


def lock_point(parameters):
    """(band, vctl) where the search settles at 622 MHz: the first band whose T/2 point lies
    between the search trips, else the band whose point lies nearest the middle of the outer trips."""
    target = parameters.period_s / 2
    middle = (parameters.trip_low_v + parameters.trip_high_v) / 2
    inside = []
    for band, curve in enumerate(parameters.bands):
        if curve is None:
            continue
        vctl = curve.vctl_for(target, parameters.period_s)
        if vctl is None:
            continue
        if parameters.search_low_v <= vctl <= parameters.search_high_v:
            return band, vctl
        if parameters.trip_low_v <= vctl <= parameters.trip_high_v:
            inside.append((abs(vctl - middle), band, vctl))
    if not inside:
        raise ModelError(f"no band reaches {target * 1e12:.1f} ps between the monitor's trips")
    _, band, vctl = min(inside)
    return band, vctl


def bandwidth_mhz(parameters, pump_code=NOMINAL_PUMP_CODE):
    """Loop bandwidth a f_ref / 2 pi at the lock point, in MHz."""
    band, vctl = lock_point(parameters)
    return loop_gain(parameters, band, vctl, pump_code) * parameters.reference_hz / (2 * math.pi) / 1e6


def normalised_decay(parameters, initial_error_s, cycles, band=None, pump_code=NOMINAL_PUMP_CODE):
    """Line delay error over cycles from a start initial_error_s off lock, divided by that error.

    The loop starts armed at the lock point's band with vctl moved to give the initial error,
    as the transistor loop bench starts from preset codes.
    """
    if initial_error_s == 0:
        raise ModelError("a decay needs a non-zero initial error")
    lock_band, _ = lock_point(parameters)
    band = lock_band if band is None else band
    curve = parameters.bands[band]
    vctl = curve.vctl_for(parameters.period_s / 2 + initial_error_s, parameters.period_s)
    if vctl is None:
        raise ModelError(f"band {band} can't start {initial_error_s * 1e12:.1f} ps off lock")
    quiet = replace(parameters, leakage_a=0.0, dcc_step_s=0.0)
    loop = Loop(quiet, vctl_v=vctl, band=band)
    controls = Controls(band=band, pump_code=pump_code)
    errors = [loop.error_s] + [outputs.error_s for outputs in loop.advance(cycles - 1, controls)]
    return np.asarray(errors) / initial_error_s


def relock_ns(parameters, standby_s=1e-3, limit_cycles=20000, pump_code=NOMINAL_PUMP_CODE):
    """Time from the release of standby until the line stays within 5 ps of its locked error.

    The loop sits locked at the lock point, enters standby as the logic does, holds for
    standby_s (vctl moves by the measured droop), then leaves it: the divider's restart and
    the pin's synchroniser with the line still off, line_en, the exit wait, pfd_en, hold
    released one clk_div cycle later, then track.
    """
    band, vctl = lock_point(parameters)
    loop = Loop(parameters, vctl_v=vctl + parameters.standby_droop_v(standby_s), band=band)
    loop._line_en = False
    period = parameters.period_s
    step = parameters.divide

    restart = parameters.restart_cycles + parameters.sync_cycles * step
    schedule = [Controls(band=band, pump_code=pump_code, hold=True, pfd_en=False, line_en=False)] * restart
    schedule += [Controls(band=band, pump_code=pump_code, hold=True, pfd_en=False)] * (parameters.exit_cycles * step)
    schedule += [Controls(band=band, pump_code=pump_code, hold=True)] * (parameters.hold_release_cycles * step)
    track = Controls(band=band, pump_code=pump_code)
    errors = [outputs.error_s for outputs in (loop.cycle(controls) for controls in schedule)]
    errors += [outputs.error_s for outputs in loop.advance(limit_cycles - len(errors), track)]

    # The line's edges mean nothing until the exit waits are over, so relock never ends
    # before them, however small the droop.
    errors = np.abs(np.asarray(errors))
    outside = np.flatnonzero(errors > RELOCK_BAND)
    if outside.size and outside[-1] >= errors.size - LOCK_CYCLES * step:
        raise ModelError(f"no relock within {limit_cycles} cycles")
    last = max(len(schedule) - 1, outside[-1] if outside.size else 0)
    return (last + 2) * period * 1e9


def transistor_decay(errors_s, final_cycles=LOCK_CYCLES, least_move=5e-12, final_error_s=None):
    """A transistor run's per-cycle errors as a decay: the offset from their final mean over the first.

    The loop settles at its static phase error, not at zero, so the decay is taken about the
    mean of the last final_cycles errors, or about final_error_s where the run settles
    further on (after its phase step, say). A run that never moved, or had not settled by its
    end, has no decay to compare (a loop with no gain or reversed gain), so it is refused.
    """
    errors = np.asarray(errors_s, dtype=float)
    if errors.size < 2 * final_cycles or not np.all(np.isfinite(errors)):
        raise ModelError(f"{errors.size} finite errors, at least {2 * final_cycles} needed")
    tail = errors[-final_cycles:]
    final = tail.mean() if final_error_s is None else final_error_s
    initial = errors[0] - final
    if abs(initial) < least_move:
        raise ModelError(f"the error moved {initial * 1e12:.1f} ps over the run, no decay to compare")
    if np.ptp(tail) > 0.2 * abs(initial) or abs(tail.mean() - final) > 0.2 * abs(initial):
        raise ModelError(f"the error still moves {np.ptp(tail) * 1e12:.1f} ps over the last {final_cycles} cycles")
    return (errors - final) / initial, initial


def decay_difference_pct(model_decay, measured_decay, floor=0.05):
    """Rms difference of two normalised decays over the settling cycles, as a percentage of the
    model decay's own rms over them. The settling cycles run until the model falls below floor."""
    model_decay = np.asarray(model_decay, dtype=float)
    measured_decay = np.asarray(measured_decay, dtype=float)
    count = min(model_decay.size, measured_decay.size)
    below = np.flatnonzero(np.abs(model_decay[:count]) < floor)
    settling = int(below[0]) if below.size else count
    if settling < 4:
        raise ModelError(f"the model settles within {settling} cycles, too few to compare")
    difference = measured_decay[:settling] - model_decay[:settling]
    return 100 * math.sqrt(np.sum(difference ** 2) / np.sum(model_decay[:settling] ** 2))


def model_error_pct(parameters, errors_s, band=None, pump_code=NOMINAL_PUMP_CODE, final_cycles=LOCK_CYCLES,
                    final_error_s=None):
    """loop.model_error_pct: the transistor loop's decay of its initial line-delay error against
    the model's from the same error, both normalised to that error.

    errors_s are the run's per-cycle errors from its start up to the phase step (or its end),
    with the start a few tens of ps off lock. final_error_s is the settled error where the run
    gives it better than its own last cycles (the signed mean at the end of the whole run).

    The model starts from the run's own first error, so both start at the same vctl and line
    gain, and each decay is taken about its own end: the model's at T/2, the run's at its
    static phase error, which the model does not carry.
    """
    measured, _ = transistor_decay(errors_s, final_cycles, final_error_s=final_error_s)
    predicted = normalised_decay(parameters, float(errors_s[0]), measured.size, band=band, pump_code=pump_code)
    return decay_difference_pct(predicted, measured)
