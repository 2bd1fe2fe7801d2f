# =============================================================================
# test_waveforms.py
# Reader of wrdata files, good and bad
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

import synthetic
from klokvier import WaveformError, read_waveforms

CASES = Path(__file__).resolve().parent.parent / "cases"


def test_round_trip(tmp_path):
    columns = synthetic.run(duration=5e-9)
    path = synthetic.write(tmp_path / "run.txt", columns)
    waves = read_waveforms(path, ("vin", "ring", "clk"))

    np.testing.assert_allclose(waves.time, columns["time"], rtol=1e-8)
    for name in ("vin", "ring", "clk"):
        np.testing.assert_allclose(waves[name], columns[name], rtol=1e-8, atol=1e-12)


def test_columns_selected_by_name(tmp_path):
    columns = synthetic.run(duration=2e-9)
    reordered = {name: columns[name] for name in ("clk", "time", "ring", "vin")}
    waves = read_waveforms(synthetic.write(tmp_path / "run.txt", reordered))
    np.testing.assert_allclose(waves.time, columns["time"], rtol=1e-8)
    np.testing.assert_allclose(waves["clk"], columns["clk"], rtol=1e-8, atol=1e-12)
    np.testing.assert_allclose(waves["vin"], columns["vin"], rtol=1e-8, atol=1e-12)


def test_unknown_column_on_access():
    waves = read_waveforms(CASES / "no_crossings.txt")
    with pytest.raises(WaveformError, match="no column 'out'"):
        waves["out"]


@pytest.mark.parametrize(
    "case, message",
    [
        ("empty.txt", "empty file"),
        ("header_only.txt", "fewer than two data rows"),
        ("garbled.txt", "garbled"),
        ("ragged.txt", "garbled"),
        ("nan.txt", "non-finite value in column ring"),
        ("no_header.txt", "not a header"),
        ("missing_column.txt", "lacks column clk"),
        ("time_backwards.txt", "time decreases"),
        ("repeated_time.txt", "repeats time"),
        ("does_not_exist.txt", "No such file"),
    ],
)
def test_bad_files(case, message):
    with pytest.raises(WaveformError, match=message):
        read_waveforms(CASES / case, ("vin", "ring", "clk"))


def test_extra_fields_rejected(tmp_path):
    path = tmp_path / "extra.txt"
    path.write_text(" time vin\n0 1 2\n1e-12 2 3\n2e-12 3 4\n")
    with pytest.raises(WaveformError, match="3 fields but the header names 2"):
        read_waveforms(path)


def test_binary_rejected(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"time vin\n\x00\xff\xfe\x80\n")
    with pytest.raises(WaveformError):
        read_waveforms(path)


def test_directory_rejected(tmp_path):
    with pytest.raises(WaveformError):
        read_waveforms(tmp_path)
