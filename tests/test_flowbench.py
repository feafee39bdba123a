import shutil
import tomllib

import pytest

from kaytap import flowbench, rtl

CASES = rtl.ROOT / "tests" / "cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
SLOW = (CASES / "flow_slow.rpt").read_text()
FAST = (CASES / "flow_fast.rpt").read_text()
TYPICAL = (CASES / "flow_typical.rpt").read_text()


def write_routing(folder, log=ROUTE_LOG, drc="", antenna=""):
    folder.mkdir(parents=True, exist_ok=True)
    paths = folder / "5_2_route.log", folder / "5_route_drc.rpt", folder / "drt_antennas.log"
    for path, text in zip(paths, (log, drc, antenna)):
        if text is not None:
            path.write_text(text)
    return paths


def write_run(work):
    logs = work / "logs" / flowbench.STEP_FOLDER
    reports = work / "reports" / flowbench.STEP_FOLDER
    write_routing(logs)
    reports.mkdir(parents=True)
    for name in ("5_route_drc.rpt", "drt_antennas.log"):
        shutil.move(logs / name, reports / name)
    (work / "kaytap_slow.rpt").write_text(SLOW)
    (work / "kaytap_fast.rpt").write_text(FAST)
    (work / "kaytap_typical.rpt").write_text(TYPICAL)


# Routing

def test_clean_route(tmp_path):
    assert flowbench.routing(*write_routing(tmp_path)) == {"drc": 0, "antenna_nets": 0, "antenna_pins": 0}


def test_route_violations_are_counted(tmp_path):
    log = (ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
           .replace("Found 0 net violations.", "Found 1 net violations.")
           .replace("Found 0 pin violations.", "Found 3 pin violations."))
    paths = write_routing(tmp_path, log=log, drc=DRC, antenna="net12 PAR violation\n")
    assert flowbench.routing(*paths) == {"drc": 2, "antenna_nets": 1, "antenna_pins": 3}


