"""The logic closed around the sampled loop model, one clk_div tick to eight reference cycles."""

import os
from dataclasses import dataclass, replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from kaytap import logicsets, model

ROOT = Path(__file__).resolve().parents[2]
PARAMETER_FILE = ROOT / "tests" / "cases" / "logic_parameters.toml"

# Registers
CONTROL, BAND, PUMP, PI0, PI1, PI2, PI3, STATUS, DETAIL = range(9)
STANDBY_BIT, RESTART_BIT, MANUAL_BIT = 0x01, 0x02, 0x04

# Sequencer states in the status register
RESET, PRESET, SEARCH, TRACK, LOCKED, STANDBY, FAIL = range(7)
FAIL_NONE, FAIL_ABOVE, FAIL_BELOW, FAIL_GAP = range(4)


def parameter_sets(path=PARAMETER_FILE):
    """model.Parameters for each corner of the cases file, at 622 MHz."""
    return logicsets.read_sets(path)


def corner_set(path=PARAMETER_FILE):
    """The parameter set that the logic bench runs the cases on, named by KAYTAP_LOGIC_CORNER (tt by default)."""
    sets = parameter_sets(path)
    corner = os.environ.get("KAYTAP_LOGIC_CORNER", "tt")
    if corner not in sets:
        raise ValueError(f"the cases file has no parameter set {corner}")
    return corner, sets[corner], sets


def delay_at(parameters, band, vctl, temperature_c=None):
    loop = model.Loop(parameters, band=band, temperature_c=temperature_c)
    return loop.line_delay_s(vctl=vctl, band=band)


def expected_search(parameters, temperature_c=None, first_band=0):
    """(band, fallback, fail code) that the search should end with, from the model's curves.

    A band passes where half a period lies between its delays at the two search trips. A
    band too fast at the low trip sends the search on to the next band, one too slow at the
    high trip back to the one before, on the outer trips if that one was refused already.
    """
    target = parameters.period_s / 2
    band = first_band
    came_up = False
    while True:
        slow = delay_at(parameters, band, parameters.search_low_v, temperature_c)
        fast = delay_at(parameters, band, parameters.search_high_v, temperature_c)
        if fast <= target <= slow:
            return band, False, FAIL_NONE
        if target > slow:
            if band == 3:
                return None, False, FAIL_BELOW
            band += 1
            came_up = True
            continue
        if band == 0:
            return None, False, FAIL_ABOVE
        band -= 1
        if came_up:
            slow = delay_at(parameters, band, parameters.trip_low_v, temperature_c)
            fast = delay_at(parameters, band, parameters.trip_high_v, temperature_c)
            if fast <= target <= slow:
                return band, True, FAIL_NONE
            return None, True, FAIL_GAP


@dataclass(frozen=True)
class Tick:
    """What one clk_div tick saw: the logic's outputs and the model's state at its end."""

    tick: int
    state: int
    band: int
    pump_code: int
    preset: bool
    hold: bool
    pfd_en: bool
    line_en: bool
    search: bool
    outside_clear: bool
    clock_stop: bool
    locked: bool
    fail: bool
    pi_codes: tuple
    error_s: float
    vctl_v: float
    outside: bool
    errors_s: tuple


class ClosedLoop:
    """Runs the model on every falling edge of clk_div with the controls the logic drove."""

    def __init__(self, dut, parameters, temperature_c=None, vctl_v=None):
        self.dut = dut
        self.loop = model.Loop(parameters, band=0, temperature_c=temperature_c, vctl_v=vctl_v)
        self.trace = []
        self.task = None

    @property
    def parameters(self):
        return self.loop.parameters

    def retune(self, **changes):
        self.loop.parameters = replace(self.loop.parameters, **changes)

    async def start(self, reset_ticks=4):
        dut = self.dut
        period_ps = 2 * round(self.parameters.divide / self.parameters.reference_hz * 0.5e12)
        dut.rst_n.value = 0
        dut.standby.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.vctl_high.value = 0
        dut.vctl_low.value = 0
        dut.early.value = 0
        dut.outside.value = 0
        dut.harmonic.value = 0
        Clock(dut.clk_div, period_ps, unit="ps").start()
        self.task = cocotb.start_soon(self._run())
        await self.ticks(reset_ticks)
        dut.rst_n.value = 1

    def _controls(self):
        dut = self.dut
        return model.Controls(band=int(dut.band.value), pump_code=int(dut.pump_code.value),
                              preset=bool(int(dut.preset.value)), hold=bool(int(dut.hold.value)),
                              pfd_en=bool(int(dut.pfd_en.value)), line_en=bool(int(dut.line_en.value)),
                              search=bool(int(dut.search.value)),
                              outside_clear=bool(int(dut.outside_clear.value)))

    async def _run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_div)
            controls = self._controls()
            outputs = self.loop.advance(self.parameters.divide, controls)
            last = outputs[-1]
            dut.vctl_high.value = int(last.vctl_high)
            dut.vctl_low.value = int(last.vctl_low)
            dut.early.value = int(last.early)
            dut.outside.value = int(last.outside)
            dut.harmonic.value = int(last.harmonic)
            self.trace.append(Tick(
                tick=len(self.trace), state=int(dut.u_sequencer.state_code.value), band=controls.band,
                pump_code=controls.pump_code, preset=controls.preset, hold=controls.hold,
                pfd_en=controls.pfd_en, line_en=controls.line_en, search=controls.search,
                outside_clear=controls.outside_clear, clock_stop=bool(int(dut.clock_stop.value)),
                locked=bool(int(dut.locked.value)),
                fail=bool(int(dut.fail.value)),
                pi_codes=tuple(int(getattr(dut, f"pi_code{index}").value) for index in range(4)),
                error_s=last.error_s, vctl_v=last.vctl_v, outside=last.outside,
                errors_s=tuple(output.error_s for output in outputs)))

    async def ticks(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_div)
        # Let the model's update of this edge run first
        await Timer(1, unit="ps")

    async def wait_for(self, condition, limit, what):
        """Ticks until condition(last Tick) holds; fails past limit ticks."""
        for waited in range(limit):
            await self.ticks(1)
            if self.trace and condition(self.trace[-1]):
                return waited + 1
        raise AssertionError(f"{what} not seen within {limit} ticks")

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_div)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await FallingEdge(dut.clk_div)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_div)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk_div)
        return int(dut.reg_rdata.value)

    def since(self, tick):
        return self.trace[tick:]
