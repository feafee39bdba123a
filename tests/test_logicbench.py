import xml.etree.ElementTree as ElementTree

import pytest

from kaytap import logicbench, logicsets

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


def test_bench_runs_exactly_the_three_corners():
    sets = logicsets.read_sets()
    assert logicbench.corner_names(sets) == ("tt", "ss", "ff")
    with pytest.raises(ValueError):
        logicbench.corner_names({corner: sets[corner] for corner in ("tt", "ff")})


MISSES = """[[miss]]
corner = "ss"
case = "temperature_ramp/ramp=0"
reason = "band 1 is flat at its slow end"
"""


def outcomes(ss_ramp_passes=False, tt_lock_passes=True):
    return [("tt", [("lock/frequency_mhz=622", tt_lock_passes, "" if tt_lock_passes else "not locked")], []),
            ("ss", [("lock/frequency_mhz=622", True, ""),
                    ("temperature_ramp/ramp=0", ss_ramp_passes, "" if ss_ramp_passes else "lock lost\nat 69 C")], [])]


def test_listed_miss_is_printed_with_its_reason_and_not_counted(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text(MISSES)
    misses = logicbench.known_misses(path)
    failures, seen, lines = logicbench.tally(outcomes(), misses)
    assert (failures, seen) == (0, 1)
    assert "case ss temperature_ramp/ramp=0: miss lock lost" in lines
    assert "listed miss ss temperature_ramp/ramp=0: band 1 is flat at its slow end" in lines


def test_new_failure_beside_a_listed_miss_still_fails(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text(MISSES)
    failures, seen, lines = logicbench.tally(outcomes(tt_lock_passes=False), logicbench.known_misses(path))
    assert (failures, seen) == (1, 1)
    assert "case tt lock/frequency_mhz=622: FAIL not locked" in lines


def test_listed_miss_that_passes_or_did_not_run_fails(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text(MISSES)
    misses = logicbench.known_misses(path)
    assert logicbench.tally(outcomes(ss_ramp_passes=True), misses)[:2] == (1, 0)
    assert logicbench.tally(outcomes()[:1], misses)[:2] == (1, 0)


def test_same_case_at_another_corner_is_not_a_miss(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text(MISSES.replace('corner = "ss"', 'corner = "ff"'))
    assert logicbench.tally(outcomes(), logicbench.known_misses(path))[:2] == (2, 0)


@pytest.mark.parametrize("text", [
    MISSES.replace('reason = "band 1 is flat at its slow end"', 'reason = ""'),
    MISSES.replace('reason = "band 1 is flat at its slow end"\n', ""),
    MISSES.replace('corner = "ss"', 'corner = "sf"'),
    MISSES + MISSES,
    MISSES[:40],
])
def test_garbled_miss_list_fails(tmp_path, text):
    path = tmp_path / "misses.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        logicbench.known_misses(path)


def test_missing_miss_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        logicbench.known_misses(tmp_path / "misses.toml")


def test_committed_misses_name_cases_of_the_bench():
    misses = logicbench.known_misses()
    cases = logicbench.TESTS.joinpath("logic_cases.py").read_text()
    for corner, case in misses:
        assert f"async def {case.split('/')[0]}(" in cases
