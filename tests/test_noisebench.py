"""The noise bench's readings: noise totals, slopes, the node table and the log's marks."""

import math

import numpy as np
import pytest

from kaytap import noise, noisebench
from kaytap.noisebench import NoiseBenchError

# The form of ngspice's `print all` of an integrated noise plot with points per summary set
# (lines as an ngspice 45 run of the kit's devices printed them)
TOTALS = """\
inoise_total = 3.118631e-03
inoise_total.m.xa.xm1.msky130_fd_pr__nfet_01v8.id = 1.770601e-03
onoise_total = 1.536115e-03
onoise_total.m.xa.xm1.msky130_fd_pr__nfet_01v8 = 5.000000e-04
onoise_total.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf = 3.000000e-04
onoise_total.m.xa.xm1.msky130_fd_pr__nfet_01v8.id = 4.000000e-04
onoise_total.m.xa.xm1.msky130_fd_pr__nfet_01v8.igb = 0.000000e+00
onoise_total_r.xa.xr1.rbody = 2.000000e-04
onoise_total_r.xa.xr1.rbody_1overf = 0.000000e+00
onoise_total_r.xa.xr1.rbody_thermal = 2.000000e-04
onoise_total.m.xb.xm1.msky130_fd_pr__pfet_01v8.id = 1.000000e-04
"""


def test_device_totals_split_thermal_from_flicker_and_skip_device_sums():
    parts = noisebench.device_totals(TOTALS)
    thermal, flicker = parts["xa.xm1.msky130_fd_pr__nfet_01v8"]
    assert thermal == pytest.approx(16e-8)
    assert flicker == pytest.approx(9e-8)
    assert parts["xa.xr1.rbody"] == pytest.approx((4e-8, 0.0))
    # input-referred totals and the whole output total are not devices
    assert not any(device.startswith("inoise") for device in parts)
    assert len(parts) == 3


def test_device_totals_fail_on_a_garbled_value_and_own_variance_on_a_bad_own_device():
    with pytest.raises(NoiseBenchError, match="unreadable"):
        noisebench.device_totals("onoise_total.m.xa.xm1.msky130_fd_pr__nfet_01v8.id = 4.0e-0x4\n")
    text = TOTALS + ("onoise_total.m.xa.xm9.msky130_fd_pr__nfet_01v8.id = -nan\n"
                     "onoise_total.m.xc.xm1.msky130_fd_pr__nfet_01v8.id = -1e-4\n")
    parts = noisebench.device_totals(text)
    for name in ("xa.xm9", "xc.xm1"):
        assert math.isnan(parts[f"{name}.msky130_fd_pr__nfet_01v8"][0])
    # a node that does not own the bad devices still reads
    clean = noisebench.Node("b", "g", "p", devices=("xb.",))
    assert noisebench.own_variance(parts, clean)[0] == pytest.approx(1e-8)
    for prefix in ("xa.", "xc."):
        with pytest.raises(NoiseBenchError, match="not a finite"):
            noisebench.own_variance(parts, noisebench.Node("a", "g", "p", devices=(prefix,)))


def test_own_variance_takes_the_node_devices_less_the_excluded():
    parts = noisebench.device_totals(TOTALS)
    node = noisebench.Node("a", "g", "p", "n", devices=("xa.",), exclude=("xa.xr1.",))
    thermal, flicker, count = noisebench.own_variance(parts, node)
    assert (thermal, flicker, count) == (pytest.approx(16e-8), pytest.approx(9e-8), 1)
    with pytest.raises(NoiseBenchError, match="no device"):
        noisebench.own_variance(parts, noisebench.Node("c", "g", "p", devices=("xc.",)))


def test_node_slope_of_a_known_triangle_in_both_directions():
    period = 1 / 622e6
    time = np.linspace(0, 10 * period, 20001)
    phase = (time / period) % 1
    # rises by 0.1 V over the first tenth of a period and falls over the rest, so the two
    # slopes differ ninefold and the reading must be the mean of both
    rise = 0.1 / (0.1 * period)
    signal = np.where(phase < 0.1, -0.05 + rise * phase * period,
                      0.05 - 0.1 * (phase - 0.1) / 0.9)
    fall = 0.1 / (0.9 * period)
    slope = noisebench.node_slope(time, signal, period, level=0.0)
    assert slope == pytest.approx((rise + fall) / 2, rel=0.01)
    # a reading of the rising edges alone is far from it
    assert abs(slope - rise) > 0.3 * rise


