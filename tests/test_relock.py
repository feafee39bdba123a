import numpy as np
import pytest

from kaytap import relock

PERIOD = 1.6e-9
CYCLES = 120
RELEASE_CYCLE = 70
EXIT_TIME = 3.05e-9


def timeline(release=(RELEASE_CYCLE + 0.5) * PERIOD):
    return {"entry": 0.3e-9, "exit": EXIT_TIME, "counted_from": "standby falling", "line_on": 20e-9,
            "armed": release - 8 * PERIOD, "release": release}


def exit_run(final=2e-12, ripple=0.5e-12, settle=85, overshoot=9e-12, step=-0.014):
    """Cycles at -6 ps until hold's release, an overshoot in the cycle after it that decays
    linearly and enters the 5 ps band of `final` at cycle `settle`, then `final` with an
    alternating ripple; vctl steps by `step` at the release."""
    index = np.arange(CYCLES)
    times = (index + 1) * PERIOD
    errors = np.full(CYCLES, -6e-12)
    approach = (index >= RELEASE_CYCLE) & (index < settle)
    span = max(settle - RELEASE_CYCLE, 1)
    errors[approach] = final + (overshoot - final) * (settle - index[approach]) / span + np.sign(overshoot - final) * 5.5e-12
    errors[index >= settle] = final + ripple * np.where(index[index >= settle] % 2, 1, -1)
    control = np.where(index < RELEASE_CYCLE, 0.8697, 0.8697 + step)
    return times, errors, control


def vctl_wave(kick=-8e-3, step=3e-3, release=(RELEASE_CYCLE + 0.5) * PERIOD):
    """vctl from 0.852 V, 6 mV higher once hold has entered, then at hold's release a kick that
    peaks one period later and a step that holds from 1.5 periods on."""
    time = np.arange(0, (CYCLES + 1) * PERIOD, 10e-12)
    points = ([0, 1e-9, release, release + PERIOD, release + 1.5 * PERIOD, time[-1]],
              [0.852, 0.858, 0.858, 0.858 + kick, 0.858 + step, 0.858 + step])
    return time, np.interp(time, *points)


def test_known_exit():
    found = relock.figures(*exit_run(), timeline(), vctl_wave(), PERIOD)
    assert found["relock_ns"] == pytest.approx((86 * PERIOD - EXIT_TIME) * 1e9)
    assert found["static_error_ps"] == pytest.approx(2, abs=1e-6)
    assert found["spread_ps"] == pytest.approx(1, abs=1e-6)
    assert found["entry_move_mv"] == pytest.approx(6, abs=1e-6)
    assert found["hold_step_mv"] == pytest.approx(3, abs=1e-6)
    assert found["hold_kick_mv"] == pytest.approx(-8, abs=1e-6)
    assert found["largest_error_after_release_ps"] == pytest.approx(9 + 5.5, abs=1e-6)
    assert found["hold_release_ns"] == pytest.approx(((RELEASE_CYCLE + 0.5) * PERIOD - EXIT_TIME) * 1e9)
    assert found["counted_from"] == "standby falling"
    assert found["locked"] == 1


def test_later_settling_and_the_sign_of_the_error():
    found = relock.figures(*exit_run(final=-8e-12, settle=100, overshoot=-20e-12), timeline(),
                           vctl_wave(kick=9e-3, step=-5e-3), PERIOD)
    assert found["relock_ns"] == pytest.approx((101 * PERIOD - EXIT_TIME) * 1e9)
    assert found["static_error_ps"] == pytest.approx(-8, abs=1e-6)
    assert found["largest_error_after_release_ps"] == pytest.approx(-25.5, abs=1e-6)
    assert found["hold_step_mv"] == pytest.approx(-5, abs=1e-6)
    assert found["hold_kick_mv"] == pytest.approx(9, abs=1e-6)
    assert found["largest_offset_after_release_ps"] == pytest.approx(-17.5, abs=1e-6)


def test_largest_error_in_both_orders():
    times, errors, control = exit_run()
    errors[RELEASE_CYCLE:] = 1e-12
    for first, second, largest in ((-12e-12, 11e-12, -12), (11e-12, -12e-12, -12), (12e-12, -11e-12, 12),
                                   (-11e-12, 12e-12, 12)):
        errors[RELEASE_CYCLE + 1], errors[RELEASE_CYCLE + 2] = first, second
        found = relock.figures(times, errors, control, timeline(), vctl_wave(), PERIOD)
        assert found["largest_error_after_release_ps"] == pytest.approx(largest, abs=1e-6)


def test_kick_in_both_orders():
    for kick, step, largest in ((-8e-3, 7e-3, -8), (8e-3, -7e-3, 8), (-7e-3, 8e-3, 8), (7e-3, -8e-3, -8)):
        found = relock.figures(*exit_run(), timeline(), vctl_wave(kick=kick, step=step), PERIOD)
        assert found["hold_kick_mv"] == pytest.approx(largest, abs=1e-6)


def test_vctl_that_ends_at_the_release():
    time, vctl = vctl_wave()
    keep = time < (RELEASE_CYCLE + 1) * PERIOD
    with pytest.raises(relock.RelockError):
        relock.figures(*exit_run(), timeline(), (time[keep], vctl[keep]), PERIOD)


