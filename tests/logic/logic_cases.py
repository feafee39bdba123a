"""Cases of the logic bench, each from reset with its own parameter set."""

import math
import os
from dataclasses import replace

import cocotb
from cocotb.triggers import Timer

from kaytap import model
from harness import (BAND, CONTROL, DETAIL, FAIL, FAIL_ABOVE, FAIL_BELOW, FAIL_GAP, FAIL_NONE, LOCKED, MANUAL_BIT, PI0,
                     PI1, PI2, PI3, PRESET, PUMP, RESTART_BIT, SEARCH, STANDBY, STANDBY_BIT, STATUS, TRACK,
                     ClosedLoop, corner_set, delay_at, expected_search)

CORNER, BASE, SETS = corner_set()
SEARCH_LIMIT = 4 * (model.PRESET_CYCLES + model.SETTLE_CYCLES) * 2 + 200
HOLD_TICKS = 200
LOCK_ERROR_S = 5e-12


def note(dut, text):
    """One line for the bench's log, under the running case's name."""
    dut._log.info(text)
    path = os.environ.get("KAYTAP_LOGIC_NOTES")
    if path:
        with open(path, "a") as notes:
            notes.write(text + "\n")


def mean_error_ps(ticks):
    errors = [error for tick in ticks for error in tick.errors_s]
    return sum(errors) / len(errors) * 1e12


async def lock_and_hold(closed, what, band=None, fallback=False):
    """Waits for locked, then checks it holds; returns the tick where locked rose."""
    waited = await closed.wait_for(lambda tick: tick.locked, SEARCH_LIMIT, f"locked ({what})")
    start = len(closed.trace)
    await closed.ticks(HOLD_TICKS)
    held = closed.since(start)
    assert all(tick.locked and tick.state == LOCKED for tick in held), f"{what}: lock did not hold"
    assert not any(tick.search or tick.fail for tick in held), f"{what}: search or fail while locked"
    if band is not None:
        assert held[-1].band == band, f"{what}: locked in band {held[-1].band}, expected {band}"
    status = await closed.read(STATUS)
    assert status & 0x7 == LOCKED and status & 0x8, f"{what}: status {status:#04x} is not locked"
    assert (status >> 5) & 0x3 == held[-1].band, f"{what}: status band {(status >> 5) & 3}"
    assert bool(status & 0x80) == fallback, f"{what}: fallback bit {status >> 7}"
    return waited


@cocotb.test()
@cocotb.parametrize(frequency_mhz=[450, 622, 800])
async def lock(dut, frequency_mhz):
    """The search finds the band that holds half a period between its search trips, and lock holds."""
    corner = CORNER
    parameters = replace(BASE, reference_hz=frequency_mhz * 1e6)
    band, fallback, code = expected_search(parameters)
    assert code == FAIL_NONE, f"the {corner} line holds no band at {frequency_mhz} MHz"
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    waited = await lock_and_hold(closed, f"{corner} {frequency_mhz} MHz", band, fallback)
    error = mean_error_ps(closed.trace[-20:])
    assert abs(error) <= LOCK_ERROR_S * 1e12, f"line error {error:.2f} ps after lock"
    note(dut, f"{corner} {frequency_mhz} MHz: locked in band {band} after {waited} ticks, "
              f"line error {error:.2f} ps, vctl {closed.trace[-1].vctl_v:.3f} V")


async def search_fails(closed, code, what):
    start = len(closed.trace)
    waited = await closed.wait_for(lambda tick: tick.fail, SEARCH_LIMIT, f"fail ({what})")
    await closed.ticks(100)
    assert all(tick.fail and tick.state == FAIL for tick in closed.trace[-100:]), f"{what}: fail did not stay"
    assert not any(tick.locked for tick in closed.since(start)), f"{what}: locked asserted"
    status = await closed.read(STATUS)
    detail = await closed.read(DETAIL)
    assert status & 0x7 == FAIL and status & 0x10, f"{what}: status {status:#04x} shows no search_fail"
    assert detail & 0x3 == code, f"{what}: fail code {detail & 3}, expected {code}"
    return waited


