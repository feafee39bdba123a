# Known answers for the tap capacitance summary of layout/tap_caps.py
import importlib.util
import pathlib
import subprocess
import sys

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
    lines = ["* test deck", ".subckt delay_line a b", "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"]
    lines += [f"Cw{i} {net} vss 1e-15" for i, net in enumerate(nets)]
    lines += [f"Ct{i} {a} {b} {value}" for i, (a, b, value) in enumerate(cards)]
    lines += [".ends delay_line"]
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


CASE = pathlib.Path(__file__).resolve().parent / "cases" / "tap_caps_small.spice"
SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "tap_caps.py"

# tap 0's figures in fF; the case scales every card of tap k by k + 1
TAP0 = {"tap p": 13.45, "p wire": 5.45, "tap n": 17.0, "n wire": 7.0, "p-n": 1.0, "gp-outn": 0.5,
        "gn-outp": 0.25, "gp-outp": 0.2, "gn-outn": 0.1, "gp": 2.95, "gn": 1.6, "tail": 3.25}


def test_main_reads_the_small_extraction(capsys):
    rows = tap_caps.main(CASE)
    assert len(rows) == 5
    for tap, row in enumerate(rows):
        assert row == pytest.approx({key: (tap + 1) * value for key, value in TAP0.items()}, rel=1e-9)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[:3] == ["tap", "tap", "p"]
    assert lines[3].split() == ["2", "40.35", "16.35", "51.00", "21.00", "3.00", "1.50", "0.75", "0.60", "0.30",
                                "8.85", "4.80", "9.75"]


def cut(tmp_path, keep):
    path = tmp_path / "cut.spice"
    path.write_text(keep(CASE.read_text()))
    return path


@pytest.mark.parametrize("keep, error", [
    # a card cut after its second net
    (lambda text: text[:text.index("Cw81 xstage4_gp xstage4_tail") + len("Cw81 xstage4_gp xstage4_tail")], ValueError),
    # a value with a unit that the float reading can't take
    (lambda text: text.replace("Cw40 xbank2_b2n tap2n 9e-15", "Cw40 xbank2_b2n tap2n 9f"), ValueError),
    # the deck ends before tap 4's stage
    (lambda text: text[:text.index("Cw66 ")], ValueError),
    # the deck ends after a whole card
    (lambda text: text[:text.index("Cw81 ")], ValueError),
    # every card there, tap 4's stage named otherwise
    (lambda text: text.replace("xstage4_tail", "xstage4_tall"), KeyError),
    # devices but no capacitor card
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Cw")), ValueError),
])
def test_main_fails_on_a_garbled_or_cut_extraction(tmp_path, keep, error):
    with pytest.raises(error):
        tap_caps.main(cut(tmp_path, keep))


def test_main_fails_on_a_missing_extraction(tmp_path):
    with pytest.raises(FileNotFoundError):
        tap_caps.main(tmp_path / "missing.spice")


def test_command_exit_codes(tmp_path):
    good = subprocess.run([sys.executable, str(SCRIPT), str(CASE)], capture_output=True, text=True)
    assert good.returncode == 0 and "40.35" in good.stdout
    bad = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "missing.spice")], capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == ""
