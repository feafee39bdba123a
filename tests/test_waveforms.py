import numpy as np
import pytest

from kaytap.waveforms import WaveformError, read_wrdata


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.8e}" if isinstance(value, float) else str(value) for value in row)
                                  for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows(count=50, stop=1e-9):
    return [(time, np.sin(time * 1e10), -1e-3) for time in np.linspace(0, stop, count)]


def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path / "ok.dat", ["time", "tap0p", "idd"], good_rows())
    data = read_wrdata(path, ["tap0p", "idd"], end_time=1e-9)
    assert set(data) == {"time", "tap0p", "idd"}
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["idd"] == pytest.approx(np.full(50, -1e-3))


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_column(tmp_path):
    path = write(tmp_path / "few.dat", ["time", "tap0p", "idd"], good_rows())
    with pytest.raises(WaveformError, match="tap4p"):
        read_wrdata(path, ["tap0p", "tap4p"])


def test_garbled_field(tmp_path):
    rows = good_rows()
    rows[20] = (rows[20][0], "1.0e-3x", rows[20][2])
    with pytest.raises(WaveformError, match="non-numeric"):
        read_wrdata(write(tmp_path / "garbled.dat", ["time", "tap0p", "idd"], rows))


def test_nan_field(tmp_path):
    rows = good_rows()
    rows[20] = (rows[20][0], "nan", rows[20][2])
    with pytest.raises(WaveformError, match="NaN"):
        read_wrdata(write(tmp_path / "nan.dat", ["time", "tap0p", "idd"], rows))


def test_ragged_row(tmp_path):
    path = write(tmp_path / "ragged.dat", ["time", "tap0p", "idd"], good_rows())
    path.write_text(path.read_text() + "1.1e-09 0.5\n")
    with pytest.raises(WaveformError, match="fields"):
        read_wrdata(path)


def test_too_few_rows(tmp_path):
    path = write(tmp_path / "short.dat", ["time", "tap0p", "idd"], good_rows(3))
    with pytest.raises(WaveformError, match="rows"):
        read_wrdata(path, min_rows=10)


def test_time_not_increasing(tmp_path):
    rows = good_rows()
    rows[30] = (rows[29][0], *rows[30][1:])
    with pytest.raises(WaveformError, match="does not increase"):
        read_wrdata(write(tmp_path / "time.dat", ["time", "tap0p", "idd"], rows))


def test_truncated_run(tmp_path):
    path = write(tmp_path / "cut.dat", ["time", "tap0p", "idd"], good_rows(stop=0.6e-9))
    with pytest.raises(WaveformError, match="stops"):
        read_wrdata(path, end_time=1e-9)


def test_end_within_rounding_passes(tmp_path):
    # a 795 MHz run of 221 cycles whose last point lies 0.4 ps before the end
    end = 221 / 795e6
    path = write(tmp_path / "round.dat", ["time", "tap0p", "idd"], good_rows(stop=end - 0.4e-12))
    with pytest.raises(WaveformError, match="stops"):
        read_wrdata(path, end_time=end)
    data = read_wrdata(path, end_time=end, end_tolerance=0.01 / 795e6)
    assert data["time"][-1] == pytest.approx(end - 0.4e-12, rel=1e-9)


def test_truncated_run_fails_with_rounding_allowed(tmp_path):
    end = 221 / 795e6
    path = write(tmp_path / "cut.dat", ["time", "tap0p", "idd"], good_rows(stop=end - 1 / 795e6))
    with pytest.raises(WaveformError, match="stops"):
        read_wrdata(path, end_time=end, end_tolerance=0.01 / 795e6)


def test_no_time_column(tmp_path):
    path = write(tmp_path / "scale.dat", ["tap0p", "idd"], [row[1:] for row in good_rows()])
    with pytest.raises(WaveformError, match="time"):
        read_wrdata(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(WaveformError):
        read_wrdata(path)
