# Known answers for the tap capacitance summary of layout/tap_caps.py
import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "tap_caps", pathlib.Path(__file__).resolve().parents[1] / "layout" / "tap_caps.py")
tap_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap_caps)


def deck(tmp_path, cards):
    nets = []
    for tap in range(5):
        name = "xdummy3" if tap == 0 else f"xstage{tap}"
        nets += [f"tap{tap}p", f"tap{tap}n", f"{name}_gp", f"{name}_gn", f"{name}_tail"]
    lines = ["* test deck", "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"]
    lines += [f"Cw{i} {net} vss 1e-15" for i, net in enumerate(nets)]
    lines += [f"Ct{i} {a} {b} {value}" for i, (a, b, value) in enumerate(cards)]
    path = tmp_path / "deck.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tap_two_figures(tmp_path):
    path = deck(tmp_path, [("tap2p", "tap2n", "3e-15"), ("tap2n", "tap2p", "1e-15"),
                           ("tap2p", "xstage3_gp", "7e-15"), ("tap2p", "xbank2_b1p", "2e-15"),
                           ("xstage2_gp", "tap2n", "0.5e-15"), ("xstage2_gp", "tap1p", "8e-15"),
                           ("tap2n", "xbank2_b1p", "4e-15")])
    figures = tap_caps.tap_figures(*tap_caps.read_caps(path), 2)
    # one to vss, 4 to tap n, 7 beside the next coupling cap, 2 on its own bank plate
    assert figures["tap p"] == pytest.approx(14.0)
    assert figures["p wire"] == pytest.approx(5.0)
    # the p bank plate is not n's own, so it stays in n's wire figure
    assert figures["tap n"] == pytest.approx(9.5)
    assert figures["n wire"] == pytest.approx(9.5)
    assert figures["p-n"] == pytest.approx(4.0)
    assert figures["gp-outn"] == pytest.approx(0.5)
    assert figures["gn-outp"] == pytest.approx(0.0)
    # the input coupling cap's side is left out of the gate figure
    assert figures["gp"] == pytest.approx(1.5)
    assert figures["tail"] == pytest.approx(1.0)


def test_tap_zero_and_four_names(tmp_path):
    path = deck(tmp_path, [("tap0n", "xstage1_gn", "6e-15"), ("tap4n", "xend_gn", "6e-15"),
                           ("xdummy3_gn", "pre2n", "5e-15")])
    totals, pairs = tap_caps.read_caps(path)
    assert tap_caps.tap_figures(totals, pairs, 0)["n wire"] == pytest.approx(1.0)
    assert tap_caps.tap_figures(totals, pairs, 4)["n wire"] == pytest.approx(1.0)
    assert tap_caps.tap_figures(totals, pairs, 0)["gn"] == pytest.approx(1.0)


def test_bad_decks_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        tap_caps.read_caps(tmp_path / "missing.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        tap_caps.read_caps(empty)
    for card in ("C1 tap0p vss", "C1 tap0p vss 1.0fF", "C1 tap0p vss 1e-15 extra"):
        bad = tmp_path / "bad.spice"
        bad.write_text(card + "\n")
        with pytest.raises(ValueError):
            tap_caps.read_caps(bad)
    cut = deck(tmp_path, [])
    text = cut.read_text().replace("xstage4_tail", "xstage4_tall")
    cut.write_text(text)
    with pytest.raises(KeyError):
        tap_caps.tap_figures(*tap_caps.read_caps(cut), 4)
