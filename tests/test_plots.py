from pathlib import Path

import numpy as np
import pytest

from kaytap import plots


def test_figures_from_small_tables(tmp_path):
    cycles = tmp_path / "cycles.csv"
    cycles.write_text("# loop bench at tt\ncycle,time_ns,error_ps\n"
                      + "".join(f"{index},{index * 1.6:.3f},{50 * 0.9 ** index:.3f}\n" for index in range(60)))
    tuning = tmp_path / "tuning.txt"
    tuning.write_text("band vctl delay_ps\n"
                      + "".join(f"{band} {vctl / 10:.1f} {1500 / (band + 1) - 40 * vctl}\n"
                                for band in range(4) for vctl in range(5, 12)))
    phase = tmp_path / "phase.csv"
    phase.write_text("# phase noise by source at clk_sample1 (estimate, kaytap.noisebench)\n"
                     "frequency_hz,line stages,buffer\n"
                     + "".join(f"{10 ** (4 + k / 4):.6g},{-120 - 2 * k:.3f},{-130 - k:.3f}\n" for k in range(20)))
    out = tmp_path / "plots"
    assert plots.main(["--cycles", str(cycles), "--tuning", str(tuning), "--noise", str(phase),
                       "--out", str(out)]) == 0
    for name in ("lock_transient.png", "line_tuning.png", "phase_noise.png"):
        image = out / name
        assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert image.stat().st_size < 100_000
    assert (out / plots.CYCLES_DATA).read_text() == cycles.read_text()


def test_tuning_table_without_header_keeps_column_order(tmp_path):
    table = tmp_path / "tuning.csv"
    table.write_text("0,0.5,900\n0,0.9,700\n1,0.5,1300\n")
    data, _ = plots.read_table(table, plots.TUNING_COLUMNS)
    assert list(data["delay_ps"]) == [900, 700, 1300]
    assert list(data["band"]) == [0, 0, 1]


@pytest.mark.parametrize("text", ["band,vctl,delay_ps\n0,0.5,9x0\n", "band,vctl,delay_ps\n", "band,vctl\n0,0.5\n"])
def test_bad_tables_raise(tmp_path, text):
    table = tmp_path / "bad.csv"
    table.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_table(table, plots.TUNING_COLUMNS)


def test_missing_data_fails(tmp_path):
    assert plots.main(["--out", str(tmp_path)]) == 1
    assert not list(Path(tmp_path).glob("*.png"))


def test_cycles_with_empty_mean_delays_keep_their_rows(tmp_path):
    table = tmp_path / "cycles.csv"
    table.write_text("cycle,time_ns,error_ps,vctl_v,delay_error_ps\n0,1.6,9000,0.78,\n1,3.2,50,0.78,40\n"
                     "2,4.8,-20,0.79,10\n")
    data, _ = plots.read_table(table, ("cycle", "error_ps"), optional=("delay_error_ps", "absent"))
    assert list(data["error_ps"]) == [9000, 50, -20]
    assert data["delay_error_ps"][1:].tolist() == [40, 10] and np.isnan(data["delay_error_ps"][0])
    assert "absent" not in data
    plots.lock_transient(table, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").read_bytes()[:4] == b"\x89PNG"


def test_empty_field_in_a_needed_column_fails(tmp_path):
    table = tmp_path / "cycles.csv"
    table.write_text("cycle,time_ns,error_ps\n0,1.6,\n1,3.2,50\n")
    with pytest.raises(plots.PlotError, match="empty field"):
        plots.read_table(table, ("cycle", "error_ps"))


def test_phase_noise_without_source_columns_fails(tmp_path):
    phase = tmp_path / "phase.csv"
    phase.write_text("frequency_hz\n1e4\n1e5\n")
    with pytest.raises(plots.PlotError, match="no source columns"):
        plots.phase_noise(phase, tmp_path / "out.png")
