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
