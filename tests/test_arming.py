import numpy as np
import pytest

from kaytap import arming

PERIOD = 1.25e-9
RELEASE_CYCLE = 10


def run_of(errors, control):
    times = (np.arange(len(errors)) + 1) * PERIOD
    return times, np.asarray(errors, dtype=float), np.asarray(control, dtype=float)


def settling_run(final=3e-12, ripple=1e-12, settle=60, cycles=120, start=-200e-12, vctl_end=0.85):
    """Error at `start` until the release, a linear approach to `final` that enters the 5 ps band
    at cycle `settle`, then `final` with an alternating ripple; vctl falls after the release."""
    errors = np.full(cycles, start)
    index = np.arange(cycles)
    approach = (index >= RELEASE_CYCLE) & (index < settle)
    errors[approach] = final + (start - final) * (settle - index[approach]) / (settle - RELEASE_CYCLE) - 6e-12
    errors[index >= settle] = final + ripple * np.where(index[index >= settle] % 2, 1, -1)
    control = np.where(index <= RELEASE_CYCLE, 1.116, np.maximum(vctl_end, 1.116 - 0.01 * (index - RELEASE_CYCLE)))
    return run_of(errors, control)


def release_time():
    return (RELEASE_CYCLE + 0.45) * PERIOD


def test_known_run():
    figures = arming.figures(*settling_run(), release_time(), PERIOD)
    assert figures["static_error_ps"] == pytest.approx(3, abs=1e-6)
    assert figures["step_pp_ps"] == pytest.approx(4, abs=1e-6)
    assert figures["step_rms_ps"] == pytest.approx(2, abs=1e-6)
    assert figures["vctl_end_v"] == pytest.approx(0.85)
    assert figures["release_cycle"] == RELEASE_CYCLE
    assert figures["settle_cycle"] == 60
    assert figures["settle_after_release"] == 60 - RELEASE_CYCLE
    assert figures["first_move_mv"] == pytest.approx(-100)
    assert figures["wrong_pairing"] == 0
    assert figures["locked"] == 1


def test_sign_and_scale_of_the_static_error():
    early = arming.figures(*settling_run(final=-8e-12, ripple=0.5e-12), release_time(), PERIOD)
    assert early["static_error_ps"] == pytest.approx(-8, abs=1e-6)
    assert early["step_pp_ps"] == pytest.approx(2, abs=1e-6)


def test_late_settling_is_counted_from_the_run_start():
    figures = arming.figures(*settling_run(settle=90), release_time(), PERIOD)
    assert figures["settle_cycle"] == 90


def test_loop_pumping_the_wrong_way():
    times, errors, control = settling_run()
    control = np.where(np.arange(control.size) <= RELEASE_CYCLE, 1.0, 1.0 + 0.002 * (np.arange(control.size) - RELEASE_CYCLE))
    figures = arming.figures(times, errors, np.minimum(control, 1.116), release_time(), PERIOD)
    assert figures["first_move_mv"] == pytest.approx(20)
    assert figures["wrong_pairing"] == 1


def test_error_a_period_off():
    figures = arming.figures(*settling_run(final=PERIOD / 2), release_time(), PERIOD)
    assert figures["wrong_pairing"] == 1
    assert figures["locked"] == 0


def test_too_few_cycles_after_release():
    times, errors, control = settling_run(cycles=35)
    with pytest.raises(arming.ArmingError):
        arming.figures(times, errors, control, release_time(), PERIOD)


def write_cycles(path, times, errors, control):
    rows = [f"{index},{time * 1e9:.6f},{error * 1e12:.4f},{value:.5f}"
            for index, (time, error, value) in enumerate(zip(times, errors, control))]
    path.write_text("# test, synthetic settling run\ncycle,time_ns,error_ps,vctl_v\n" + "\n".join(rows) + "\n")


def write_run(folder, arm_line=".param start_band1=0 start_band0=0 arm_cycle=10 arm_phase=0.45\n"):
    write_cycles(folder / "loop_cycles.csv", *settling_run())
    (folder / "ref.pwl.sp").write_text(f"* reference\n.param loop_period={PERIOD:.6e} loop_step_time=0\n")
    (folder / "start_point.sp").write_text(arm_line)
    data = pfd_run(cycles=30)
    names = list(arming.ARMING_VECTORS)
    rows = np.column_stack([data["time"]] + [data[name] for name in names])[::5]
    np.savetxt(folder / "arming.dat", rows, header=" ".join(["time"] + names), comments="")

    # taps 5 ps slow of lock, on the same time points
    time = data["time"]
    starts = np.arange(1, 30) * PERIOD - 300e-12
    tap0 = np.where(square(time, starts, PERIOD / 2) > 0, 0.15, -0.15)
    tap4 = np.where(square(time, starts + PERIOD / 2 + 5e-12, PERIOD / 2) > 0, 0.15, -0.15)
    taps = np.column_stack([time, 0.9 + tap0, 0.9 - tap0, 0.9 + tap4, 0.9 - tap4])[::5]
    np.savetxt(folder / "loop.dat", taps, header="time tap0p tap0n tap4p tap4n", comments="")


