"""Logic bench: cocotb cases of the RTL closed around the sampled loop model, under Icarus.

Runs every case on the parameter set of each corner and prints each case with its corner and
result, the listed misses with their reasons, then failures, misses and cases over all sets,
and the CPU time.
"""

import argparse
import os
import re
import resource
import shutil
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from kaytap import logicsets, rtl

TESTS = rtl.ROOT / "tests" / "logic"
TEST_MODULE = "logic_cases"
MISSES = TESTS / "known_misses.toml"


def results(path):
    """(name, passed, message) of each case in a cocotb results file."""
    tree = ElementTree.parse(path)
    cases = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError("a case in the results has no name")
        failed = case.find("failure")
        if failed is None:
            failed = case.find("error")
        skipped = case.find("skipped")
        if skipped is not None:
            cases.append((name, False, "skipped"))
        elif failed is not None:
            cases.append((name, False, (failed.get("message") or failed.text or "failed").strip()))
        else:
            cases.append((name, True, ""))
    if not cases:
        raise ValueError("the results hold no case")
    return cases


def summary_count(log):
    """The case count of cocotb's closing summary; a log without one ended early."""
    counts = re.findall(r"\*\* TESTS=(\d+) PASS=\d+ FAIL=\d+ SKIP=\d+ ", log)
    if len(counts) != 1:
        raise ValueError("the simulation log has no single closing summary, so the run ended early")
    return int(counts[0])


def known_misses(path=MISSES):
    """{(corner, case): reason} of the committed list of cases that fail and are not yet mended."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    misses = {}
    for entry in data.get("miss", []):
        corner, case, reason = (entry.get(key) for key in ("corner", "case", "reason"))
        if corner not in logicsets.CORNERS or not isinstance(case, str) or not case.strip():
            raise ValueError(f"{path}: a miss needs a corner of {', '.join(logicsets.CORNERS)} and a case")
        if not isinstance(reason, str) or not reason.strip():
            raise ValueError(f"{path}: the miss {corner} {case} gives no reason")
        if (corner, case) in misses:
            raise ValueError(f"{path}: the miss {corner} {case} is listed twice")
        misses[(corner, case)] = reason.strip()
    return misses


def tally(outcomes, misses):
    """(failures, misses seen, lines to print). A listed case that fails is a miss; any other failure,
    a listed case that passes and a listed case that did not run are failures, so the list stays true."""
    failures, seen, lines = 0, 0, []
    ran = set()
    for corner, cases, _ in outcomes:
        for name, passed, message in cases:
            ran.add((corner, name))
            listed = misses.get((corner, name))
            if passed and listed:
                failures += 1
                lines.append(f"case {corner} {name}: FAIL passes but is listed as a miss")
            elif passed:
                lines.append(f"case {corner} {name}: pass")
            elif listed:
                seen += 1
                lines.append(f"case {corner} {name}: miss {message.splitlines()[0]}")
            else:
                failures += 1
                lines.append(f"case {corner} {name}: FAIL {message.splitlines()[0]}")
    for (corner, name), reason in misses.items():
        if (corner, name) in ran:
            lines.append(f"listed miss {corner} {name}: {reason}")
        else:
            failures += 1
            lines.append(f"listed miss {corner} {name}: FAIL did not run")
    return failures, seen, lines


def run(work, root=rtl.ROOT, cases=None, corner="tt"):
    """Builds and runs the cases in work on the corner's parameter set; returns the results file,
    the notes file and the simulation log."""
    from cocotb_tools.runner import get_runner

    rtl.tool("iverilog")
    rtl.tool("vvp")
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    notes = work / "notes.txt"
    notes.touch()
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in rtl.sources(root)], hdl_toplevel=rtl.TOP, build_dir=work,
                 timescale=("1ps", "1ps"), log_file=work / "build.log")
    python_path = os.pathsep.join([str(Path(root) / "tests" / "logic"), str(root),
                                   os.environ.get("PYTHONPATH", "")])
    results_file = runner.test(test_module=TEST_MODULE, hdl_toplevel=rtl.TOP, build_dir=work,
                               test_dir=Path(root) / "tests" / "logic", results_xml=str(work / "results.xml"),
                               extra_env={"PYTHONPATH": python_path, "KAYTAP_LOGIC_NOTES": str(notes),
                                          "KAYTAP_LOGIC_CORNER": corner},
                               test_filter="|".join(cases) if cases else None, log_file=work / "sim.log", seed=1)
    return Path(results_file), notes, work / "sim.log"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR/logic, else build/logic)")
    parser.add_argument("--case", action="append", help="run the cases whose names match this pattern (may repeat)")
    args = parser.parse_args(argv)

    # Run by signoff with no corner: the header must still be there
    header = os.environ.get("SIGNOFF_HEADER")
    if header is not None and not Path(header).is_file():
        print(f"logic: SIGNOFF_HEADER {header} is missing", file=sys.stderr)
        return 2
    if args.dir:
        work = Path(args.dir)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    else:
        work = rtl.ROOT / "build" / "logic"

    try:
        corners = corner_names(logicsets.read_sets())
        misses = known_misses()
        outcomes = []
        for corner in corners:
            results_file, notes, log = run(work / corner, cases=args.case, corner=corner)
            cases = results(results_file)
            count = summary_count(log.read_text())
            if count != len(cases):
                raise ValueError(f"the simulation at {corner} ran {count} cases but the results hold {len(cases)}")
            outcomes.append((corner, cases, notes.read_text().splitlines()))
    except Exception as error:
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    # A run of chosen cases judges only the listed misses among them
    if args.case:
        ran = {(corner, name) for corner, cases, _ in outcomes for name, _, _ in cases}
        misses = {key: reason for key, reason in misses.items() if key in ran}
    failures, seen, lines = tally(outcomes, misses)
    for line in lines:
        print(line)
    for corner, _, notes in outcomes:
        for line in notes:
            print(f"note {corner} {line}")
    print(f"failures = {failures}")
    print(f"misses = {seen}")
    print(f"cases = {sum(len(cases) for _, cases, _ in outcomes)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


def corner_names(sets):
    """The corners of the parameter sets, which must be exactly tt, ss and ff."""
    if sorted(sets) != sorted(logicsets.CORNERS):
        raise ValueError(f"the cases file has sets {', '.join(sorted(sets))}, not {', '.join(logicsets.CORNERS)}")
    return logicsets.CORNERS


if __name__ == "__main__":
    sys.exit(main())
