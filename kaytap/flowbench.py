"""Flow bench: the logic through the stock OpenROAD flow, with violations, slack and power read from its reports."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from kaytap import rtl

SCRIPT = rtl.ROOT / "flow" / "run.sh"
STEP_FOLDER = Path("sky130hd") / rtl.TOP / "base"
TIMED_CORNERS = ("slow", "fast")
TIME_LIMIT_S = 1800

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def routing(route_log, drc_report, antenna_report):
    """Detailed-route DRC and antenna violations of the routed design, each read twice where the tools allow."""
    log = Path(route_log).read_text()
    drc_text = Path(drc_report).read_text()
    antenna_text = Path(antenna_report).read_text()

    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.M)
    if not counts:
        raise ValueError(f"{route_log} gives no final count of routing violations")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", log, re.M):
        raise ValueError(f"{route_log} does not reach the end of detailed routing")
    if not re.search(r"^Elapsed time: ", log, re.M):
        raise ValueError(f"{route_log} ends before its step did")
    drc = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != drc:
        raise ValueError(f"{drc_report} lists {listed} violations where the route log counts {drc}")

    # check_antennas runs last in the step, after any repair
    tail = log[log.rindex("Number of violations ="):]
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", tail, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", tail, re.M)
    if not nets or not pins:
        raise ValueError(f"{route_log} gives no antenna check after detailed routing")
    antenna_nets, antenna_pins = int(nets[-1]), int(pins[-1])
    if antenna_nets > antenna_pins:
        raise ValueError(f"{route_log} counts more antenna nets than pins")
    if antenna_pins and not antenna_text.strip():
        raise ValueError(f"{antenna_report} is empty where the route log counts {antenna_pins} antenna violations")
    return {"drc": drc, "antenna_nets": antenna_nets, "antenna_pins": antenna_pins}


def timing(text, corner):
    """(worst setup slack, worst hold slack) in ns from a report of flow/report.tcl at one corner."""
    lines = text.rstrip().splitlines()
    if not lines or lines[-1].strip() != "end of report":
        raise ValueError(f"the {corner} timing report is cut short")
    if not re.search(rf"^corner {corner} \S+\.lib$", text, re.M):
        raise ValueError(f"the timing report is not of the {corner} corner")

    worst = {"max": None, "min": None}
    paths = re.split(r"^Startpoint: ", text, flags=re.M)[1:]
    for path in paths:
        kind = re.findall(r"^Path Type: (max|min)$", path, re.M)
        slack = re.findall(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", path, re.M)
        if len(kind) != 1 or len(slack) != 1:
            raise ValueError(f"a path of the {corner} timing report has no single type and slack")
        value, verdict = float(slack[0][0]), slack[0][1]
        if (value < 0) != (verdict == "VIOLATED"):
            raise ValueError(f"a slack of {value} ns in the {corner} report is marked {verdict}")
        if worst[kind[0]] is None or value < worst[kind[0]]:
            worst[kind[0]] = value
    if worst["max"] is None or worst["min"] is None:
        raise ValueError(f"the {corner} timing report lacks setup or hold paths")
    return worst["max"], worst["min"]


def worst_slack(slacks):
    """The worst setup and hold slack over corners, with the corner of each: {corner: (setup, hold)}."""
    missing = [corner for corner in TIMED_CORNERS if corner not in slacks]
    if missing:
        raise ValueError("no timing at " + ", ".join(missing))
    setup = min(TIMED_CORNERS, key=lambda corner: slacks[corner][0])
    hold = min(TIMED_CORNERS, key=lambda corner: slacks[corner][1])
    return (slacks[setup][0], setup), (slacks[hold][1], hold)


def _power_total(text, name):
    section = re.search(rf"^power {name}$(.*?)(?=^power |^end of report$)", text, re.M | re.S)
    if section is None:
        raise ValueError(f"the power report has no {name} section")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$",
                      section.group(1), re.M)
    if len(rows) != 1:
        raise ValueError(f"the {name} power has no single total row")
    internal, switching, leakage, total = map(float, rows[0])
    if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-15):
        raise ValueError(f"the {name} power's parts do not add up to its total")
    return internal, switching, leakage, total


def power(text):
    """Area, cells and the typical power in W from the typical report of flow/report.tcl."""
    lines = text.rstrip().splitlines()
    if not lines or lines[-1].strip() != "end of report":
        raise ValueError("the power report is cut short")
    library = re.findall(r"^corner typical (\S+)\.lib$", text, re.M)
    if len(library) != 1:
        raise ValueError("the power report names no typical Liberty file")
    corner = re.fullmatch(r"sky130_fd_sc_hd__(\w+)", library[0])
    if corner is None:
        raise ValueError(f"{library[0]} is not a sky130_fd_sc_hd Liberty file")

    area = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$", text, re.M)
    if len(area) != 1:
        raise ValueError("the power report has no design area")
    usage = dict((name.strip(), int(count)) for name, count in
                 re.findall(r"^  ([A-Za-z][A-Za-z .-]*?)\s+(\d+)\s+" + NUMBER + "$", text, re.M))
    if "Total" not in usage:
        raise ValueError("the power report has no cell usage total")
    physical = usage.get("Fill cell", 0) + usage.get("Tap cell", 0)
    if sum(count for name, count in usage.items() if name != "Total") != usage["Total"]:
        raise ValueError("the cell usage rows do not add up to their total")

    standby = _power_total(text, "standby")
    active = _power_total(text, "active")
    if standby[0] or standby[1]:
        raise ValueError("the standby power still has internal or switching power, so the clock was not stopped")
    if active[3] <= standby[3]:
        raise ValueError("the active power is not above the standby power")
    return {"corner": corner.group(1), "area_um2": float(area[0][0]), "utilisation_pct": float(area[0][1]),
            "cells": usage["Total"] - physical, "standby_w": standby[3], "active_w": active[3]}


def read(work):
    """Every figure of a finished run in WORK."""
    work = Path(work)
    logs = work / "logs" / STEP_FOLDER
    reports = work / "reports" / STEP_FOLDER
    figures = {"routing": routing(logs / "5_2_route.log", reports / "5_route_drc.rpt",
                                  reports / "drt_antennas.log")}
    figures["slack"] = {corner: timing((work / f"kaytap_{corner}.rpt").read_text(), corner)
                        for corner in TIMED_CORNERS}
    figures["power"] = power((work / "kaytap_typical.rpt").read_text())
    return figures


def power_file(figures, run_name):
    power_figures = figures["power"]
    return ("# Generated by make flow (kaytap/flowbench.py) from the routed logic, not edited by hand\n"
            f"standby_uw = {power_figures['standby_w'] * 1e6:.6g}\n"
            f"active_uw = {power_figures['active_w'] * 1e6:.6g}\n"
            f'run = "{run_name}"\n'
            f'corner = "{power_figures["corner"]}"\n')


def run(work, script=SCRIPT):
    for name in ("make", "yosys", "openroad"):
        rtl.tool(name)
    subprocess.run(["bash", str(script), str(work)], check=True, timeout=TIME_LIMIT_S,
                   env=rtl.tool_environment())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--power-file", help="write the typical power figures here")
    args = parser.parse_args(argv)

    # Run by signoff with no corner: the header must still be there
    header = os.environ.get("SIGNOFF_HEADER")
    if header is not None and not Path(header).is_file():
        print(f"flow: SIGNOFF_HEADER {header} is missing", file=sys.stderr)
        return 2
    work = Path(args.dir or os.environ.get("SIGNOFF_DIR") or rtl.ROOT / "build" / "flow").resolve()

    start = time.monotonic()
    try:
        run(work)
        figures = read(work)
        (setup, setup_corner), (hold, hold_corner) = worst_slack(figures["slack"])
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"flow: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    routed = figures["routing"]
    for corner, (corner_setup, corner_hold) in figures["slack"].items():
        print(f"note {corner}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
    print(f"note worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"drc_violations = {routed['drc']}")
    print(f"antenna_violations = {routed['antenna_pins']}")
    print(f"violations = {routed['drc'] + routed['antenna_pins']}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    power_figures = figures["power"]
    print(f"cells = {power_figures['cells']}")
    print(f"area_um2 = {power_figures['area_um2']:.0f}")
    print(f"utilisation_pct = {power_figures['utilisation_pct']:.0f}")
    print(f"standby_uw = {power_figures['standby_w'] * 1e6:.4g}")
    print(f"active_uw = {power_figures['active_w'] * 1e6:.4g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {wall:.1f}")

    if args.power_file:
        Path(args.power_file).write_text(power_file(figures, work.name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