@cocotb.test()
@cocotb.parametrize(frequency_mhz=[150, 1600])
async def out_of_range(dut, frequency_mhz):
    """A reference outside the line's range at every corner raises search_fail and stays there until restarted."""
    parameters = replace(BASE, reference_hz=frequency_mhz * 1e6)
    _, _, code = expected_search(parameters)
    for corner in SETS:
        assert expected_search(replace(SETS[corner], reference_hz=frequency_mhz * 1e6))[2] == code
    assert code == (FAIL_BELOW if frequency_mhz < 450 else FAIL_ABOVE)
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    waited = await search_fails(closed, code, f"{frequency_mhz} MHz")
    await closed.write(CONTROL, RESTART_BIT)
    await closed.wait_for(lambda tick: tick.state == SEARCH, 20, "search after restart")
    again = await search_fails(closed, code, f"{frequency_mhz} MHz after restart")
    note(dut, f"{frequency_mhz} MHz: search_fail after {waited} ticks with code {code}, "
              f"again {again} ticks after a restart")


@cocotb.test()
@cocotb.parametrize(frequency_mhz=[400, 900])
async def edge_of_range(dut, frequency_mhz):
    """400 and 900 MHz lie outside the reference range, and may lie inside the line's: the search
    must end as the model's curves say, in a band or in search_fail."""
    parameters = replace(BASE, reference_hz=frequency_mhz * 1e6)
    band, fallback, code = expected_search(parameters)
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    if code == FAIL_NONE:
        waited = await lock_and_hold(closed, f"{frequency_mhz} MHz", band, fallback)
        note(dut, f"{frequency_mhz} MHz at {CORNER}: inside the line's range, locked in band {band} after {waited} ticks")
    else:
        waited = await search_fails(closed, code, f"{frequency_mhz} MHz")
        note(dut, f"{frequency_mhz} MHz at {CORNER}: search_fail with code {code} after {waited} ticks")


@cocotb.test()
@cocotb.parametrize(band=[0, 1, 2, 3])
async def every_band(dut, band):
    """The search reaches every band: a reference whose half period lies at the middle of the vctl
    window in the given band locks there (band 3 well below the range)."""
    base = BASE
    middle = (base.trip_low_v + base.trip_high_v) / 2
    frequency = 1 / (2 * base.bands[band].lock_delay(middle))
    parameters = replace(base, reference_hz=frequency)
    expected, fallback, code = expected_search(parameters)
    assert code == FAIL_NONE and expected == band, f"the {CORNER} curves put {frequency / 1e6:.1f} MHz in band {expected}"
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    waited = await lock_and_hold(closed, f"band {band} at {frequency / 1e6:.1f} MHz", band, fallback)
    note(dut, f"band {band} at {frequency / 1e6:.1f} MHz at {CORNER}: locked after {waited} ticks")


@cocotb.test()
@cocotb.parametrize(offset_ps=[10, -10])
async def static_offset(dut, offset_ps):
    """A static phase offset (a pump mismatch at the PFD's reset time) still asserts locked and keeps it."""
    base = BASE
    # The skew charge runs at the pump gain G, so G |phi| = (ratio - 1) I t_rst at the offset phi,
    # where G itself falls as 2 / (1 + ratio) with the mean current of the nominal code
    nominal = (base.pump_up_a[model.NOMINAL_PUMP_CODE] + base.pump_dn_a[model.NOMINAL_PUMP_CODE]) / 2
    gain = base.pump_gain_a if base.pump_gain_a is not None else nominal
    ratio = math.sqrt(1 + 2 * gain * abs(offset_ps) * 1e-12 / (nominal * base.reset_s))
    up, down = list(base.pump_up_a), list(base.pump_dn_a)
    if offset_ps > 0:
        down = [current * ratio for current in down]
    else:
        up = [current * ratio for current in up]
    parameters = replace(base, pump_up_a=tuple(up), pump_dn_a=tuple(down))
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    waited = await lock_and_hold(closed, f"offset {offset_ps} ps")
    await closed.ticks(HOLD_TICKS)
    assert all(tick.locked for tick in closed.trace[-HOLD_TICKS:]), "lock dropped"
    error = mean_error_ps(closed.trace[-20:])
    assert abs(error - offset_ps) <= 1.5, f"settled at {error:.2f} ps, not {offset_ps} ps"
    note(dut, f"offset {offset_ps} ps: settled at {error:.2f} ps, locked after {waited} ticks and held "
              f"{2 * HOLD_TICKS} ticks")