def test_node_slope_fails_without_crossings():
    period = 1 / 622e6
    time = np.linspace(0, 10 * period, 2001)
    with pytest.raises(NoiseBenchError, match="crossings"):
        noisebench.node_slope(time, np.full(time.size, 0.3), period, level=0.0)


def test_stage_weights_at_each_output():
    early, late = noisebench.OUTPUTS
    assert [noisebench.stage_weight(stage, early) for stage in range(1, 5)] == [0.5, 0.0, 0.0, 0.0]
    assert [noisebench.stage_weight(stage, late) for stage in range(1, 5)] == [1.0, 1.0, 0.5, 0.0]
    assert late.position == 2.5


def test_node_table_names_each_node_once_and_every_stage_reaches_the_pfd():
    nodes = noisebench.node_table()
    names = [node.name for node in nodes]
    assert len(names) == len(set(names))
    stages = {node.name: node for node in nodes if node.group == "line stages"}
    assert sorted(stages) == ["stage1", "stage2", "stage3", "stage4"]
    assert all(node.detector == 1.0 for node in stages.values())
    # the dummy stages move tap 0 and tap 4 alike, so the PFD can't see them
    assert all(node.detector == 0.0 for node in nodes if node.group == "dummy stages")
    # a stage's gate resistors are its gate node's, not its output's
    stage2 = stages["stage2"]
    assert not stage2.own("xline.xstage2.xrbp.rbody")
    assert stage2.own("xline.xstage2.xm1.msky130_fd_pr__nfet_01v8")
    assert stage2.own("xline.xbank2.xs1p.msky130_fd_pr__nfet_01v8")
    assert not stage2.own("xline.xstage3.xm1.msky130_fd_pr__nfet_01v8")


def test_sources_for_weighs_the_output_and_the_pfd():
    late = noisebench.OUTPUTS[1]
    node = noisebench.Node("s", "line stages", "p", "n", outputs={late.name: 0.5}, detector=1.0)
    white, flicker = 1e-26, 2.5e-31
    source = noisebench.sources_for(node, late, white, flicker)
    assert source.white_output == pytest.approx(0.25 * white)
    assert source.white_cross == pytest.approx(0.5 * white)
    assert source.white_detector == pytest.approx(white)
    assert source.flicker_output == pytest.approx(0.25 * flicker)
    assert source.flicker_detector == pytest.approx(flicker)
    idle = noisebench.Node("i", "buffer", "p", outputs={"clk_sample0": 1.0})
    assert noisebench.sources_for(idle, late, white, 0.0) is None


def test_read_analyses_needs_every_file_and_the_end_mark(tmp_path):
    mark = noisebench.MARK

    def write():
        for kind in noisebench.ANALYSES:
            (tmp_path / noisebench.analysis_file(0, kind)).write_text(TOTALS)

    write()
    with pytest.raises(NoiseBenchError, match="end mark"):
        noisebench.read_analyses(tmp_path, "no mark here", 1)
    with pytest.raises(NoiseBenchError, match="node 1"):
        noisebench.read_analyses(tmp_path, f"{mark} end", 2)
    write()
    blocks = noisebench.read_analyses(tmp_path, f"{mark} end", 1)
    assert set(blocks) == {(0, "thermal"), (0, "flicker")}
    assert noisebench.device_totals(blocks[(0, "flicker")])
    assert not list(tmp_path.iterdir())


def test_noise_analyses_run_two_sweeps_a_node_each_into_its_own_file():
    nodes = noisebench.node_table()[:2]
    text = noisebench.noise_analyses(nodes)
    assert text.count("noise v(") == 4
    assert "print all > noise_1_flicker.txt" in text
    assert "noise v(xline.pre1p,xline.pre1n) vref dec 10 1000 1e+11 1" in text
    assert text.rstrip().endswith(f"echo {noisebench.MARK} end")
    assert math.isclose(noisebench.FLICKER_SWEEP[1] / noisebench.FLICKER_SWEEP[0], 100)


