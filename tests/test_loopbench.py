import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_bench(tmp_path, deck, header=".param vdd=1.8 line_offset=12p\n", drop=(), extra=()):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* no cells in the stand-in\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                    "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
    for name in drop:
        environment.pop(name)
    done = subprocess.run([sys.executable, "-m", "kaytap.loopbench", "--deck", str(deck), "--cycles", "80",
                           "--start-point", str(CASES / "start_point.sp"), *extra], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def test_standin_line_of_known_offset(tmp_path):
    done, figures = run_bench(tmp_path, CASES / "loop_standin.sp")
    assert done.returncode == 0, done.stderr
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(12, abs=0.3)
    assert figures["initial_error_ps"] == pytest.approx(12, abs=0.3)
    assert figures["initial_vctl_v"] == pytest.approx(0.9)
    assert figures["output_spacing_ps"] == pytest.approx(6, abs=0.3)
    assert figures["settle_cycles"] == 0
    assert figures["power_mw"] == pytest.approx(18, rel=1e-3)
    assert figures["cycles"] == 80
    assert figures["cpu_s"] > 0
    assert figures["total_cpu_s"] == figures["cpu_s"]
    assert "model_error_pct" not in figures
    assert "first cycles' errors (ps): 12.1 12.1" in done.stderr
    rows = (tmp_path / "run" / "loop_cycles.csv").read_text().splitlines()
    assert rows[1] == "cycle,time_ns,error_ps,vctl_v,delay_error_ps"
    assert len(rows) == 82
    errors = [float(row.split(",")[2]) for row in rows[2:]]
    assert min(errors) == pytest.approx(12, abs=0.5)
    assert max(errors) == pytest.approx(12, abs=0.5)
    delays = [float(row.split(",")[4]) for row in rows[2:] if row.split(",")[4]]
    assert len(delays) >= 78
    assert min(delays) == pytest.approx(12, abs=0.5) and max(delays) == pytest.approx(12, abs=0.5)


def test_standin_early_line_is_not_locked(tmp_path):
    done, figures = run_bench(tmp_path, CASES / "loop_standin.sp", header=".param vdd=1.8 line_offset=-80p\n")
    assert done.returncode == 0, done.stderr
    assert figures["locked"] == 0
    assert figures["phase_error_ps"] == pytest.approx(80, abs=0.3)


def test_other_reference_frequency(tmp_path):
    done, figures = run_bench(tmp_path, CASES / "loop_standin.sp", extra=["--frequency", "795e6"])
    assert done.returncode == 0, done.stderr
    assert figures["phase_error_ps"] == pytest.approx(12, abs=0.3)
    assert figures["output_spacing_ps"] == pytest.approx(6, abs=0.3)
    assert figures["cycles"] == 80


def test_reference_source_is_a_steady_clock():
    from kaytap.ngspice import Reference

    reference = Reference(cycles=10)
    edges = reference.rising_edges()
    assert edges[2] == pytest.approx(3 * reference.period)
    assert edges[-1] == pytest.approx(10 * reference.period)
    assert reference.period == pytest.approx(1.6077e-9, rel=1e-4)
    assert reference.stop_time == pytest.approx(11 * reference.period)
    points = reference.pwl_points(1.8)
    assert [time for time, _ in points] == sorted(time for time, _ in points)


@pytest.mark.parametrize("frequency, step", [(622e6, 20e-12), (1e9, 12.5e-12), (800e6, 15.625e-12), (450e6, 20e-12)])
def test_maximum_step_follows_the_period(frequency, step):
    from kaytap.ngspice import Reference

    reference = Reference(frequency=frequency, cycles=4)
    assert reference.max_step == pytest.approx(step, rel=1e-9)
    written = re.search(r"loop_max_step=(\S+)", reference.source(1.8)).group(1)
    assert float(written) == pytest.approx(step, rel=1e-6)


@pytest.mark.parametrize("frequency, step", [(622e6, 10e-12), (1e9, 6.25e-12), (800e6, 7.8125e-12), (450e6, 10e-12)])
def test_closed_loop_steps_at_half_the_model_step(frequency, step):
    from kaytap.ngspice import LOOP_MAX_STEP, LOOP_STEPS_PER_PERIOD, Reference

    reference = Reference(frequency=frequency, cycles=4, steps_per_period=LOOP_STEPS_PER_PERIOD,
                          step_ceiling=LOOP_MAX_STEP)
    assert reference.max_step == pytest.approx(step, rel=1e-9)
    assert Reference(frequency=frequency, cycles=4).max_step == pytest.approx(2 * step, rel=1e-9)


def test_closed_run_writes_the_loop_step(tmp_path):
    done, _ = run_bench(tmp_path, CASES / "loop_standin.sp")
    assert done.returncode == 0, done.stderr
    written = re.search(r"loop_max_step=(\S+)", (tmp_path / "run" / "ref.pwl.sp").read_text()).group(1)
    assert float(written) == pytest.approx(10e-12, rel=1e-6)


def test_ngspice_error_fails_the_bench(tmp_path):
    done, figures = run_bench(tmp_path, CASES / "loop_error.sp")
    assert done.returncode != 0
    assert "ngspice reported" in done.stderr
    assert not figures


def test_missing_environment_fails(tmp_path):
    done, figures = run_bench(tmp_path, CASES / "loop_standin.sp", drop=["SIGNOFF_NETLIST"])
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr
    assert not figures


def test_missing_deck_fails(tmp_path):
    done, figures = run_bench(tmp_path, tmp_path / "absent.sp")
    assert done.returncode != 0
    assert not figures


@pytest.mark.parametrize("change, message", [
    (("tran $&loop_tstep $&loop_tstop", "tran $&loop_tstep 100n"), "stops"),
    (("wrdata loop.dat", "* wrdata loop.dat"), "no such waveform"),
    ((" clk_sample3\n.endc", "\n.endc"), "clk_sample3"),
    (("set num_threads=1", "set num_threads=1\necho Note: Transient op started"), "transient operating point"),
], ids=["truncated run", "missing data", "missing clock", "operating point fallback"])
def test_broken_run_fails(tmp_path, change, message):
    deck = tmp_path / "broken.sp"
    deck.write_text((CASES / "loop_standin.sp").read_text().replace(*change))
    done, figures = run_bench(tmp_path, deck)
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures


def test_swapped_clock_reads_as_a_large_spacing_error(tmp_path):
    deck = tmp_path / "swapped.sp"
    deck.write_text((CASES / "loop_standin.sp").read_text().replace("td={loop_period/4}", "td={3*loop_period/4}"))
    done, figures = run_bench(tmp_path, deck)
    assert done.returncode == 0, done.stderr
    assert figures["output_spacing_ps"] > 300


def test_start_check():
    from kaytap.loopbench import check_start
    from kaytap.ngspice import BenchError

    check_start({"initial_vctl_v": 0.902, "initial_error_ps": 48.0}, 0.9)
    with pytest.raises(BenchError, match="vctl"):
        check_start({"initial_vctl_v": 0.0, "initial_error_ps": 48.0}, 0.9)
    assert check_start({"initial_vctl_v": 0.902, "initial_error_ps": 48.0}, 0.9) is None
    for error in (5632.0, 10.0, -48.0):
        assert "from lock" in check_start({"initial_vctl_v": 0.9, "initial_error_ps": error}, 0.9)



def run_standin(tmp_path, monkeypatch, extra=()):
    """Runs the loop bench on the stand-in deck as signoff would at tt, and returns its exit code."""
    from kaytap import loopbench

    (tmp_path / "header.spice").write_text(".param vdd=1.8 line_offset=50p\n")
    (tmp_path / "cells.spice").write_text("* no cells in the stand-in\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    return loopbench.main(["--deck", str(CASES / "loop_standin.sp"), "--cycles", "80", *extra])

def test_model_hook_sets_the_start_and_prints_the_comparison(tmp_path, monkeypatch, capsys):
    from types import SimpleNamespace

    from kaytap import loopbench

    half = loopbench.Reference().period / 2
    # delay falls 1 ps a mV, so the start (50 ps slow) sits at 0.9 V, where the stand-in holds vctl
    band = SimpleNamespace(vctl_v=(0.7, 1.0), delay_s=(half + 250e-12, half - 50e-12))
    calls = []

    def measure_and_fit(values, folder, timeout):
        calls.append(("fit", values["SIGNOFF_CORNER"]))
        return SimpleNamespace(bands=(band, None)), {"cpu_s": 12.5}

    def model_error_pct(parameters, errors, band):
        calls.append(("compare", len(errors), round(errors[0] * 1e12), band))
        return 3.25

    monkeypatch.setattr(loopbench, "modelbench", SimpleNamespace(measure_and_fit=measure_and_fit))
    monkeypatch.setattr(loopbench, "model", SimpleNamespace(model_error_pct=model_error_pct))
    assert run_standin(tmp_path, monkeypatch) == 0
    printed = capsys.readouterr().out
    assert "model_error_pct = 3.2500" in printed
    assert "start_vctl_v = 0.9000" in printed
    assert "model_cpu_s = 12.50" in printed
    assert "start_cpu_s" not in printed
    assert calls[0] == ("fit", "tt")
    assert calls[1][0] == "compare" and calls[1][2] == 50 and calls[1][3] == 0
    assert 76 - loopbench.ARM_CYCLES <= calls[1][1] <= 80 - loopbench.ARM_CYCLES


def test_missing_model_prints_no_comparison(monkeypatch):
    from types import SimpleNamespace

    from kaytap import loopbench

    monkeypatch.setattr(loopbench, "model", None)
    assert "not present" in loopbench.model_missing()
    monkeypatch.setattr(loopbench, "model", SimpleNamespace())
    monkeypatch.setattr(loopbench, "modelbench", SimpleNamespace(measure_and_fit=None))
    assert "model.model_error_pct" in loopbench.model_missing()


def test_own_body_drops_supplied_lines_and_resolves_bench_includes(tmp_path):
    from kaytap import ngspice

    (tmp_path / "drivers.sp").write_text("* drivers\n")
    body = ("\n.lib /opt/pdk/x.lib tt\n.include ../spice/bias_core.sp\n.param vdd=1.8\n"
            ".include drivers.sp\n.include ref.pwl.sp\n.param vstart=0.8\nxa a b c\n")
    text = ngspice.own_body(body, tmp_path)
    assert ".lib" not in text and "bias_core" not in text and "vdd=1.8" not in text
    assert f'.include "{(tmp_path / "drivers.sp").resolve()}"' in text
    # a file of the run folder stays relative
    assert ".include ref.pwl.sp" in text
    assert ".param vstart=0.8" in text and "xa a b c" in text


def test_failed_comparison_keeps_the_run_figures(tmp_path, monkeypatch, capsys):
    from types import SimpleNamespace

    from kaytap import loopbench

    class ModelError(ValueError):
        pass

    half = loopbench.Reference().period / 2
    band = SimpleNamespace(vctl_v=(0.7, 1.0), delay_s=(half + 250e-12, half - 50e-12))

    def measure_and_fit(values, folder, timeout):
        return SimpleNamespace(bands=(band, None)), {"cpu_s": 12.5}

    def model_error_pct(parameters, errors, band):
        raise ModelError("the error still moves 70.7 ps over the last 16 cycles")

    monkeypatch.setattr(loopbench, "modelbench", SimpleNamespace(measure_and_fit=measure_and_fit))
    monkeypatch.setattr(loopbench, "model", SimpleNamespace(model_error_pct=model_error_pct, ModelError=ModelError))
    assert run_standin(tmp_path, monkeypatch) == 0
    captured = capsys.readouterr()
    assert "model_error_pct" not in captured.out
    assert "phase_error_ps = " in captured.out and "locked = " in captured.out
    assert "model_error_pct not printed, the error still moves" in captured.err


class ModelError(ValueError):
    pass


def fit_that_raises(monkeypatch, error, find_start):
    """Stand-in model parts whose fit raises error, with find_start as the own search."""
    from types import SimpleNamespace

    from kaytap import loopbench

    def measure_and_fit(values, folder, timeout):
        raise error

    def model_error_pct(parameters, errors, band):
        raise AssertionError("no comparison without a fit")

    monkeypatch.setattr(loopbench, "modelbench", SimpleNamespace(measure_and_fit=measure_and_fit))
    monkeypatch.setattr(loopbench, "model", SimpleNamespace(model_error_pct=model_error_pct, ModelError=ModelError))
    monkeypatch.setattr(loopbench, "find_start", find_start)


def test_fault_in_the_fit_code_fails_the_bench(tmp_path, monkeypatch, capsys):
    # only the fit's own failures fall back on the search; any other error ends the run
    def find_start(values, folder, timeout, reference):
        raise AssertionError("no fallback on a fault in the code")

    fit_that_raises(monkeypatch, ValueError("operands could not be broadcast together"), find_start)
    assert run_standin(tmp_path, monkeypatch) == 1
    assert "operands could not be broadcast" in capsys.readouterr().err


def test_failed_fit_falls_back_on_the_own_search(tmp_path, monkeypatch, capsys):
    from kaytap import loopbench

    searched = []

    def find_start(values, folder, timeout, reference):
        searched.append(reference)
        return 0, 0.9, 0.95, 7.0

    fit_that_raises(monkeypatch, loopbench.BenchError("coarse curves: no band reaches 803.9 ps between the monitor's "
                                                      "trips"), find_start)
    assert run_standin(tmp_path, monkeypatch, ["--frequency", "700e6", "--duty", "0.48"]) == 0
    assert [(reference.frequency, reference.duty) for reference in searched] == [(700e6, 0.48)]
    captured = capsys.readouterr()
    assert "start_cpu_s = 7.00" in captured.out and "model_cpu_s" not in captured.out
    assert "model_error_pct" not in captured.out and "phase_error_ps = " in captured.out
    assert "the model's fit gave no start (coarse curves" in captured.err


def band_delay(at_middle, slope=1e-9, middle=0.855):
    """Open-loop delay of a band, falling by slope (s/V) through at_middle at vctl middle."""
    return lambda vctl: at_middle + slope * (middle - vctl)


def start_search(tmp_path, monkeypatch, delays, frequency=622e6, files=4):
    """Runs find_start on stand-in band files: band b's tap 4 follows tap 0 by delays[b](vctl),
    and stays flat where delays[b] is None. The stand-in takes the period from ref.pwl.sp and
    ramps vctl as the start deck does. Returns find_start's answer and the period it was run at."""
    from kaytap import loopbench

    def simulate(deck, timeout):
        text = (deck.parent / "ref.pwl.sp").read_text()
        period = float(re.search(r"loop_period=(\S+)", text).group(1))
        stop = float(re.search(r"loop_tstop=(\S+)", text).group(1))
        time = np.arange(0, stop + period / 200, period / 100)
        control = np.interp(time, [0, 15 * period, stop], [1.08, 1.08, 0.63])
        tap0 = 0.3 * np.sin(2 * np.pi * time / period)
        for band in range(files):
            if delays[band] is None:
                tap4 = np.zeros_like(time)
            else:
                tap4 = 0.3 * np.sin(2 * np.pi * (time - delays[band](control)) / period)
            columns = np.column_stack([time, 0.9 + tap0 / 2, 0.9 - tap0 / 2, 0.9 + tap4 / 2, 0.9 - tap4 / 2, control])
            np.savetxt(deck.parent / f"start_band{band}.dat", columns, header="time tap0p tap0n tap4p tap4n control",
                       comments="")
        return "", 1.5

    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    values = {"SIGNOFF_VDD": 1.8, "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt"}
    monkeypatch.setattr(loopbench, "simulate", simulate)
    found = loopbench.find_start(values, tmp_path, 60, loopbench.Reference(frequency=frequency))
    text = (tmp_path / "ref.pwl.sp").read_text()
    return found, float(re.search(r"loop_period=(\S+)", text).group(1))


# band 0 holds 804 ps at the window's middle, band 2 holds 1111 ps there, and band 1 reads 1.2
# times band 0; band 3 passes no edge to tap 4
BANDS_OF_THE_SEARCH = (band_delay(804e-12), band_delay(965e-12, 1.2e-9), band_delay(1111e-12, 1.2e-9), None)


@pytest.mark.parametrize("frequency, band", [(622e6, 0), (450e6, 2)])
def test_start_search_runs_at_the_run_frequency(tmp_path, monkeypatch, capsys, frequency, band):
    (found_band, start_vctl, lock_vctl, cpu), period = start_search(tmp_path, monkeypatch, BANDS_OF_THE_SEARCH,
                                                                    frequency)
    assert period == pytest.approx(1 / frequency, rel=1e-6)
    assert found_band == band
    assert lock_vctl == pytest.approx(0.855, abs=0.02)
    # 50 ps slow of lock lies 50 mV (band 0) or 42 mV (band 2) below it
    assert lock_vctl - start_vctl == pytest.approx(50e-3 if band == 0 else 50e-3 / 1.2, abs=5e-3)
    assert cpu == 1.5
    assert "leaves out band 3 (tap 4 rising: 0 edges" in capsys.readouterr().err


def test_start_search_fails_where_no_band_serves(tmp_path, monkeypatch):
    from kaytap.start import StartError

    with pytest.raises(StartError, match="no band reaches"):
        start_search(tmp_path, monkeypatch, (None, None, BANDS_OF_THE_SEARCH[2], None))


def test_start_search_fails_on_a_missing_band_file(tmp_path, monkeypatch):
    from kaytap.waveforms import WaveformError

    with pytest.raises(WaveformError, match="start_band3.dat: no such waveform file"):
        start_search(tmp_path, monkeypatch, BANDS_OF_THE_SEARCH, files=3)


def loop_data(offset, control=lambda time: np.full(time.shape, 0.9), current=10e-3, cycles=80, frequency=622e6):
    """Columns of loop.dat for a line offset seconds slow of lock (fast where negative), with
    vctl from control(time), idd current and the sampling clocks a quarter period apart."""
    period = 1 / frequency
    time = np.arange(0, (cycles + 1) * period, period / 200)
    tap0 = 0.3 * np.sin(2 * np.pi * time / period)
    tap4 = 0.3 * np.sin(2 * np.pi * (time - period / 2 - offset) / period)
    data = {"time": time, "tap0p": 0.9 + tap0 / 2, "tap0n": 0.9 - tap0 / 2, "tap4p": 0.9 + tap4 / 2,
            "tap4n": 0.9 - tap4 / 2, "vdd": np.full(time.shape, 1.8), "idd": np.full(time.shape, current),
            "vctl": control(time)}
    for index in range(4):
        data[f"clk_sample{index}"] = 0.9 + 0.9 * np.sin(2 * np.pi * (time - index * period / 4) / period)
    return data


@pytest.mark.parametrize("offset", [12e-12, -12e-12])
def test_measure_keeps_the_sign_of_the_start_error(offset):
    from kaytap import loopbench

    figures, *_ = loopbench.measure(loop_data(offset), loopbench.Reference(cycles=80), 1.8)
    assert figures["initial_error_ps"] == pytest.approx(offset * 1e12, abs=0.3)
    assert figures["phase_error_ps"] == pytest.approx(12, abs=0.3)
    assert figures["power_mw"] == pytest.approx(18, rel=1e-3)
    assert figures["locked"] == 1


def test_flat_errors_with_a_moving_vctl_do_not_read_locked():
    from kaytap import loop, loopbench

    period = 1 / 622e6
    # vctl falls 0.25 mV a cycle while the error stays flat, as where the line cannot follow vctl
    ramp = lambda time: 0.9 - 0.25e-3 * time / period
    figures, _, errors, control, _ = loopbench.measure(loop_data(3e-12, ramp), loopbench.Reference(cycles=80), 1.8)
    assert loop.locked(errors) == 1
    assert figures["vctl_drift_mv"] == pytest.approx(4.75, abs=0.3)
    assert figures["locked"] == 0


def test_negative_supply_power_is_refused():
    from kaytap import loopbench

    with pytest.raises(loopbench.BenchError, match="negative supply power"):
        loopbench.measure(loop_data(12e-12, current=-10e-3), loopbench.Reference(cycles=80), 1.8)


def test_run_length_follows_the_corner():
    from kaytap import loopbench

    assert loopbench.run_cycles("ff") == loopbench.run_cycles("tt") == 130
    assert loopbench.run_cycles("ss") == 150
    assert loopbench.run_cycles("ss_cold") == loopbench.RUN_CYCLES == 170
    assert loopbench.run_cycles("ff", 80) == 80
    assert loopbench.run_cycles("tt", 200) == 200
