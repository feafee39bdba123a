import xml.etree.ElementTree as ElementTree

import pytest

from kaytap import logicbench

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="lock/corner=tt/frequency_mhz=622" classname="logic_cases" file="t.py" lineno="1" time="1.0"/>
    <testcase name="out_of_range/frequency_mhz=150" classname="logic_cases" file="t.py" lineno="2" time="1.0">
      <failure message="fail not seen within 632 ticks"/>
    </testcase>
    <testcase name="register_port" classname="logic_cases" file="t.py" lineno="3" time="1.0"/>
  </testsuite>
</testsuites>
"""


def write(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    return path


def test_results_reads_passes_and_failures(tmp_path):
    cases = logicbench.results(write(tmp_path, RESULTS))
    assert cases == [("lock/corner=tt/frequency_mhz=622", True, ""),
                     ("out_of_range/frequency_mhz=150", False, "fail not seen within 632 ticks"),
                     ("register_port", True, "")]


def test_skipped_and_errored_cases_do_not_pass(tmp_path):
    text = RESULTS.replace('time="1.0"/>\n  </testsuite>', 'time="1.0"><skipped/></testcase>\n  </testsuite>')
    text = text.replace('time="1.0"/>\n    <testcase name="out', 'time="1.0"><error message="crash"/></testcase>\n'
                        '    <testcase name="out')
    cases = logicbench.results(write(tmp_path, text))
    assert [passed for _, passed, _ in cases] == [False, False, False]
    assert cases[0][2] == "crash" and cases[2][2] == "skipped"


def test_results_without_cases_fail(tmp_path):
    with pytest.raises(ValueError):
        logicbench.results(write(tmp_path, "<testsuites><testsuite name='all'/></testsuites>"))


def test_truncated_results_fail(tmp_path):
    with pytest.raises(ElementTree.ParseError):
        logicbench.results(write(tmp_path, RESULTS[:200]))


def test_missing_results_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        logicbench.results(tmp_path / "results.xml")


def test_missing_simulator_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert logicbench.main(["--dir", str(tmp_path / "work")]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_missing_header_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert logicbench.main(["--dir", str(tmp_path / "work")]) != 0


SUMMARY = """     ** logic_cases.register_port    PASS        5627.12           1.38       4073.33  **
     *****************************************************************************************************
     ** TESTS=22 PASS=21 FAIL=1 SKIP=0                         1191735.14         294.59       4045.34  **