INPUT_TOTALS = """\
inoise_total = 9.0e-09
inoise_total.m.xa.xm1.msky130_fd_pr__nfet_01v8.id = 3.0e-09
inoise_total.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf = 5.0e-09
inoise_total_r.xa.xr1.rbody_thermal = 4.0e-09
inoise_total.m.xb.xm1.msky130_fd_pr__nfet_01v8.id = 7.0e-09
onoise_total.m.xa.xm1.msky130_fd_pr__nfet_01v8.id = 1.0e-03
"""


def test_own_density_takes_the_input_referred_thermal_parts_of_the_own_devices():
    node = noisebench.Node("a", "g", "p", "n", devices=("xa.",))
    density = noisebench.own_density(INPUT_TOTALS, node, 2e6)
    assert density == pytest.approx((9e-18 + 16e-18) / 2e6)


def test_density_of_a_resistor_and_its_kicks_give_kt_over_c_back():
    # A 5 kohm resistor on 20 fF at 300 K crossing at 2 V/ns: its input-referred total over a
    # 2 % band at 300 MHz, as ngspice prints it, and kicks read on its single pole.
    from kaytap import noise
    resistance, capacitance, slope, temperature = 5e3, 20e-15, 2e9, 300.0
    bandwidth = 300e6 * noisebench.DENSITY_SPAN
    total = math.sqrt(4 * noise.BOLTZMANN * temperature / resistance * bandwidth)
    text = f"inoise_total_r.xa.xr1.rbody_thermal = {total:.10e}\n"
    density = noisebench.own_density(text, noisebench.Node("a", "g", "p", devices=("xa.",)), bandwidth)
    tau = resistance * capacitance
    phases = -np.linspace(6 * tau, 0, 200)[::-1][::-1]
    phases = np.sort(phases)
    g = np.exp(phases / tau) / (capacitance * slope)
    sigma = math.sqrt(noise.white_variance(phases, g[:, None], 1 / 622e6, density, window=True))
    assert sigma == pytest.approx(noise.thermal_kt_c_jitter(capacitance, slope, temperature), rel=2e-3)


def line_kind():
    return next(kind for kind in noisebench.RING_KINDS if kind.name == "line stages")


def test_read_densities_needs_every_band_and_the_end_mark(tmp_path):
    kind = line_kind()
    nodes = {node.name: node for node in noisebench.node_table()}
    text = "inoise_total.m.xline.xstage2.xm1.msky130_fd_pr__nfet_01v8.id = 1.0e-09\n"

    def write(bands):
        for band in bands:
            (tmp_path / noisebench.density_file(0, band)).write_text(text)

    write(range(len(noisebench.DENSITY_FREQUENCIES)))
    with pytest.raises(NoiseBenchError, match="end mark"):
        noisebench.read_densities(tmp_path, "", [kind], nodes)
    (tmp_path / noisebench.density_file(0, 1)).unlink()
    with pytest.raises(NoiseBenchError, match="no density analysis"):
        noisebench.read_densities(tmp_path, f"{noisebench.MARK} end", [kind], nodes)
    write(range(len(noisebench.DENSITY_FREQUENCIES)))
    densities = noisebench.read_densities(tmp_path, f"{noisebench.MARK} end", [kind], nodes)
    bandwidths = np.array(noisebench.DENSITY_FREQUENCIES) * noisebench.DENSITY_SPAN
    assert densities[kind.name] == pytest.approx(1e-18 / bandwidths)


def test_refined_crossings_read_a_sine_on_uneven_steps_to_a_femtosecond():
    period = 1 / 622e6
    rng_free_steps = np.cumsum(np.tile([7e-12, 10e-12, 3e-12, 10e-12, 9e-12], 400))
    time = np.concatenate([[0.0], rng_free_steps])
    signal = 0.9 + 0.8 * np.sin(2 * np.pi * time / period)
    # above the middle, where the sine bends
    level = 1.2
    edges = noisebench.refined_crossings(time, signal, level, "rising", 0.3)
    expected = (np.arange(edges.size) + math.asin(0.375) / (2 * math.pi)) * period
    assert edges.size >= 8
    assert np.max(np.abs(edges - expected)) < 1e-15
    # the linear reading of the same samples is off by far more
    from kaytap.edges import crossings
    assert np.max(np.abs(crossings(time, signal, level, "rising", 0.3) - expected)) > 1e-14


