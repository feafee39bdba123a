import shutil
import subprocess

import pytest

from kaytap import resetbench, rtl

FAULT = rtl.ROOT / "tests" / "faults" / "reset_pump_code.patch"

LOG = """sample assert at 2000 ps: 0 unknown, outputs 0101
sample reset at 10000 ps: 0 unknown, outputs 0101
sample run at 20000 ps: 0 unknown, outputs 0110
samples = 3
unknown_bits = 0
"""


def test_parse_clean_log():
    assert resetbench.parse(LOG) == (0, 3)


def test_parse_counts_unknowns():
    log = LOG.replace("0 unknown, outputs 0110", "2 unknown, outputs 0xz0").replace("unknown_bits = 0",
                                                                                   "unknown_bits = 2")
    assert resetbench.parse(log) == (2, 3)


@pytest.mark.parametrize("broken", [
    LOG.replace("unknown_bits = 0\n", ""),
    LOG.replace("samples = 3", "samples = 4"),
    LOG.replace("0 unknown, outputs 0110", "2 unknown, outputs 0xz0"),
    LOG.splitlines()[0],
    "",
])
def test_parse_refuses_truncated_or_garbled_logs(broken):
    with pytest.raises(ValueError):
        resetbench.parse(broken)


def test_clean_logic_has_no_unknown_bit(tmp_path):
    unknown, samples = resetbench.parse(resetbench.run(tmp_path))
    assert unknown == 0
    assert samples >= 10


def test_a_flop_without_reset_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(rtl.ROOT / "rtl", copy / "rtl")
    subprocess.run([rtl.tool("patch"), "--batch", "--forward", "-p1", "-d", str(copy), "-i", str(FAULT)], check=True,
                   capture_output=True, timeout=60)
    assert (copy / "rtl" / "registers.sv").read_text() != (rtl.ROOT / "rtl" / "registers.sv").read_text()
    unknown, _ = resetbench.parse(resetbench.run(tmp_path / "work", root=copy))
    assert unknown >= 4


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(RuntimeError):
        resetbench.run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert resetbench.main([]) != 0
