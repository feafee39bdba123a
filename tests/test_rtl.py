import subprocess

import pytest

from kaytap import rtl

ANALOG_OUTPUTS = {"band": 2, "pump_code": 2, "preset": 1, "hold": 1, "pfd_en": 1, "line_en": 1,
                  "outside_clear": 1, "search": 1, "clock_stop": 1, "pi_code0": 4, "pi_code1": 4, "pi_code2": 4, "pi_code3": 4,
                  "locked": 1, "fail": 1, "reg_rdata": 8}
INPUTS = {"clk_div": 1, "rst_n": 1, "standby": 1, "vctl_high": 1, "vctl_low": 1, "early": 1, "outside": 1,
          "harmonic": 1, "reg_addr": 4, "reg_wdata": 8, "reg_we": 1}


@pytest.fixture(scope="module")
def synthesis(tmp_path_factory):
    return rtl.synthesise(rtl.sources(), rtl.TOP, tmp_path_factory.mktemp("yosys"))


def test_logic_synthesises_without_latch(synthesis):
    cells, _ = synthesis
    assert rtl.latches(cells) == {}
    flops = sum(count for name, count in cells.items() if "DFF" in name)
    assert flops > 50


def test_logic_ports_match_the_top_level(synthesis):
    _, ports = synthesis
    expected = {name: ("output", width) for name, width in ANALOG_OUTPUTS.items()}
    expected.update({name: ("input", width) for name, width in INPUTS.items()})
    assert ports == expected


def test_latch_check_finds_a_latch(tmp_path):
    source = tmp_path / "leaky.sv"
    source.write_text("module leaky (input logic en, input logic d, output logic q);\n"
                      "  always_latch if (en) q = d;\nendmodule\n")
    cells, _ = rtl.synthesise([source], "leaky", tmp_path / "work")
    assert rtl.latches(cells)


def test_yosys_error_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken (input logic a, output logic b);\n  assign b = c;\nendmodule\n")
    with pytest.raises(subprocess.CalledProcessError):
        rtl.synthesise([source], "broken", tmp_path / "work")


def test_missing_tool_raises(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(RuntimeError):
        rtl.tool("yosys")


def test_timing_constants_are_read():
    values = rtl.timing()
    assert values["SETTLE_CYCLES"] == 50
    assert values["LOCK_CYCLES"] == 16
    assert set(values) == set(rtl.TIMING_NAMES)


def test_timing_without_a_constant_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "kaytap_pkg.sv").write_text("package kaytap_pkg;\n  localparam int LOCK_CYCLES = 16;\n"
                                                   "endpackage\n")
    with pytest.raises(ValueError):
        rtl.timing(tmp_path)
