"""The noise bench's readings: noise totals, slopes, the node table and the log's marks."""

import math

import numpy as np
import pytest

from kaytap import noisebench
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