def test_kick_schedule_reads_every_kick_before_the_next():
    period = 1 / 622e6
    kinds = noisebench.KICK_KINDS
    node_phases = {kind.node: 0.3 * period for kind in kinds}
    reading_phases = {name: 0.8 * period for name in noisebench.READINGS}
    kicks, end = noisebench.kick_schedule(kinds, node_phases, reading_phases, period, 12 * period)
    assert len(kicks) == sum(len(kind.offsets) + len(kind.repeats) for kind in kinds)
    times = np.array([kick.time for kick in kicks])
    assert times[0] >= 12 * period and np.all(np.diff(times) > 0)
    for kick, later in zip(kicks, times[1:]):
        assert (kick.time - 0.3 * period - kick.offset) / period == pytest.approx(
            round((kick.time - 0.3 * period - kick.offset) / period))
        edges = 0.8 * period + period * np.arange(200)
        read = edges[edges > kick.time][:kick.kind.edges]
        assert read[-1] + noisebench.KICK_GAP <= later + 1e-15
    assert end > times[-1]


def test_pulses_carry_each_kick_charge_into_the_plus_node():
    nodes = {node.name: node for node in noisebench.node_table()}
    kind = line_kind()
    kicks = [noisebench.Kick(kind, 0.0, 0.5e-15, 20e-9), noisebench.Kick(kind, 0.0, 1e-15, 30e-9)]
    text, sources = noisebench.pulse_lines(kicks, nodes)
    assert sources == ["gkick0"]
    shape = next(line for line in text.splitlines() if line.startswith("vkickshape0"))
    values = [float(word) for word in shape.split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    area = float(np.sum(np.diff(times) * (levels[1:] + levels[:-1]) / 2))
    assert area == pytest.approx(1.5e-15)
    # a transconductance from the minus node into the plus node
    assert "gkick0 tap2n tap2p kickshape0 0 1" in text


def test_every_table_node_has_one_kick_kind_that_reaches_its_reading():
    nodes = noisebench.node_table()
    by_name = {node.name: node for node in nodes}
    for node in nodes:
        noisebench.kind_of(node)
    assert {noisebench.kind_of(node).name for node in nodes} == {kind.name for kind in noisebench.ALL_KINDS}
    assert noisebench.kind_of(by_name["stage3_gate"]).name == "gate resistors"
    assert noisebench.kind_of(by_name["interpolator0_late_gate"]).name == "interpolator gates"
    weights = {kind.name: noisebench.kick_weight(kind, by_name) for kind in noisebench.KICK_KINDS}
    assert set(weights.values()) == {1.0}
    with pytest.raises(NoiseBenchError, match="does not reach"):
        noisebench.kick_weight(noisebench.KickKind("x", "stage4", ("clk_sample1",), 1e-15, (0.0,), r"x"), by_name)


PERIOD = 1 / 622e6
VDD = 1.71


def clock(time, rising, shifts):
    """A sine clock that rises through vdd/2 at rising + shifts, each shift held from the trough
    before its edge to the next trough, where a step of the phase leaves no trace."""
    troughs = np.asarray(rising) - PERIOD / 4
    shift = np.zeros_like(time)
    for trough, value in zip(troughs, shifts):
        shift[time >= trough] = value
    return VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (time - rising[0] - shift) / PERIOD)


