# ----------------------------------------------------------------------------
# test_waves.py : wrdata reader tests
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from spicebench.waves import WaveformError, read_wrdata

CASE = Path(__file__).parent / "cases" / "wrdata_pad.txt"
NAMES = ["v(dq_pad)", "v(vref)", "i(vref)"]


def body_lines():
    return [line for line in CASE.read_text().splitlines() if not line.startswith("#")]


def write(tmp_path, lines):
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---- real ngspice output ----

def test_reads_real_output():
    waves = read_wrdata(CASE, NAMES, t_stop=1.5e-9)
    assert set(waves) == {"time", *NAMES}
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(1.5e-9)
    assert all(waves[name].size == waves["time"].size for name in NAMES)
    assert np.allclose(waves["v(vref)"], 0.84)
    assert waves["v(dq_pad)"][0] == pytest.approx(0.48)
    assert 1.19 < waves["v(dq_pad)"].max() <= 1.2


def test_raw_output_without_comment(tmp_path):
    plain = read_wrdata(write(tmp_path, body_lines()), ["v(dq_pad)"])
    assert np.array_equal(plain["v(dq_pad)"], read_wrdata(CASE, ["v(dq_pad)"])["v(dq_pad)"])


def test_name_case_folded():
    waves = read_wrdata(CASE, ["V(DQ_PAD)"])
    assert waves["V(DQ_PAD)"][0] == pytest.approx(0.48)


def test_columns_not_swapped(tmp_path):
    lines = [" time v(a) v(b)", " 0 1 2", " 1e-9 3 4"]
    waves = read_wrdata(write(tmp_path, lines), ["v(b)", "v(a)"])
    assert waves["v(a)"].tolist() == [1, 3]
    assert waves["v(b)"].tolist() == [2, 4]


# ---- garbled files ----

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def test_error_is_value_error(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def test_empty_file(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path, []), NAMES)


def test_header_only(tmp_path):
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(write(tmp_path, body_lines()[:1]), NAMES)


def test_missing_column():
    with pytest.raises(WaveformError, match="v\\(dqs_pad\\)"):
        read_wrdata(CASE, ["v(dq_pad)", "v(dqs_pad)"])


def test_no_time_column(tmp_path):
    lines = body_lines()
    lines[0] = lines[0].replace("time", "freq")
    with pytest.raises(WaveformError, match="time"):
        read_wrdata(write(tmp_path, lines), NAMES)


def test_short_row(tmp_path):
    lines = body_lines()
    lines[20] = " ".join(lines[20].split()[:-1])
    with pytest.raises(WaveformError, match="fields"):
        read_wrdata(write(tmp_path, lines), NAMES)


def test_cut_last_line(tmp_path):
    lines = body_lines()
    lines[-1] = lines[-1][:30]
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, lines), NAMES)


def test_non_numeric(tmp_path):
    lines = body_lines()
    fields = lines[10].split()
    fields[1] = "1.2x"
    lines[10] = " ".join(fields)
    with pytest.raises(WaveformError, match="numeric"):
        read_wrdata(write(tmp_path, lines), NAMES)


@pytest.mark.parametrize("bad", ["nan", "inf"])
def test_nan(tmp_path, bad):
    lines = body_lines()
    fields = lines[10].split()
    fields[2] = bad
    lines[10] = " ".join(fields)
    with pytest.raises(WaveformError, match="NaN"):
        read_wrdata(write(tmp_path, lines), NAMES)


@pytest.mark.parametrize("swap", [True, False])
def test_time_not_increasing(tmp_path, swap):
    lines = body_lines()
    if swap:
        lines[30], lines[31] = lines[31], lines[30]
    else:
        lines[31] = lines[30]
    with pytest.raises(WaveformError, match="increase"):
        read_wrdata(write(tmp_path, lines), NAMES)


def test_truncated_run(tmp_path):
    lines = body_lines()[:60]
    with pytest.raises(WaveformError, match="truncated"):
        read_wrdata(write(tmp_path, lines), NAMES, t_stop=1.5e-9)
    with pytest.raises(WaveformError, match="truncated"):
        read_wrdata(CASE, NAMES, t_stop=1.6e-9)