"""


def test_summary_count():
    assert logicbench.summary_count(SUMMARY) == 22


@pytest.mark.parametrize("log", ["", SUMMARY.splitlines()[0], SUMMARY + SUMMARY])
def test_log_without_a_single_summary_fails(log):
    with pytest.raises(ValueError):
        logicbench.summary_count(log)


from kaytap import logicsets  # noqa: E402

FIGURES = {"trip_low_v": 0.656, "trip_high_v": 1.049, "search_low_v": 0.695, "search_high_v": 1.010,
           "reset_ps": 119.1, "pump_gain_ua": 217.6, "filter_pf": 4.166, "line_tau_ns": 5.08, "droop_mv": 0.09,
           "dcc_step_ps": 2.5, "dcc_tau_ns": 10.4, "bandwidth_mhz": 4.68, "relock_ns": 117.4,
           **{f"pump_{side}_ua_{code}": 104.4 + 52.2 * code for side in ("up", "dn") for code in range(4)}}
CURVES = """# line readings of bench model
0 622 curve 0.6480 0.6480 835.00 0.10 1.0 2.0
0 622 curve 1.0800 1.0800 519.00 0.10 1.0 2.0
1 622 placing 0.9500 0.9500 760.00 0.10 1.0 2.0
1 622 curve 0.8240 0.8240 840.00 0.10 1.0 2.0
1 622 curve 0.9040 0.9040 770.00 0.10 1.0 2.0
1 622 fixed 0.6480 - - - tap 4 swings 20 mV pp
1 622 fixed 0.6480 0.6480 1200.00 0.10 1.0 2.0
1 622 fixed 1.0800 1.0800 740.00 0.10 1.0 2.0
2 320 fixed 0.6480 0.6480 1720.00 0.10 1.0 2.0
2 320 fixed 1.0800 1.0800 1430.00 0.10 1.0 2.0
3 240 fixed 0.6480 0.6480 2345.00 0.10 1.0 2.0
3 240 fixed 0.8550 0.8550 2250.00 0.10 1.0 2.0
"""


def model_folder(tmp_path, name, corner="tt", vdd=1.8, temperature=27.0, figures=FIGURES, curves=CURVES):
    where = tmp_path / name / "spec" / "model" / f"{corner}_temp_{temperature}"
    where.mkdir(parents=True)
    (where / "header.spice").write_text(f"* {corner} temp={temperature}\n.param MC_MM_SWITCH=0\n.temp {temperature}\n"
                                        f".param vdd={vdd}\n")
    (where / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    if curves is not None:
        (where / "model_curves.txt").write_text(curves)
    return tmp_path / name


def sampler_folder(tmp_path, name, corner="tt", window=84.0):
    where = tmp_path / name / "spec" / "sampler" / corner
    where.mkdir(parents=True)
    (where / "run.log").write_text(f"early_50_ps = 1.0\nt_w_ps = {window}\n")
    return tmp_path / name


def test_bands_take_the_fixed_levels_where_a_band_has_them():
    bands = logicsets.band_curves(logicsets.readings(CURVES))
    assert bands[0].vctl_v == (0.648, 1.08) and bands[0].delay_s == pytest.approx((835e-12, 519e-12))
    assert bands[1].delay_s == pytest.approx((1200e-12, 740e-12))
    assert bands[3].vctl_v == (0.648, 0.855)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("1 622 fixed 1.0800 1.0800 740.00 0.10 1.0 2.0\n", "1 622 fixed 1.0800\n"),
    lambda text: text.replace("835.00", "8x5.00"),
    lambda text: text.replace("2 320 fixed 1.0800 1.0800 1430.00 0.10 1.0 2.0\n", ""),
    lambda text: text.replace("1430.00", "1900.00"),
])
def test_damaged_or_short_curves_fail(damage):
    with pytest.raises(logicsets.SetError):
        logicsets.band_curves(logicsets.readings(damage(CURVES)))


def test_model_run_reads_corner_figures_and_bands(tmp_path):
    corner, vdd, temperature, values, bands = logicsets.model_run(model_folder(tmp_path, "model-a-ss", "ss", 1.71, 105.0))
    assert (corner, vdd, temperature) == ("ss", 1.71, 105.0)
    assert values["pump_gain_ua"] == 217.6 and len(bands) == 4


@pytest.mark.parametrize("change", [
    dict(figures={key: value for key, value in FIGURES.items() if key != "line_tau_ns"}),
    dict(figures={**FIGURES, "dcc_tau_ns": float("nan")}),
    dict(curves=None),
    dict(vdd="x"),
])
def test_model_run_without_a_figure_or_its_curves_fails(tmp_path, change):
    with pytest.raises(logicsets.SetError):
        logicsets.model_run(model_folder(tmp_path, "model-b-tt", **change))


def test_sets_are_written_with_their_runs_and_read_back(tmp_path):
    models = [model_folder(tmp_path, f"model-r-{corner}", corner, vdd, temperature)
              for corner, vdd, temperature in (("tt", 1.8, 27.0), ("ss", 1.71, 105.0), ("ff", 1.89, -40.0))]
    samplers = [sampler_folder(tmp_path, f"sampler-r-{corner}", corner, window)
                for corner, window in (("tt", 84.0), ("ss", 112.0), ("ff", 65.6))]
    output = tmp_path / "sets.toml"
    text = logicsets.write_sets(models, samplers, output)
    assert "Generated by python3 -m kaytap.logicsets" in text.splitlines()[1]
    assert all(f"model-r-{corner}" in text and f"sampler-r-{corner}" in text for corner in logicsets.CORNERS)
    sets = logicsets.read_sets(output)
    assert sets["ss"].temperature_c == 105.0 and sets["ss"].window_s == pytest.approx(112e-12)
    assert sets["ff"].preset_v == pytest.approx(0.62 * 1.89)
    assert sets["tt"].pump_gain_a == pytest.approx(217.6e-6) and sets["tt"].line_tau_s == pytest.approx(5.08e-9)
    assert sets["tt"].dcc_step_s == pytest.approx(2.5e-12) and sets["tt"].dcc_tau_s == pytest.approx(10.4e-9)
    assert sets["tt"].leakage_a == pytest.approx(-0.09e-3 * 4.166e-12 / 1e-3, rel=1e-3)

    with pytest.raises(logicsets.SetError, match="not at"):
        logicsets.write_sets(models[:2], samplers, tmp_path / "other.toml")
    with pytest.raises(logicsets.SetError, match="two"):
        logicsets.write_sets(models + models[:1], samplers, tmp_path / "other.toml")
    assert not (tmp_path / "other.toml").exists()


def test_set_without_a_key_fails():
    text = logicsets.OUTPUT.read_text()
    with pytest.raises(logicsets.SetError):
        logicsets.read_sets_text(text.replace("pump_gain_ua", "pump_gain"))


def test_bench_runs_exactly_the_three_corners():
    sets = logicsets.read_sets()
    assert logicbench.corner_names(sets) == ("tt", "ss", "ff")
    with pytest.raises(ValueError):
        logicbench.corner_names({corner: sets[corner] for corner in ("tt", "ff")})
