"""Source list of the logic and helpers for the tools that read it."""

import os
import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "kaytap_logic"

# Icarus needs the package first
FILES = ("kaytap_pkg.sv", "sync2.sv", "reset_sync.sv", "lock_detect.sv", "sequencer.sv", "registers.sv",
         "kaytap_logic.sv")

TIMING_NAMES = ("PRESET_CYCLES", "SETTLE_CYCLES", "LOCK_CYCLES", "LOSS_READS", "EXIT_CYCLES",
                "HOLD_RELEASE_CYCLES", "READ_CYCLES")


def sources(root=ROOT):
    paths = [Path(root) / "rtl" / name for name in FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError("missing RTL: " + ", ".join(missing))
    return paths


def tool(name):
    """Path of a tool on PATH; a missing tool is an error, never a skip."""
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def tool_environment():
    # abc inside yosys can hang with a long TMPDIR
    environment = dict(os.environ)
    environment["TMPDIR"] = "/tmp"
    return environment


def timing(root=ROOT):
    """The timing constants of kaytap_pkg, by name."""
    text = (Path(root) / "rtl" / "kaytap_pkg.sv").read_text()
    values = {}
    for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text):
        values[name] = int(value)
    missing = [name for name in TIMING_NAMES if name not in values]
    if missing:
        raise ValueError("kaytap_pkg lacks " + ", ".join(missing))
    return {name: values[name] for name in TIMING_NAMES}


def synthesise(paths, top, work, time_limit_s=600):
    """Cell counts of a yosys synth through read_slang; a yosys error raises."""
    import json
    import subprocess

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{top}.json"
    script = (f"read_slang {' '.join(str(path) for path in paths)}; synth -top {top}; check -assert; "
              f"write_json {netlist}")
    subprocess.run([tool("yosys"), "-q", "-l", str(work / "yosys.log"), "-p", script], check=True,
                   timeout=time_limit_s, env=tool_environment(), stdout=subprocess.DEVNULL)
    design = json.loads(netlist.read_text())
    if top not in design.get("modules", {}):
        raise ValueError(f"yosys wrote no module {top}")
    cells = {}
    for cell in design["modules"][top]["cells"].values():
        cells[cell["type"]] = cells.get(cell["type"], 0) + 1
    ports = design["modules"][top]["ports"]
    return cells, {name: (port["direction"], len(port["bits"])) for name, port in ports.items()}


def latches(cells):
    return {name: count for name, count in cells.items()
            if name == "$dlatch" or name.startswith("$_DLATCH_") or name.startswith("$_DLATCHSR_")
            or name == "$dlatchsr"}
