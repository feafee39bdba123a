import pytest

from kaytap import logicsets, model

VCTL = [0.65, 0.74, 0.86, 1.08]
READ_PERIOD = 1 / 622e6


def line_ends(delays, scale, slope, window=(0.675, 1.025), period=READ_PERIOD):
    """Window ends of a line whose delay is scale D(v) + slope (T - period), each at T = 2 D."""
    curve = model.Band(tuple(VCTL), tuple(delays))
    return tuple((v, (scale * curve.delay(v) - slope * period) / (1 - 2 * slope)) for v in window)


DELAYS = [920e-12, 900e-12, 810e-12, 640e-12]


def test_fit_band_known_answer():
    fitted, slope, scale = logicsets.fit_band(VCTL, DELAYS, READ_PERIOD, line_ends(DELAYS, 1.05, 0.2))
    assert slope == pytest.approx(0.2, abs=1e-9) and scale == pytest.approx(1.05, abs=1e-9)
    assert fitted == pytest.approx([1.05 * delay for delay in DELAYS])

    band = model.Band(tuple(VCTL), tuple(fitted), READ_PERIOD, slope)
    slow = line_ends(DELAYS, 1.05, 0.2)[0]
    assert band.delay(slow[0], 2 * slow[1]) == pytest.approx(slow[1], abs=1e-16)
    assert band.lock_delay(slow[0]) == pytest.approx(slow[1], abs=1e-16)


def test_fit_band_without_period_coupling():
    fitted, slope, scale = logicsets.fit_band(VCTL, DELAYS, READ_PERIOD, line_ends(DELAYS, 0.97, 0.0))
    assert slope == pytest.approx(0.0, abs=1e-9) and scale == pytest.approx(0.97)


@pytest.mark.parametrize("ends", [
    line_ends(DELAYS, 1.05, 0.2)[::-1],
    line_ends(DELAYS, 1.6, 0.2),
    ((0.675, 1000e-12), (1.025, 900e-12)),
    ((0.60, 1000e-12), (1.025, 590e-12)),
])
def test_fit_band_refuses_ends_of_another_line(ends):
    with pytest.raises(logicsets.SetError):
        logicsets.fit_band(VCTL, DELAYS, READ_PERIOD, ends)


def test_band_follows_the_period():
    band = model.Band((0.6, 1.0), (900e-12, 700e-12), period_s=1.6e-9, period_slope=0.25)
    assert band.delay(0.6) == pytest.approx(900e-12)
    assert band.delay(0.6, 2.0e-9) == pytest.approx(1000e-12)
    assert band.delay(0.6, 1.2e-9) == pytest.approx(800e-12)
    assert band.vctl_for(900e-12, 2.0e-9) == pytest.approx(0.8)
    assert band.lock_delay(0.6) == pytest.approx(1000e-12)
    assert band.gain(0.8) == pytest.approx(-500e-12)
    with pytest.raises(model.ModelError):
        model.Band((0.6, 1.0), (900e-12, 700e-12), period_s=1.6e-9, period_slope=0.5)


def test_records_give_the_committed_sets():
    assert logicsets.sets_text() == logicsets.OUTPUT.read_text()
    assert logicsets.main(["--check"]) == 0


def test_check_finds_an_edited_cases_file(tmp_path):
    edited = tmp_path / "sets.toml"
    edited.write_text(logicsets.OUTPUT.read_text().replace("window_ps = 84.0", "window_ps = 90.0"))
    assert logicsets.main(["--check", "--out", str(edited)]) == 1


def test_sets_name_every_run():
    text = logicsets.OUTPUT.read_text()
    for run in ("model-rec5-tt", "model-rec5-ss", "model-rec5-ff", "rs1-line-tt", "rs1-line-ss", "rs1-line-ff",
                "model-sampler-tt", "model-sampler-ss", "model-sampler-ff"):
        assert f"run {run}," in text


def test_sets_carry_the_recorded_figures():
    sets = logicsets.read_sets()
    assert sets["ss"].temperature_c == 105.0 and sets["ss"].window_s == pytest.approx(112e-12)
    assert sets["ff"].preset_v == pytest.approx(0.62 * 1.89)
    assert sets["tt"].pump_gain_a == pytest.approx(216.10e-6) and sets["tt"].line_tau_s == pytest.approx(5.589e-9)
    assert sets["tt"].leakage_a == pytest.approx(-0.0872e-3 * 4.1590e-12 / 1e-3, rel=1e-3)
    assert sets["tt"].drift_points[-1] == (105.0, pytest.approx(817.8e-12))


@pytest.mark.parametrize("corner", logicsets.CORNERS)
def test_sets_meet_the_line_bench_at_its_window_ends(corner):
    _, line, _, _ = logicsets.read_runs()[corner]
    parameters = logicsets.read_sets()[corner]
    ends = (line["vctl_low_trip_v"] + logicsets.WINDOW_INSET_V, line["vctl_high_trip_v"] - logicsets.WINDOW_INSET_V)
    for band, curve in enumerate(parameters.bands):
        assert curve.lock_delay(ends[0]) * 1e12 == pytest.approx(line["band_max_ps"][band], abs=0.02)
        assert curve.lock_delay(ends[1]) * 1e12 == pytest.approx(line["band_min_ps"][band], abs=0.02)


def damaged(tmp_path, old, new, count=1):
    text = logicsets.RUNS.read_text()
    assert old in text
    path = tmp_path / "runs.toml"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("pump_gain_ua = 215.87\n", ""),
    ("reset_ps = 112.04", 'reset_ps = "112.04"'),
    ("band_max_ps = [935, 1275, 1831, 2549]", "band_max_ps = [935, 1275, 1831]"),
    ('corner = "ff"', 'corner = "tt"'),
    ('run = "model-sampler-ss"', 'run = ""'),
    ("[ff.line]", "[ff.lines]"),
    ("band_622 = 1", "band_622 = 4"),
    ("t_w_ps = 65.5", "t_w_ps = nan"),
    ("band2_delay_ps = [1578.50, 1562.87, 1526.54, 1315.19, 871.09]", "band2_delay_ps = [1578.50, 1562.87, 1526.54]"),
    ("band0_delay_ps = [881.33, 867.65", "band0_delay_ps = [381.33, 367.65"),
    ("[tt.model]", "tt.model]"),
])
def test_missing_or_garbled_records_fail(tmp_path, old, new):
    with pytest.raises(logicsets.SetError):
        logicsets.sets_text(damaged(tmp_path, old, new))
    assert logicsets.main(["--runs", str(damaged(tmp_path, old, new)), "--out", str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


def test_truncated_records_fail(tmp_path):
    text = logicsets.RUNS.read_text()
    path = tmp_path / "runs.toml"
    path.write_text(text[:len(text) * 2 // 3])
    with pytest.raises(logicsets.SetError):
        logicsets.read_runs(path)


def test_missing_records_fail(tmp_path):
    assert logicsets.main(["--runs", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out.toml")]) == 1


def test_cases_file_without_a_key_or_a_corner_fails():
    text = logicsets.OUTPUT.read_text()
    with pytest.raises(logicsets.SetError):
        logicsets.read_sets_text(text.replace("pump_gain_ua", "pump_gain"))
    with pytest.raises(logicsets.SetError):
        logicsets.read_sets_text(text.replace("band2_period_slope", "band2_slope"))
    with pytest.raises(logicsets.SetError):
        logicsets.read_sets_text(text[:text.index("[ff]")])
