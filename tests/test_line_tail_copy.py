# The line bench's copy of stage 2's tail against the tail in the line's schematic
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "line.sp"
LINE = ROOT / "spice" / "delay_line.sp"
COPY = "xtailcopy"
PROBE = "btailcopy"
SIZES = {"w", "l", "ad", "as", "pd", "ps"}


@dataclass
class Card:
    name: str
    nodes: list
    model: str
    params: dict


def read_netlist(text):
    """Top-level cards and subcircuits (name: (ports, cards)) of a netlist, control blocks left out."""
    lines = []
    control = False
    for raw in text.lower().splitlines():
        line = re.split(r";| \$ ", raw)[0].strip()
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    top, subckts, scope = [], {}, None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            scope = []
            subckts[tokens[1]] = ([token for token in tokens[2:] if "=" not in token], scope)
        elif tokens[0] == ".ends":
            scope = None
        elif not tokens[0].startswith("."):
            positional = [token for token in tokens if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens if "=" in token)
            (top if scope is None else scope).append(Card(tokens[0], positional[1:-1], positional[-1], params))
    return top, subckts


def find(cards, name):
    found = [card for card in cards if card.name == name]
    if len(found) != 1:
        raise ValueError(f"{len(found)} cards named {name}")
    return found[0]


def tail_and_copy(bench_text, line_text):
    """The device under the probe of the bench's B source and the bench's copy, with the bench nets of the tail's nodes."""
    bench, _ = read_netlist(bench_text)
    _, subckts = read_netlist(line_text)
    probe = re.fullmatch(r"v\(([\w.]+)\)", find(bench, PROBE).params.get("v", ""))
    if probe is None:
        raise ValueError(f"{PROBE} probes no node")
    *instances, node = probe[1].split(".")

    cards, nets = bench, {}
    for instance in instances:
        card = find(cards, instance)
        ports, cards = subckts[card.model]
        nets = dict(zip(ports, [nets.get(net, net) for net in card.nodes]))
    tails = [card for card in cards if card.nodes[:1] == [node] and "nfet" in card.model]
    if len(tails) != 1:
        raise ValueError(f"{len(tails)} nfets with their drain on {probe[1]}")
    tail = tails[0]
    return tail, find(bench, COPY), [nets.get(net, net) for net in tail.nodes]


def differences(bench_text, line_text):
    tail, copy, tail_nets = tail_and_copy(bench_text, line_text)
    found = []
    if copy.model != tail.model:
        found.append(f"model {copy.model} against {tail.model}")
    for key in sorted(set(copy.params) | set(tail.params)):
        if copy.params.get(key) != tail.params.get(key):
            found.append(f"{key}={copy.params.get(key)} against {tail.params.get(key)}")
    if not SIZES <= set(tail.params):
        found.append(f"the tail lacks {sorted(SIZES - set(tail.params))}")
    if copy.nodes[1:] != tail_nets[1:]:
        found.append(f"gate, source and body on {copy.nodes[1:]} against {tail_nets[1:]}")
    return found


def test_copy_matches_stage_2_tail():
    assert differences(BENCH.read_text(), LINE.read_text()) == []


def test_copy_reads_stage_2():
    tail, copy, nets = tail_and_copy(BENCH.read_text(), LINE.read_text())
    assert nets[1:] == ["vbn", "0", "0"]
    assert copy.nodes == ["tailcopy", "vbn", "0", "0"]
    assert tail.params["w"] == copy.params["w"]


@pytest.mark.parametrize("where, old, new", [
    ("line", "xm6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 ", "xm6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=72 "),
    ("line", "xm6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56", "xm6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=20.88"),
    ("bench", "tailcopy vbn 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.5", "tailcopy vbn 0 0 sky130_fd_pr__nfet_01v8 w=64 l=1"),
    ("bench", "tailcopy vbn 0 0 sky130_fd_pr__nfet_01v8", "tailcopy vbn 0 0 sky130_fd_pr__nfet_03v3_nvt"),
    ("bench", "tailcopy vbn 0 0 sky130", "tailcopy vctl 0 0 sky130"),
])
def test_a_stale_copy_is_found(where, old, new):
    bench, line = BENCH.read_text(), LINE.read_text()
    if where == "line":
        assert line.count(old) == 1
        line = line.replace(old, new)
    else:
        assert bench.count(old) == 1
        bench = bench.replace(old, new)
    assert differences(bench, line)


@pytest.mark.parametrize("old, new", [("xtailcopy tailcopy", "xtail tailcopy"), ("v=v(xdl.xstage2.tail)", "v=1"),
                                      ("v=v(xdl.xstage2.tail)", "v=v(xdl.xstage9.tail)")])
def test_a_missing_copy_or_probe_fails(old, new):
    bench = BENCH.read_text()
    assert bench.count(old) == 1
    with pytest.raises((ValueError, KeyError)):
        differences(bench.replace(old, new), LINE.read_text())