def test_a_line_inside_the_band_before_the_release_relocks_at_the_release():
    times, errors, control = exit_run()
    errors[:] = 2e-12
    found = relock.figures(times, errors, control, timeline(), vctl_wave(), PERIOD)
    assert found["relock_ns"] == pytest.approx((RELEASE_CYCLE + 1) * PERIOD * 1e9 - EXIT_TIME * 1e9)


def test_a_run_that_never_settles():
    times, errors, control = exit_run()
    errors[-1] = 30e-12
    found = relock.figures(times, errors, control, timeline(), vctl_wave(), PERIOD)
    assert found["relock_ns"] is None
    assert found["locked"] == 0


def test_too_few_cycles_after_the_release():
    times, errors, control = exit_run()
    with pytest.raises(relock.RelockError):
        relock.figures(times, errors, control, timeline(release=(CYCLES - 10) * PERIOD), vctl_wave(), PERIOD)


def control_data(standby=True, release=(RELEASE_CYCLE + 0.5) * PERIOD, stop=(CYCLES + 1) * PERIOD):
    time = np.arange(0, stop, 20e-12)

    def level(*changes):
        value = np.zeros_like(time)
        for at, to in changes:
            value = np.where(time >= at, to, value)
        return value

    data = {"time": time,
            "line_en": level((0, 1.8), (0.3e-9, 0), (20e-9, 1.8)),
            "pfd_en": level((release - 8 * PERIOD, 1.8)),
            "hold": level((0.1e-9, 1.8), (release, 0))}
    if standby:
        data["standby"] = level((0.05e-9, 1.8), (EXIT_TIME, 0))
        # clk_div parked high, low a period after the pin falls and high again four periods later
        data["clk_div"] = level((0, 1.8), (EXIT_TIME + PERIOD, 0), (EXIT_TIME + 5 * PERIOD, 1.8))
    return data


def test_timeline_from_the_pin_and_from_line_en():
    pin = relock.exit_timeline(control_data())
    assert pin["counted_from"] == "standby falling"
    assert pin["exit"] == pytest.approx(EXIT_TIME, abs=20e-12)
    assert pin["line_on"] == pytest.approx(20e-9, abs=20e-12)
    assert pin["release"] == pytest.approx((RELEASE_CYCLE + 0.5) * PERIOD, abs=20e-12)
    assert pin["restart"] == pytest.approx(EXIT_TIME + 5 * PERIOD, abs=20e-12)
    line = relock.exit_timeline(control_data(standby=False))
    assert line["counted_from"] == "line_en rising"
    assert line["exit"] == pytest.approx(20e-9, abs=20e-12)
    assert "restart" not in line


def test_hold_never_released():
    data = control_data()
    data["hold"] = np.where(data["time"] >= 0.1e-9, 1.8, 0.0)
    with pytest.raises(relock.RelockError):
        relock.exit_timeline(data)


def write_run(folder, data, cycles=exit_run()):
    names = [name for name in data if name != "time"]
    rows = ["time " + " ".join(names)]
    rows += [" ".join(f"{data[name][row]:.9e}" for name in ["time"] + names) for row in range(data["time"].size)]
    (folder / relock.CONTROL_FILE).write_text("\n".join(rows) + "\n")
    vctl = np.interp(data["time"], *vctl_wave())
    (folder / "loop.dat").write_text("time vctl\n" + "\n".join(
        f"{time:.9e} {value:.9e}" for time, value in zip(data["time"], vctl)) + "\n")
    (folder / "ref.pwl.sp").write_text(f".param loop_period={PERIOD:.6e} loop_step_time=0\n")
    times, errors, control = cycles
    table = [f"{index},{time * 1e9:.6f},{error * 1e12:.4f},{value:.5f}"
             for index, (time, error, value) in enumerate(zip(times, errors, control))]
    (folder / "loop_cycles.csv").write_text("# test\ncycle,time_ns,error_ps,vctl_v\n" + "\n".join(table) + "\n")


def test_report_from_files(tmp_path):
    write_run(tmp_path, control_data())
    found = relock.report(tmp_path)
    assert found["relock_ns"] == pytest.approx((86 * PERIOD - EXIT_TIME) * 1e9, abs=1e-3)
    assert found["clk_div_restart_ns"] == pytest.approx(5 * PERIOD * 1e9, abs=0.02)
    assert relock.main([str(tmp_path)]) == 0


def test_missing_garbled_and_short_files_fail(tmp_path):
    write_run(tmp_path, control_data())
    (tmp_path / relock.CONTROL_FILE).unlink()
    assert relock.main([str(tmp_path)]) == 1

    write_run(tmp_path, control_data())
    text = (tmp_path / relock.CONTROL_FILE).read_text().splitlines()
    text[5] = text[5].replace(" ", " x", 1)
    (tmp_path / relock.CONTROL_FILE).write_text("\n".join(text) + "\n")
    assert relock.main([str(tmp_path)]) == 1

    write_run(tmp_path, control_data())
    short = control_data(stop=(CYCLES - 30) * PERIOD)
    names = ["time"] + [name for name in short if name != "time"]
    (tmp_path / relock.CONTROL_FILE).write_text("\n".join(
        [" ".join(names)] + [" ".join(f"{short[name][row]:.9e}" for name in names) for row in range(short["time"].size)]))
    assert relock.main([str(tmp_path)]) == 1

    write_run(tmp_path, control_data())
    (tmp_path / "loop_cycles.csv").write_text("cycle,time_ns,error_ps,vctl_v\n0,1.6,2.0\n")
    assert relock.main([str(tmp_path)]) == 1
