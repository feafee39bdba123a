"""Icarus reset test of the logic: prints unknown_bits, the output bits seen as X or Z."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from kaytap import rtl

BENCH = rtl.ROOT / "tests" / "reset" / "reset_tb.sv"
TIME_LIMIT_S = 120


def parse(log):
    """unknown_bits and the sample count from the testbench's log."""
    samples = re.findall(r"^sample \S+ at \d+ ps: (\d+) unknown, outputs ([01xzXZ]+)$", log, re.M)
    unknown = re.findall(r"^unknown_bits = (\d+)$", log, re.M)
    count = re.findall(r"^samples = (\d+)$", log, re.M)
    if len(unknown) != 1 or len(count) != 1:
        raise ValueError("the reset testbench printed no single unknown_bits and samples line")
    if int(count[0]) != len(samples) or not samples:
        raise ValueError(f"the reset testbench reported {count[0]} samples but printed {len(samples)}")
    seen = max(int(value) for value, _ in samples)
    if int(unknown[0]) < seen:
        raise ValueError("unknown_bits is below the unknown bits of a single sample")
    return int(unknown[0]), len(samples)


def run(work, bench=BENCH, root=rtl.ROOT):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    compile_command = [rtl.tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_tb", "-o", str(image),
                       *map(str, rtl.sources(root)), str(bench)]
    subprocess.run(compile_command, check=True, timeout=TIME_LIMIT_S)
    result = subprocess.run([rtl.tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                            check=True, timeout=TIME_LIMIT_S)
    (work / "reset_tb.log").write_text(result.stdout)
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR, else build/reset)")
    args = parser.parse_args(argv)

    # Run by signoff with no corner: the header must still be there
    header = os.environ.get("SIGNOFF_HEADER")
    if header is not None and not Path(header).is_file():
        print(f"reset: SIGNOFF_HEADER {header} is missing", file=sys.stderr)
        return 2
    work = args.dir or os.environ.get("SIGNOFF_DIR") or str(rtl.ROOT / "build" / "reset")

    try:
        log = run(work)
        unknown, samples = parse(log)
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 2

    for line in log.splitlines():
        if line.startswith("sample "):
            print(line)
    print(f"samples = {samples}")
    print(f"unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