def synthetic_runs(kicks, moves, lose_edge=False):
    """Reference and kicked data of a run whose readings rise at 0.3 T into each period and
    whose kicked node crosses zero rising at 0.1 T, with each reading's edges moved by `moves`."""
    periods = noisebench.KICK_SETTLE_PERIODS + 12
    time = np.arange(0, periods * PERIOD, 2e-12)
    rising = (np.arange(periods) + 0.3) * PERIOD
    reference = {"time": time, "kicked0": np.sin(2 * np.pi * (time / PERIOD - 0.1))}
    kicked = {"time": time, "kicked0": reference["kicked0"]}
    for name in noisebench.READINGS:
        key = noisebench.reading_key(name)
        reference[key] = clock(time, rising, np.zeros(periods))
        kicked[key] = clock(time, rising, moves.get(name, np.zeros(periods)))
    if lose_edge:
        key = noisebench.reading_key("clk_sample1")
        held = (time > rising[-3] - PERIOD / 4) & (time < rising[-3] + 3 * PERIOD / 4)
        kicked[key] = np.where(held, 0.0, kicked[key])
    return reference, kicked


def test_read_kicks_gives_back_known_shifts_and_fails_on_a_lost_edge():
    settle = noisebench.KICK_SETTLE_PERIODS
    kind = noisebench.KickKind("line stages", "stage2", ("clk_sample1",), 0.5e-15, (-100e-12, 0.0), r"stage\d",
                               quiet=("ref_c",))
    # kicks just before the node's crossings of periods settle + 2 and settle + 5
    times = [(settle + 2.1) * PERIOD - 100e-12, (settle + 5.1) * PERIOD]
    kicks = [noisebench.Kick(kind, offset, kind.charge, time) for offset, time in zip(kind.offsets, times)]
    moves = np.zeros(settle + 12)
    moves[settle + 2] = 1.5e-12
    moves[settle + 5] = -0.8e-12
    reference, kicked = synthetic_runs(kicks, {"clk_sample1": moves})
    node = {node.name: node for node in noisebench.node_table()}["stage2"]
    readings, residual, counts = noisebench.read_kicks(kicks, reference, kicked, [node], VDD, PERIOD)
    reading = readings["line stages"]
    assert reading.phases == pytest.approx([-100e-12, 0.0], abs=0.05e-12)
    assert reading.sensitivities[:, 0] == pytest.approx([1.5e-12 / 0.5e-15, -0.8e-12 / 0.5e-15], rel=2e-3)
    assert np.max(np.abs(residual)) < 1e-16
    assert counts["clk_sample1"] >= settle + 10
    reference, kicked = synthetic_runs(kicks, {"clk_sample1": moves}, lose_edge=True)
    with pytest.raises(noise.NoiseError, match="lost or added"):
        noisebench.read_kicks(kicks, reference, kicked, [node], VDD, PERIOD)


def test_kick_data_must_reach_the_last_period_in_both_runs(tmp_path):
    names = [noisebench.reading_key("clk_sample1")]
    periods = 4
    time = np.linspace(0, periods * PERIOD, 500)

    def write(name, stop):
        rows = "\n".join(f"{t:.10e} {0.5:.4f}" for t in time[time <= stop])
        (tmp_path / name).write_text(f"time {names[0]}\n{rows}\n")

    log = f"{noisebench.MARK} end"
    write(noisebench.KICK_REFERENCE_DATA, periods * PERIOD)
    with pytest.raises(NoiseBenchError, match="no such"):
        noisebench.read_kick_data(tmp_path, log, names, periods)
    write(noisebench.KICK_DATA, (periods - 0.5) * PERIOD)
    with pytest.raises(NoiseBenchError):
        noisebench.read_kick_data(tmp_path, log, names, periods)
    write(noisebench.KICK_DATA, periods * PERIOD)
    with pytest.raises(NoiseBenchError, match="end mark"):
        noisebench.read_kick_data(tmp_path, "", names, periods)
    reference, kicked = noisebench.read_kick_data(tmp_path, log, names, periods)
    assert kicked["time"][-1] == pytest.approx(periods * PERIOD)


def test_ring_schedule_puts_one_kick_of_each_kind_in_each_slot():
    kinds = noisebench.RING_KINDS
    node_phases = {kind.node: (0.1 + 0.15 * index) * PERIOD for index, kind in enumerate(kinds)}
    start = noisebench.KICK_SETTLE_PERIODS * PERIOD
    kicks, starts, end = noisebench.ring_schedule(kinds, node_phases, PERIOD, start)
    slots = max(len(kind.offsets) for kind in kinds)
    assert len(kicks) == sum(len(kind.offsets) for kind in kinds)
    assert starts.size == slots and end == pytest.approx(start + slots * noisebench.RING_SLOT_PERIODS * PERIOD)
    times = np.array([kick.time for kick in kicks])
    assert np.all(np.diff(times) > 0)
    for kick in kicks:
        slot = kick.kind.offsets.index(kick.offset)
        assert starts[slot] <= kick.time < starts[slot] + PERIOD
        phase = (kick.time - node_phases[kick.kind.node] - kick.offset) / PERIOD
        assert phase == pytest.approx(round(phase))