def test_report_from_files(tmp_path):
    write_run(tmp_path)
    figures = arming.report(tmp_path)
    assert figures["static_error_ps"] == pytest.approx(3, abs=1e-3)
    assert figures["settle_cycle"] == 60


def test_report_needs_the_release_point(tmp_path):
    write_run(tmp_path, arm_line=".param start_band1=0 start_band0=0 arm_cycle=10\n")
    with pytest.raises(arming.ArmingError, match="arm_phase"):
        arming.report(tmp_path)


def test_cycles_file_with_the_delay_column(tmp_path):
    # the bench's present table: a fifth column, empty where a cycle has no mean delay
    path = tmp_path / "loop_cycles.csv"
    times, errors, control = settling_run()
    rows = [f"{index},{time * 1e9:.6f},{error * 1e12:.4f},{value:.5f},{'' if index < 3 else f'{error * 1e12:.4f}'}"
            for index, (time, error, value) in enumerate(zip(times, errors, control))]
    path.write_text("# test\ncycle,time_ns,error_ps,vctl_v,delay_error_ps\n" + "\n".join(rows) + "\n")
    read_times, read_errors, read_control = arming.read_cycles(path)
    assert read_errors == pytest.approx(errors, abs=1e-16) and read_control == pytest.approx(control, abs=1e-5)
    path.write_text(path.read_text().replace(rows[5], rows[5].rsplit(",", 1)[0]))
    with pytest.raises(arming.ArmingError):
        arming.read_cycles(path)


@pytest.mark.parametrize("damage", ["garbled", "short row", "header", "empty", "missing"])
def test_damaged_cycles_file_fails(tmp_path, damage):
    path = tmp_path / "loop_cycles.csv"
    write_cycles(path, *settling_run())
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[40] = "38,47.5,x1.2,0.9"
    elif damage == "short row":
        lines[40] = "38,47.5,1.2"
    elif damage == "header":
        lines[1] = "cycle,time_ns,vctl_v,error_ps"
    elif damage == "empty":
        lines = lines[:2]
    path.write_text("\n".join(lines) + "\n")
    if damage == "missing":
        path.unlink()
    with pytest.raises(arming.ArmingError):
        arming.read_cycles(path)


def curve(fast, slow):
    """Line delay falling linearly from `slow` at 0.63 V to `fast` at 1.08 V."""
    control = np.linspace(0.63, 1.08, 40)
    return control, slow + (fast - slow) * (control - 0.63) / 0.45


def test_search_moves_to_slower_bands():
    curves = {0: curve(450e-12, 780e-12), 1: curve(600e-12, 1090e-12), 2: curve(860e-12, 1600e-12),
              3: curve(1230e-12, 2230e-12)}
    band, tried = arming.search_band(curves.__getitem__, 1111e-12, (0.694, 1.008))
    assert band == 2
    assert tried[0] is None and tried[1] is None
    assert tried[2] == pytest.approx(0.63 + 0.45 * (1600 - 1111) / (1600 - 860))


def test_search_stays_in_band_zero():
    curves = {0: curve(450e-12, 780e-12), 1: curve(600e-12, 1090e-12)}
    band, tried = arming.search_band(curves.__getitem__, 625e-12, (0.694, 1.008))
    assert band == 0
    assert list(tried) == [0]


def test_search_below_the_low_trip_goes_slower():
    # Band 0 reaches 760 ps only below the low trip, band 1 inside the trips
    curves = {0: curve(450e-12, 780e-12), 1: curve(600e-12, 1090e-12)}
    band, tried = arming.search_band(curves.__getitem__, 760e-12, (0.694, 1.008))
    assert band == 1
    assert tried[0] < 0.694


def test_search_asks_only_for_the_bands_it_visits():
    curves = {0: curve(450e-12, 780e-12)}
    band, _ = arming.search_band(curves.__getitem__, 625e-12, (0.694, 1.008))
    assert band == 0
    with pytest.raises(KeyError):
        arming.search_band(curves.__getitem__, 1111e-12, (0.694, 1.008))


def test_search_that_finds_no_band_fails():
    curves = {0: curve(900e-12, 1000e-12), 1: curve(1100e-12, 1300e-12)}
    with pytest.raises(arming.ArmingError):
        arming.search_band(curves.__getitem__, 625e-12, (0.694, 1.008))


def square(time, rises, width):
    return np.where(np.any((time[:, None] >= rises) & (time[:, None] < rises + width), axis=1), 1.8, 0.0)