@cocotb.test()
@cocotb.parametrize(ramp=["hot_to_cold", "cold_to_hot"])
async def temperature_ramp(dut, ramp):
    """A lock made at one end of the temperature range, with vctl just above the search's low trip,
    holds through a ramp to the other end (S3 of the design review, hot to cold, and the reverse)."""
    start_c, end_c = {"hot_to_cold": (105, -40), "cold_to_hot": (-40, 105)}[ramp]
    base = BASE
    margin_v = 0.005
    delay = base.bands[1].lock_delay(base.search_low_v + margin_v, base.drift_factor(start_c))
    parameters = replace(base, reference_hz=1 / (2 * delay))
    band, _, code = expected_search(parameters, temperature_c=start_c)
    assert (band, code) == (1, FAIL_NONE), f"expected band 1, got {band} ({code})"
    closed = ClosedLoop(dut, parameters, temperature_c=start_c)
    await closed.start()
    await lock_and_hold(closed, f"{start_c} C", band)
    start_vctl = closed.trace[-1].vctl_v
    start = len(closed.trace)
    steps = abs(end_c - start_c)
    for step in range(1, steps + 1):
        closed.loop.temperature_c = start_c + step * (1 if end_c > start_c else -1)
        await closed.ticks(10)
    await closed.ticks(HOLD_TICKS)
    ramp = closed.since(start)
    lost = next((index for index, tick in enumerate(ramp) if not tick.locked or tick.band != band), None)
    if lost is not None:
        temperature = start_c + (lost // 10 + 1) * (1 if end_c > start_c else -1)
        raise AssertionError(f"lock lost in the ramp to {end_c} C, at about {temperature} C with vctl "
                             f"{ramp[max(lost - 1, 0)].vctl_v:.3f} V just before")
    lowest = min(tick.vctl_v for tick in ramp)
    note(dut, f"{parameters.reference_hz / 1e6:.1f} MHz: locked at {start_c} C in band {band} at vctl {start_vctl:.3f} V "
              f"({margin_v * 1e3:.0f} mV above the search's low trip), held to {end_c} C at vctl "
              f"{ramp[-1].vctl_v:.3f} V, lowest {lowest:.3f} V against the outer trip {base.trip_low_v:.3f} V")


def holds_in_track(parameters, band):
    """Whether the band holds half a period between the outer trips, where a lock in track stays."""
    target = parameters.period_s / 2
    return (delay_at(parameters, band, parameters.trip_high_v) <= target
            <= delay_at(parameters, band, parameters.trip_low_v))


async def locked_at_622(dut, parameters):
    """A closed loop locked and held at 622 MHz in the band the search should take, and that band."""
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    band, _, _ = expected_search(parameters)
    await lock_and_hold(closed, "622 MHz", band)
    return closed, band


@cocotb.test()
async def disturbance(dut):
    """A reference step past the band's range loses lock, returns to search from the current band and relocks."""
    parameters = BASE
    closed, first_band = await locked_at_622(dut, parameters)
    # 900 MHz where the band can't hold it on its outer trips and a faster band can, else 450 MHz
    steps = [(frequency, *expected_search(replace(parameters, reference_hz=frequency), first_band=first_band))
             for frequency in (900e6, 450e6)]
    usable = [(frequency, band) for frequency, band, _, code in steps if code == FAIL_NONE and band != first_band
              and not holds_in_track(replace(parameters, reference_hz=frequency), first_band)]
    assert usable, f"neither 900 nor 450 MHz lies beyond band {first_band} and in another band at {CORNER}"
    frequency, new_band = usable[0]
    step = len(closed.trace)
    closed.retune(reference_hz=frequency)
    lost = await closed.wait_for(lambda tick: not tick.locked, 200, "loss of lock")
    after = closed.since(step)
    searching = [tick for tick in after if tick.search]
    assert searching, "no return to search"
    assert searching[0].band == first_band, f"search restarted in band {searching[0].band}, not {first_band}"
    await lock_and_hold(closed, f"{frequency / 1e6:.0f} MHz", new_band)
    note(dut, f"622 to {frequency / 1e6:.0f} MHz: lock lost {lost} ticks after the step, search from band {first_band}, "
              f"relocked in band {new_band}")


@cocotb.test()
async def step_within_band(dut):
    """A reference step that the band still holds between its outer trips, past the search's reserve, keeps lock."""
    parameters = BASE
    closed, band = await locked_at_622(dut, parameters)
    vctl = (parameters.search_high_v + parameters.trip_high_v) / 2
    frequency = 1 / (2 * parameters.bands[band].lock_delay(vctl))
    stepped = replace(parameters, reference_hz=frequency)
    assert holds_in_track(stepped, band) and expected_search(stepped, first_band=band)[0] != band
    step = len(closed.trace)
    closed.retune(reference_hz=frequency)
    await closed.ticks(2 * HOLD_TICKS)
    after = closed.since(step)
    assert all(tick.locked and tick.band == band and not tick.search for tick in after), \
        f"lock or band {band} lost after the step to {frequency / 1e6:.1f} MHz"
    assert parameters.search_high_v < after[-1].vctl_v < parameters.trip_high_v, f"vctl {after[-1].vctl_v:.3f} V"
    note(dut, f"622 to {frequency / 1e6:.1f} MHz: held in band {band} at vctl {after[-1].vctl_v:.3f} V, "
              f"past the search trip {parameters.search_high_v:.3f} V")


@cocotb.test()
async def standby_relock(dut):
    """1 ms of standby at 105 C keeps every code, and the loop is within 5 ps of lock 1 us after the release."""
    parameters = BASE
    hot = 105.0
    closed = ClosedLoop(dut, parameters, temperature_c=hot)
    await closed.start()
    await lock_and_hold(closed, "105 C")
    codes = (5, 9, 3, 14)
    for address, code in zip((PI0, PI1, PI2, PI3), codes):
        await closed.write(address, code)
    await closed.write(PUMP, 2)
    await closed.ticks(2)
    before = closed.trace[-1]
    assert before.pi_codes == codes and before.pump_code == 2

    enter = len(closed.trace)
    await closed.write(CONTROL, STANDBY_BIT)
    await closed.wait_for(lambda tick: not tick.line_en, 10, "line_en low")
    entry = closed.since(enter)
    hold_tick = next(tick.tick for tick in entry if tick.hold)
    pfd_tick = next(tick.tick for tick in entry if not tick.pfd_en)
    line_tick = next(tick.tick for tick in entry if not tick.line_en)
    assert pfd_tick == hold_tick + 1 and line_tick == pfd_tick + 1, "standby entry out of order"
    status = await closed.read(STATUS)
    assert status & 0x7 == STANDBY and not status & 0x8

    standby_ticks = round(1e-3 * parameters.reference_hz / parameters.divide)
    await closed.ticks(standby_ticks)
    parked = closed.trace[-1]
    droop_ps = parked.error_s * 1e12
    release = len(closed.trace)
    await closed.write(CONTROL, 0)
    await closed.wait_for(lambda tick: tick.locked, 400, "locked after standby")
    await closed.ticks(HOLD_TICKS)
    after = closed.since(release)
    line_tick = next(tick.tick for tick in after if tick.line_en)
    pfd_tick = next(tick.tick for tick in after if tick.pfd_en)
    hold_tick = next(tick.tick for tick in after if not tick.hold)
    assert pfd_tick - line_tick == model.EXIT_CYCLES, f"pfd_en {pfd_tick - line_tick} ticks after line_en"
    assert hold_tick - pfd_tick == model.HOLD_RELEASE_CYCLES, f"hold {hold_tick - pfd_tick} ticks after pfd_en"
    kept = closed.since(enter)
    assert all(tick.band == before.band and tick.pi_codes == codes and tick.pump_code == 2 for tick in kept), \
        "a code changed through standby"
    assert all(tick.locked for tick in closed.trace[-HOLD_TICKS:]), "lock did not hold after standby"

    # Relock from the release of the request, cycle by cycle
    errors = [error for tick in after for error in tick.errors_s]
    last_outside = max((index for index, error in enumerate(errors) if abs(error) > LOCK_ERROR_S), default=-1)
    relock_s = (last_outside + 1) * parameters.period_s
    assert relock_s <= 1e-6, f"relock took {relock_s * 1e9:.0f} ns"
    note(dut, f"standby {standby_ticks} ticks at 105 C: droop to {droop_ps:.1f} ps, within 5 ps "
              f"{relock_s * 1e9:.0f} ns after the release, codes kept")


@cocotb.test()
async def reset_during_search(dut):
    """Reset in the middle of a search forces the safe levels at once and starts again from band 0."""
    parameters = replace(BASE, reference_hz=450e6)
    band, _, _ = expected_search(parameters)
    assert band is not None and band >= 1, f"450 MHz is in band {band} at {CORNER}"
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    await closed.wait_for(lambda tick: tick.band == 1 and tick.state == SEARCH, SEARCH_LIMIT, "search in band 1")
    await closed.ticks(10)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    levels = {name: int(getattr(dut, name).value) for name in
              ("band", "preset", "hold", "pfd_en", "line_en", "search", "locked", "fail")}
    assert levels == {"band": 0, "preset": 1, "hold": 1, "pfd_en": 0, "line_en": 1, "search": 0, "locked": 0,
                      "fail": 0}, f"levels in reset {levels}"
    await closed.ticks(3)
    released = len(closed.trace)
    dut.rst_n.value = 1
    await lock_and_hold(closed, "after reset", band)
    bands = [tick.band for tick in closed.since(released) if tick.state == SEARCH]
    assert bands[0] == 0, f"search restarted in band {bands[0]}"
    note(dut, f"reset in band 1 of the search: safe levels at once, search again from band 0, locked in band {band}")


@cocotb.test()
async def register_port(dut):
    """Every register reads back, status is read-only, manual band and restart act."""
    parameters = replace(BASE, reference_hz=450e6)
    band, _, _ = expected_search(parameters)
    assert band is not None and band >= 1, f"450 MHz is in band {band} at {CORNER}"
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    defaults = {CONTROL: 0, BAND: 0, PUMP: 1, PI0: 0, PI1: 0, PI2: 0, PI3: 0}
    for address, value in defaults.items():
        assert await closed.read(address) == value, f"register {address} resets to {value}"
    patterns = {BAND: (0x03, 0x03), PUMP: (0xfe, 0x02), PI0: (0xa5, 0x05), PI1: (0x5a, 0x0a), PI2: (0xff, 0x0f),
                PI3: (0x0c, 0x0c)}
    for address, (written, kept) in patterns.items():
        await closed.write(address, written)
        assert await closed.read(address) == kept, f"register {address} reads {await closed.read(address):#x}"
    await closed.ticks(2)
    assert closed.trace[-1].pi_codes == (0x5, 0xa, 0xf, 0xc) and closed.trace[-1].pump_code == 2
    for address in (9, 15):
        await closed.write(address, 0xff)
        assert await closed.read(address) == 0
    status = await closed.read(STATUS)
    await closed.write(STATUS, ~status & 0xff)
    assert (await closed.read(STATUS)) & 0x60 == status & 0x60
    await closed.write(PUMP, 1)

    # The band that holds 450 MHz locks as a manual band, the one before it fails below
    await closed.write(BAND, band)
    await closed.write(CONTROL, MANUAL_BIT | RESTART_BIT)
    assert await closed.read(CONTROL) == MANUAL_BIT, "restart does not read back as 0"
    await lock_and_hold(closed, f"manual band {band}", band)
    await closed.write(BAND, band - 1)
    await closed.write(CONTROL, MANUAL_BIT | RESTART_BIT)
    await search_fails(closed, FAIL_BELOW, f"manual band {band - 1}")
    tried = {tick.band for tick in closed.trace[-300:] if tick.state == SEARCH}
    assert tried == {band - 1}, f"manual search tried bands {tried}"
    note(dut, f"read back, read-only status, unmapped addresses, manual band {band} locked, manual band {band - 1} "
              "failed below")


@cocotb.test()
@cocotb.parametrize(band0_slow_ps=[815, 800])
async def between_bands(dut, band0_slow_ps):
    """Half a period beyond band 0's search trip and short of band 1's: band 0 is tried again on the
    outer trips, and locks there if it reaches, else the search fails with the gap code."""
    base = BASE
    vctl = (base.trip_low_v + 0.02, base.trip_high_v - 0.02)
    bands = (model.Band(vctl_v=vctl, delay_s=(band0_slow_ps * 1e-12, (band0_slow_ps - 330) * 1e-12)),
             model.Band(vctl_v=vctl, delay_s=(1100e-12, 810e-12))) + base.bands[2:]
    parameters = replace(base, bands=bands)
    band, fallback, code = expected_search(parameters)
    assert fallback and code in (FAIL_NONE, FAIL_GAP)
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    if code == FAIL_NONE:
        waited = await lock_and_hold(closed, "band 0 on the outer trips", band, fallback=True)
        tried = [tick.band for tick in closed.trace if tick.state == SEARCH]
        assert sorted(set(tried)) == [0, 1] and not any(tick.search for tick in closed.trace[-HOLD_TICKS:])
        note(dut, f"band 0 slow end {band0_slow_ps} ps: band 1 too slow, band 0 taken on the outer trips, "
                  f"locked after {waited} ticks at vctl {closed.trace[-1].vctl_v:.3f} V")
    else:
        waited = await search_fails(closed, code, "gap between bands 0 and 1")
        note(dut, f"band 0 slow end {band0_slow_ps} ps: no band reaches, search_fail with the gap code "
                  f"after {waited} ticks")


@cocotb.test()
async def standby_pin_during_search(dut):
    """The standby pin raised during a search takes effect once the search ends in track, and its release relocks."""
    parameters = BASE
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    await closed.wait_for(lambda tick: tick.state == SEARCH, 20, "search")
    raised = len(closed.trace)
    dut.standby.value = 1
    await closed.wait_for(lambda tick: not tick.line_en, SEARCH_LIMIT, "line_en low")
    before = closed.since(raised)
    states = [tick.state for tick in before]
    first = next(index for index, state in enumerate(states) if state not in (PRESET, SEARCH))
    assert states[first:first + 2] == [TRACK, STANDBY], f"states {states[first:first + 2]} after the search"
    entry = [tick for tick in before if tick.hold and tick.state == STANDBY]
    assert entry and entry[0].pfd_en and entry[0].line_en, "standby entry did not start with hold alone"
    await closed.ticks(100)
    assert all(not tick.line_en and tick.hold for tick in closed.trace[-100:]), "standby not held"
    dut.standby.value = 0
    waited = await closed.wait_for(lambda tick: tick.locked, 200, "locked after standby")
    note(dut, f"standby pin raised in the search: entered once the search ended in band {closed.trace[-1].band}, "
              f"locked {waited} ticks after the release")


@cocotb.test()
async def clock_stop(dut):
    """clock_stop rises only in the parked standby of the pin, never for the register bit, and falls on exit."""
    parameters = BASE
    closed = ClosedLoop(dut, parameters)
    await closed.start()
    await lock_and_hold(closed, "before standby")

    # The bench clock keeps running while clock_stop is high, where the divider would stop.
    # The logic then only sees more parked ticks, and the pin's release acts as it would.
    raised = len(closed.trace)
    dut.standby.value = 1
    await closed.wait_for(lambda tick: not tick.line_en, 20, "line_en low")
    await closed.ticks(20)
    entry = closed.since(raised)
    parked = [tick for tick in entry if not tick.line_en]
    assert all(not tick.clock_stop for tick in entry if tick.line_en), "clock_stop high outside the parked state"
    assert not parked[0].clock_stop and all(tick.clock_stop for tick in parked[1:]), \
        "clock_stop did not rise on the tick after the park"

    released = len(closed.trace)
    dut.standby.value = 0
    await closed.wait_for(lambda tick: tick.line_en, 10, "line_en high")
    await closed.wait_for(lambda tick: tick.locked, 200, "locked after standby")
    after = closed.since(released)
    exit_tick = next(index for index, tick in enumerate(after) if tick.line_en)
    assert all(tick.clock_stop for tick in after[:exit_tick]), "clock_stop fell before the exit"
    assert not any(tick.clock_stop for tick in after[exit_tick:]), "clock_stop high after the exit"

    # The register bit, whose clearing needs the clock, must never stop it
    bit = len(closed.trace)
    await closed.write(CONTROL, STANDBY_BIT)
    await closed.wait_for(lambda tick: not tick.line_en, 10, "line_en low for the bit")
    await closed.ticks(20)
    await closed.write(CONTROL, 0)
    await closed.wait_for(lambda tick: tick.locked, 200, "locked after the bit's standby")
    assert not any(tick.clock_stop for tick in closed.since(bit)), "clock_stop rose for the register bit"
    note(dut, f"clock_stop: {len(parked) - 1} parked ticks of the pin stopped, exit {exit_tick} ticks after "
              "the release, none for the register bit")