def test_detector_pairs_take_the_nearest_ref_c_edge_and_fail_on_a_skip():
    ref = (np.arange(10) + 0.70) * PERIOD
    fb = (np.arange(1, 9) + 0.69) * PERIOD
    ref_index, fb_index = noisebench.detector_pairs(ref, fb)
    assert list(ref_index) == list(range(1, 9)) and list(fb_index) == list(range(8))
    with pytest.raises(NoiseBenchError, match="skip"):
        noisebench.detector_pairs(ref, np.delete(fb, 3))
    with pytest.raises(NoiseBenchError, match="too few"):
        noisebench.detector_pairs(ref[:1], fb)


def test_ring_sequences_read_every_edge_of_the_slot_and_fail_on_a_short_slot_or_a_lost_edge():
    times = (np.arange(80) + 0.3) * PERIOD
    shifts = np.zeros(80)
    shifts[11:11 + 28] = 2e-12 * 0.8 ** np.arange(28)
    rows = noisebench.ring_sequences([10.5 * PERIOD], [0.5e-15], times, shifts, [40 * PERIOD], 28, 50e-12)
    assert rows.shape == (1, 28)
    assert rows[0] == pytest.approx(4e3 * 0.8 ** np.arange(28))
    with pytest.raises(NoiseBenchError, match="fewer than 28 edges"):
        noisebench.ring_sequences([10.5 * PERIOD], [0.5e-15], times, shifts, [30 * PERIOD], 28, 50e-12)
    with pytest.raises(NoiseBenchError, match="fewer than 28 edges"):
        noisebench.ring_sequences([60.5 * PERIOD], [0.5e-15], times, shifts, [math.inf], 28, 50e-12)
    shifts[20] = PERIOD / 2
    with pytest.raises(NoiseBenchError, match="lost or added"):
        noisebench.ring_sequences([10.5 * PERIOD], [0.5e-15], times, shifts, [40 * PERIOD], 28, 50e-12)


RING_PERIODS = noisebench.KICK_SETTLE_PERIODS + 2 * noisebench.RING_SLOT_PERIODS + 2


def ring_runs(moves, lose_edge=False):
    """Reference and kicked data of a ring run whose readings rise at 0.3 T and whose kicked
    node crosses zero rising at 0.1 T, with each reading's edges moved by `moves`."""
    time = np.arange(0, RING_PERIODS * PERIOD, 2e-12)
    rising = (np.arange(RING_PERIODS) + 0.3) * PERIOD
    node = np.sin(2 * np.pi * (time / PERIOD - 0.1))
    reference, kicked = {"time": time, "kicked0": node}, {"time": time, "kicked0": node}
    for name in noisebench.READINGS:
        key = noisebench.reading_key(name)
        reference[key] = clock(time, rising, np.zeros(RING_PERIODS))
        kicked[key] = clock(time, rising, moves.get(name, np.zeros(RING_PERIODS)))
    if lose_edge:
        key = noisebench.reading_key("clk_sample1")
        held = (time > rising[-20] - PERIOD / 4) & (time < rising[-20] + 3 * PERIOD / 4)
        kicked[key] = np.where(held, 0.0, kicked[key])
    return reference, kicked


