# Sizing of CI's parallel line samples from cores and memory
import importlib.util
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / ".ci" / "line_jobs.py"
spec = importlib.util.spec_from_file_location("line_jobs", SCRIPT)
line_jobs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line_jobs)

GIB = 1024


def meminfo(available_kb):
    return (f"MemTotal:       24679748 kB\nMemFree:        20000000 kB\n"
            f"MemAvailable:   {available_kb} kB\nBuffers:          100000 kB\n")


def test_eight_cores_and_23_gb():
    # 13200 MiB kept for three loops and five other runs, 10352 MiB left: six samples
    assert line_jobs.reserved_mib(8) == 13200
    assert line_jobs.line_jobs(8, 23 * GIB) == 6


def test_two_cores_and_23_gb_are_held_to_the_cores():
    assert line_jobs.reserved_mib(2) == 4800
    assert line_jobs.line_jobs(2, 23 * GIB) == 2


def test_eight_cores_and_8_gb_keep_one():
    assert line_jobs.line_jobs(8, 8 * GIB) == 1


def test_memory_boundary():
    assert line_jobs.line_jobs(8, 13200 + 6 * 1600) == 6
    assert line_jobs.line_jobs(8, 13200 + 6 * 1600 - 1) == 5
    assert line_jobs.line_jobs(4, 8400 + 2 * 1600) == 2
    assert line_jobs.line_jobs(1, 2400 + 1600) == 1


def test_no_cores_or_memory_fails():
    with pytest.raises(ValueError):
        line_jobs.line_jobs(0, 23 * GIB)
    with pytest.raises(ValueError):
        line_jobs.line_jobs(8, 0)


def test_meminfo_is_read_in_kb():
    assert line_jobs.available_mib(meminfo(23 * GIB * 1024)) == 23 * GIB
    assert line_jobs.available_mib(meminfo(1024 * 1500 + 1023)) == 1500


@pytest.mark.parametrize("text", [
    "",
    "MemTotal:       24679748 kB\nMemFree:        20000000 kB\n",
    "MemAvailable:   \n",
    "MemAvailable:   2367 MB\n",
    "MemAvailable:   23x67 kB\n",
    "MemTotal:       24679748 kB\nMemAvail",
])
def test_garbled_meminfo_fails(text):
    with pytest.raises(ValueError):
        line_jobs.available_mib(text)


def run_script(tmp_path, cores, text):
    path = tmp_path / "meminfo"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), cores, str(path)], capture_output=True, text=True)


def test_script_prints_the_choice(tmp_path):
    done = run_script(tmp_path, "8", meminfo(23 * GIB * 1024))
    assert done.returncode == 0
    assert done.stdout == "6\n"
    assert "6 of 8 cores" in done.stderr


def test_script_fails_on_garbled_meminfo_or_cores(tmp_path):
    done = run_script(tmp_path, "8", "MemAvailable: lots\n")
    assert done.returncode == 1 and done.stdout == ""
    done = run_script(tmp_path, "", meminfo(23 * GIB * 1024))
    assert done.returncode == 1 and done.stdout == ""