@pytest.mark.parametrize("log, drc, antenna", [
    (ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2."), "", ""),
    (ROUTE_LOG, DRC, ""),
    (ROUTE_LOG.replace("Found 0 pin violations.", "Found 2 pin violations."), "", ""),
    (ROUTE_LOG.replace("[INFO DRT-0199]   Number of violations = 0.\n", ""), "", ""),
    (ROUTE_LOG.replace("[INFO ANT-0001] Found 0 pin violations.\n", ""), "", ""),
    (ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = none."), "", ""),
    (ROUTE_LOG[:ROUTE_LOG.index("[INFO DRT-0198]")], "", ""),
    (ROUTE_LOG[:ROUTE_LOG.index("Elapsed time")], "", ""),
    ("", "", ""),
])
def test_route_garbled_or_truncated_fails(tmp_path, log, drc, antenna):
    with pytest.raises(ValueError):
        flowbench.routing(*write_routing(tmp_path, log=log, drc=drc, antenna=antenna))


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_route_missing_report_fails(tmp_path, missing):
    texts = [ROUTE_LOG, "", ""]
    texts[missing] = None
    with pytest.raises(OSError):
        flowbench.routing(*write_routing(tmp_path, *texts))


# Timing

def test_timing_known_slack():
    assert flowbench.timing(SLOW, "slow") == (1.929, 0.353)
    assert flowbench.timing(FAST, "fast") == (3.214, 0.127)


def test_timing_worst_path_in_either_order():
    head, *paths = SLOW.removesuffix("end of report\n").split("Startpoint: ")
    backwards = head + "".join("Startpoint: " + path for path in reversed(paths)) + "end of report\n"
    assert flowbench.timing(backwards, "slow") == (1.929, 0.353)


def test_timing_negative_slack():
    violated = SLOW.replace("1.929   slack (MET)", "-0.250   slack (VIOLATED)")
    assert flowbench.timing(violated, "slow") == (-0.25, 0.353)


@pytest.mark.parametrize("broken", [
    SLOW.replace("1.929   slack (MET)", "-1.929   slack (MET)"),
    SLOW.replace("0.353   slack (MET)", "0.353   slack (VIOLATED)"),
    SLOW.replace("1.929   slack (MET)", "1.9x9   slack (MET)"),
    SLOW.replace("Path Type: max\n", ""),
    SLOW.replace("Path Type: min", "Path Type: max"),
    SLOW[:SLOW.index("0.666   slack")],
    SLOW.removesuffix("end of report\n"),
    SLOW.replace("corner slow", "corner fast"),
    "corner slow sky130_fd_sc_hd__ss_100C_1v60.lib\nNo paths found.\nend of report\n",
    "",
])
def test_timing_garbled_or_truncated_fails(broken):
    with pytest.raises(ValueError):
        flowbench.timing(broken, "slow")


def test_worst_slack_slow_worse_and_fast_worse():
    assert flowbench.worst_slack({"slow": (1.0, 0.3), "fast": (2.0, 0.2)}) == ((1.0, "slow"), (0.2, "fast"))
    assert flowbench.worst_slack({"slow": (2.0, 0.2), "fast": (1.0, 0.3)}) == ((1.0, "fast"), (0.2, "slow"))


def test_worst_slack_needs_both_corners():
    with pytest.raises(ValueError):
        flowbench.worst_slack({"slow": (1.0, 0.3)})


# Power and area

def test_power_known_answer():
    figures = flowbench.power(TYPICAL)
    assert figures["corner"] == "tt_025C_1v80"
    assert figures["cells"] == 472
    assert figures["area_um2"] == 5181
    assert figures["utilisation_pct"] == 50
    assert figures["standby_w"] == pytest.approx(2.1976e-9, rel=1e-6)
    assert figures["active_w"] == pytest.approx(1.3465e-3, rel=1e-6)


@pytest.mark.parametrize("broken", [
    TYPICAL.replace("Total                0.0000e+00 0.0000e+00 2.1976e-09 2.1976e-09",
                    "Total                1.0000e-06 0.0000e+00 2.1976e-09 1.0022e-06"),
    TYPICAL.replace("Total                8.3566e-04 5.1086e-04 2.2604e-09 1.3465e-03",
                    "Total                8.3566e-04 5.1086e-04 2.2604e-09 2.6930e-03"),
    TYPICAL.replace("power standby", "power idle"),
    TYPICAL.replace("Total                8.3566e-04", "Total                8.35x6e-04"),
    TYPICAL.replace("  Total                                  1536", "  Total                                  1537"),
    TYPICAL.replace("Design area 5181 um^2 50% utilization.\n", ""),
    TYPICAL.replace("corner typical sky130_fd_sc_hd__tt_025C_1v80.lib", "corner typical nokit_tt.lib"),
    TYPICAL[:TYPICAL.index("power active")],
    TYPICAL.removesuffix("end of report\n"),
    "",
])
def test_power_garbled_or_truncated_fails(broken):
    with pytest.raises(ValueError):
        flowbench.power(broken)


def test_power_file_keys_and_values():
    text = flowbench.power_file({"power": flowbench.power(TYPICAL)}, "flow-run1")
    assert text.startswith("# Generated by")
    assert tomllib.loads(text) == {"standby_uw": 0.0021976, "active_uw": 1346.5, "run": "flow-run1",
                                   "corner": "tt_025C_1v80"}


# The bench

def test_read_whole_run(tmp_path):
    write_run(tmp_path)
    figures = flowbench.read(tmp_path)
    assert figures["routing"]["drc"] == 0
    assert figures["slack"] == {"slow": (1.929, 0.353), "fast": (3.214, 0.127)}


@pytest.mark.parametrize("name", ["kaytap_slow.rpt", "kaytap_fast.rpt", "kaytap_typical.rpt"])
def test_bench_fails_without_figures_on_a_missing_report(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setattr(flowbench, "run", lambda work: None)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert flowbench.main(["--dir", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_bench_prints_figures_and_power_file(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "flow-case")
    monkeypatch.setattr(flowbench, "run", lambda work: None)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    power_file = tmp_path / "logic_power.toml"
    assert flowbench.main(["--dir", str(tmp_path / "flow-case"), "--power-file", str(power_file)]) == 0
    out = capsys.readouterr().out
    assert "violations = 0\n" in out
    assert "setup_slack_ns = 1.929\n" in out
    assert "hold_slack_ns = 0.127\n" in out
    assert tomllib.loads(power_file.read_text())["run"] == "flow-case"


def test_bench_fails_without_openroad(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert flowbench.main(["--dir", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out
