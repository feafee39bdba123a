"""Number of line mismatch samples that CI runs side by side, from the machine's cores and memory."""

import re
import sys

# Memory in MiB. A taps sample of the extracted line holds about 1.26 GB, and a sample is given
# 1.6 GB so that the flow bench and the peaks of the other runs keep a margin. signoff/kaytap.toml
# runs one bench a core beside it: up to three loop runs of up to 2.4 GB each and the others
# (model, line, pi and the rest) of about 1.2 GB each, most of it the kit's models. Eight
# samples beside them ran a machine of 23.5 GB out of memory, six did not.
SAMPLE_MIB = 1600
LOOP_RUNS = 3
LOOP_MIB = 2400
OTHER_RUN_MIB = 1200


def available_mib(meminfo):
    """MemAvailable of a /proc/meminfo text, in MiB."""
    match = re.search(r"^MemAvailable:\s+(\d+)\s+kB\s*$", meminfo, re.MULTILINE)
    if not match:
        raise ValueError("the meminfo text has no MemAvailable line in kB")
    return int(match.group(1)) // 1024


def reserved_mib(cores):
    """Memory of signoff/kaytap.toml's runs, one a core, the loop runs among them."""
    loops = min(LOOP_RUNS, cores)
    return loops * LOOP_MIB + (cores - loops) * OTHER_RUN_MIB


def line_jobs(cores, available):
    """Samples at a time: no more than the cores, nor than the memory left beside the other
    configuration's runs allows, and at least one."""
    if cores < 1:
        raise ValueError(f"{cores} cores")
    if available < 1:
        raise ValueError(f"{available} MiB of memory available")
    return max(1, min(cores, (available - reserved_mib(cores)) // SAMPLE_MIB))


def main(argv):
    if len(argv) not in (2, 3):
        raise ValueError("usage: line_jobs.py CORES [MEMINFO]")
    cores = int(argv[1])
    with open(argv[2] if len(argv) == 3 else "/proc/meminfo") as meminfo:
        available = available_mib(meminfo.read())
    jobs = line_jobs(cores, available)
    print(f"line samples at a time: {jobs} of {cores} cores, {available} MiB available, "
          f"{reserved_mib(cores)} MiB kept for signoff/kaytap.toml", file=sys.stderr)
    print(jobs)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"line_jobs: {error}", file=sys.stderr)
        sys.exit(1)