def test_ring_figures_give_back_a_known_ring_and_its_jitter(tmp_path):
    settle, slot = noisebench.KICK_SETTLE_PERIODS, noisebench.RING_SLOT_PERIODS
    kind = noisebench.RingKind("line stages", "stage2", 0.5e-15, (-100e-12, 50e-12), r"stage\d")
    nodes = noisebench.node_table()
    by_name = {node.name: node for node in nodes}
    kicks, starts, end = noisebench.ring_schedule([kind], {"stage2": 0.1 * PERIOD}, PERIOD, settle * PERIOD)
    bounds = np.append(starts, end)
    # each kick moves the output's next edges by g0 0.7^l and the PFD's by half of that
    first = {-100e-12: 3e3, 50e-12: 1e3}
    output, detector = np.zeros(RING_PERIODS), np.zeros(RING_PERIODS)
    for kick in kicks:
        edge = int(np.searchsorted((np.arange(RING_PERIODS) + 0.3) * PERIOD, kick.time))
        ring = first[kick.offset] * kick.charge * 0.7 ** np.arange(slot - 4)
        output[edge:edge + slot - 4] += ring
        detector[edge:edge + slot - 4] += ring / 2
    reference, kicked = ring_runs({"clk_sample1": output, "fb_c": detector})
    _, double = ring_runs({"clk_sample1": 2 * output, "fb_c": 2 * detector})
    runs = (("single", {"line stages": 1.0}, ("clk_sample0",)), ("double", {"line stages": 2.0}, ()))
    stationary = {"stage2": 0.5e-24}
    densities = {"line stages": [2.5e-23, 2.5e-23]}
    rows, ratios, report = noisebench.ring_figures(tmp_path, kicks, bounds, reference,
                                                   {"single": kicked, "double": double}, [by_name["stage2"]], nodes,
                                                   stationary, densities, VDD, runs, (kind,))
    row = rows[0]
    edges = 0.7 ** np.arange(noisebench.RING_EDGES)
    expected_output = np.outer([3e3, 1e3], edges)
    response = noise.KickResponse([-100e-12, 50e-12], expected_output, expected_output / 2, 2.5e-23, PERIOD)
    kicked_white = noisebench.band_white(noise.Source("stage2", response=response), noisebench.OUTPUTS[1])
    still = noisebench.band_white(noisebench.sources_for(by_name["stage2"], noisebench.OUTPUTS[1], 0.5e-24, 0.0),
                                  noisebench.OUTPUTS[1])
    assert row["peak_g_ps_per_fc"] == pytest.approx(3.0, rel=2e-3)
    assert row["output_jitter_kicks_ps"] == pytest.approx(math.sqrt(kicked_white) * 1e12, rel=5e-3)
    assert ratios["line stages"] == pytest.approx(kicked_white / still, rel=1e-2)
    # 0.7^l stays above 5 % of the first edge for nine edges
    assert row["output_edges_moved"] == 9
    assert row["linearity_at_2x"] == pytest.approx(1.0, abs=2e-3)
    assert report["ring_residual_rms_ps"] < 1e-3 and report["ring_same_steps_before_kicks"]
    assert (tmp_path / noisebench.RING_TABLE).is_file()
    _, lost = ring_runs({"clk_sample1": output, "fb_c": detector}, lose_edge=True)
    with pytest.raises(noise.NoiseError, match="lost or added"):
        noisebench.ring_figures(tmp_path, kicks, bounds, reference, {"single": lost, "double": double},
                                [by_name["stage2"]], nodes, stationary, densities, VDD, runs, (kind,))


def test_ring_data_must_be_there_and_reach_the_last_period(tmp_path):
    nodes = [node for node in noisebench.node_table() if node.name == "stage2"]
    names = list(noisebench.ring_vectors(nodes))
    periods = 4
    time = np.linspace(0, periods * PERIOD, 500)

    def write(stop):
        rows = "\n".join(" ".join([f"{t:.10e}"] + ["0.5"] * len(names)) for t in time[time <= stop])
        (tmp_path / noisebench.ring_data("stages")).write_text(f"time {' '.join(names)}\n{rows}\n")

    with pytest.raises(NoiseBenchError, match="no such"):
        noisebench.load_ring_data(tmp_path, "stages", nodes, periods)
    write((periods - 0.5) * PERIOD)
    with pytest.raises(NoiseBenchError):
        noisebench.load_ring_data(tmp_path, "stages", nodes, periods)
    write(periods * PERIOD)
    data = noisebench.load_ring_data(tmp_path, "stages", nodes, periods)
    assert data["time"][-1] == pytest.approx(periods * PERIOD)
