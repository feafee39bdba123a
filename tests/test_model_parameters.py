import tomllib
from pathlib import Path

import pytest

from kaytap import model

CASES = Path(__file__).parent / "cases" / "logic_parameters.toml"
SETS = tomllib.loads(CASES.read_text())


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cases_file_sets_are_whole(corner):
    values = SETS[corner]
    assert values["source"] and all(line.strip() for line in values["source"])
    vctl = values["band_vctl_v"]
    assert list(vctl) == sorted(vctl)
    assert len(values["band_delay_ps"]) == 4
    for delays in values["band_delay_ps"]:
        assert len(delays) == len(vctl)
        assert all(later < earlier for earlier, later in zip(delays, delays[1:]))
    assert values["trip_low_v"] < values["trip_low_v"] + values["search_reserve_v"] < values["trip_high_v"]
    assert len(values["pump_ua"]) == 4 and all(current > 0 for current in values["pump_ua"])
    assert values["capacitance_pf"] > 0 and values["reset_ps"] > 0 and values["window_ps"] > 0


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cases_file_sets_lock_at_622_mhz(corner):
    values = SETS[corner]
    reserve = values["search_reserve_v"]
    parameters = model.Parameters(
        bands=tuple(model.Band(tuple(values["band_vctl_v"]), tuple(delay * 1e-12 for delay in delays))
                    for delays in values["band_delay_ps"]),
        trip_low_v=values["trip_low_v"], trip_high_v=values["trip_high_v"],
        search_low_v=values["trip_low_v"] + reserve, search_high_v=values["trip_high_v"] - reserve)
    band, vctl = model.lock_point(parameters)
    assert parameters.trip_low_v <= vctl <= parameters.trip_high_v