def pfd_run(early=200e-12, release_phase=0.45, cycles=10):
    """ref_c rising at every period, fb_c `early` before it, pfd_en rising at release_phase of
    period 3, the PFD arming 30 ps after the next falling edge of ref_c and pulsing from then on."""
    time = np.arange(0, cycles * PERIOD, 1e-12)
    ref = np.arange(1, cycles) * PERIOD
    feedback = ref - early
    release = (3 + release_phase) * PERIOD
    armed = (np.floor(release / PERIOD - 0.5) + 1.5) * PERIOD + 30e-12
    reset = 100e-12
    up_rises = ref[ref > armed]
    dn_rises = feedback[feedback > armed]
    if early > 0:
        dn_rises = dn_rises[dn_rises < up_rises[-1]]
        dn_widths, up_width = early + reset, reset
    else:
        up_rises = up_rises[up_rises < dn_rises[-1]]
        dn_widths, up_width = reset, -early + reset
    return {"time": time, "ref_c": square(time, ref, PERIOD / 2), "fb_c": square(time, feedback, PERIOD / 2),
            "up": square(time, up_rises, up_width), "dn": square(time, dn_rises, dn_widths),
            "armed": np.where(time >= armed, 1.8, 0.0), "enable": np.where(time >= release, 1.8, 0.0)}


def test_first_pulses_of_a_short_line():
    found = arming.first_edges(pfd_run(), PERIOD)
    assert found["release_after_ref_c"] == pytest.approx(0.45, abs=1e-3)
    assert found["release_after_fb_c"] == pytest.approx(0.45 + 200e-12 / PERIOD, abs=1e-3)
    assert found["armed_after_release_ps"] == pytest.approx(0.05 * PERIOD * 1e12 + 30, abs=2)
    assert found["first_pulse"] == "dn"
    assert [float(width) for width in found["first_net_dn_ps"].split()] == pytest.approx([200, 200, 200], abs=2)


def test_first_pulse_up_is_reported():
    found = arming.first_edges(pfd_run(early=-150e-12, release_phase=0.8), PERIOD)
    assert found["first_pulse"] == "up"
    assert [float(width) for width in found["first_net_dn_ps"].split()] == pytest.approx([-150, -150, -150], abs=2)
    assert found["armed_after_release_ps"] == pytest.approx(0.7 * PERIOD * 1e12 + 30, abs=2)


def test_pfd_that_never_arms_fails():
    data = pfd_run()
    data["armed"] = np.zeros_like(data["time"])
    with pytest.raises(arming.ArmingError, match="never armed"):
        arming.first_edges(data, PERIOD)


def test_report_reads_the_pulses(tmp_path):
    write_run(tmp_path)
    figures = arming.report(tmp_path)
    assert figures["split_error_ps"] == pytest.approx(5, abs=0.5)
    assert figures["split_sum_ps"] == pytest.approx(figures["split_error_ps"], abs=1e-6)
    assert figures["first_pulse"] == "dn"
    assert figures["wrong_pairing"] == 0
    (tmp_path / "arming.dat").write_text("time ref_c\n0 0\n")
    with pytest.raises(ValueError):
        arming.report(tmp_path)


def split_edges(tap4_high=2e-12, reference=200e-12, feedback=210e-12, error=-5e-12, cycles=30):
    """Edges of a locked loop whose parts are known. fb_c then rises after ref_c by
    error - (T/2 - high time) - (reference - feedback)."""
    tap0 = np.arange(1, cycles + 1) * PERIOD
    tap4_rising = tap0 + PERIOD / 2 + error
    tap4_falling = tap4_rising + PERIOD / 2 + tap4_high
    return dict(tap0_rising=tap0, tap4_rising=tap4_rising, tap4_falling=tap4_falling, ref_rising=tap0 + reference,
                feedback_rising=tap4_falling + feedback, period=PERIOD)


def test_split_of_known_parts():
    parts = arming.static_split(**split_edges())
    assert parts["error"] == pytest.approx(-5e-12, abs=1e-15)
    assert parts["tap4_low_less_half"] == pytest.approx(-2e-12, abs=1e-15)
    assert parts["tap0_converter"] == pytest.approx(200e-12, abs=1e-15)
    assert parts["tap4_converter"] == pytest.approx(210e-12, abs=1e-15)
    assert parts["converter_difference"] == pytest.approx(-10e-12, abs=1e-15)
    assert parts["feedback_after_reference"] == pytest.approx(7e-12, abs=1e-15)
    assert parts["sum"] == pytest.approx(parts["error"], abs=1e-15)


def test_split_with_the_converters_the_other_way():
    parts = arming.static_split(**split_edges(tap4_high=-3e-12, reference=210e-12, feedback=200e-12, error=4e-12))
    assert parts["tap4_low_less_half"] == pytest.approx(3e-12, abs=1e-15)
    assert parts["converter_difference"] == pytest.approx(10e-12, abs=1e-15)
    assert parts["feedback_after_reference"] == pytest.approx(-9e-12, abs=1e-15)
    assert parts["sum"] == pytest.approx(4e-12, abs=1e-15)


def test_split_needs_matching_time_points():
    data = pfd_run()
    taps = {"time": data["time"][:-1]}
    with pytest.raises(arming.ArmingError, match="time points"):
        arming.split_figures(taps, data, PERIOD)
