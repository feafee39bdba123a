import re

import pytest

from kaytap import logicsets, model

SETS = logicsets.read_sets()
TEXT = logicsets.OUTPUT.read_text()


def test_cases_file_is_written_from_named_runs():
    header = TEXT.splitlines()[1]
    assert header.startswith("# Written by python3 -m kaytap.logicsets from runs ")
    runs = re.findall(r"run (\S+),", TEXT)
    assert len(runs) == 9 and all(run in header for run in runs)


@pytest.mark.parametrize("corner", logicsets.CORNERS)
def test_cases_file_sets_are_whole(corner):
    parameters = SETS[corner]
    assert len(parameters.bands) == 4
    for band in parameters.bands:
        assert all(later < earlier for earlier, later in zip(band.delay_s, band.delay_s[1:]))
    assert parameters.trip_low_v < parameters.search_low_v < parameters.search_high_v < parameters.trip_high_v
    assert all(current > 0 for current in parameters.pump_up_a + parameters.pump_dn_a)
    assert parameters.pump_gain_a > 0 and parameters.line_tau_s > 0 and parameters.dcc_tau_s > 0
    assert parameters.capacitance_f > 0 and parameters.reset_s > 0 and parameters.window_s > 0


@pytest.mark.parametrize("corner", logicsets.CORNERS)
def test_cases_file_sets_lock_at_622_mhz(corner):
    parameters = SETS[corner]
    band, vctl = model.lock_point(parameters)
    assert parameters.trip_low_v <= vctl <= parameters.trip_high_v
    assert 2 <= model.bandwidth_mhz(parameters) <= 15


@pytest.mark.parametrize("corner", logicsets.CORNERS)
def test_every_band_spans_the_outer_trips(corner):
    parameters = SETS[corner]
    for band in parameters.bands:
        assert band.vctl_v[0] <= parameters.trip_low_v and band.vctl_v[-1] >= parameters.trip_high_v
