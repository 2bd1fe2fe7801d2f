# =============================================================================
# test_cli.py
# Command line figures and failures
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from klokvier import fit_three_point, fit_two_point

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"


def cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "klokvier", *map(str, arguments)],
        capture_output=True,
        text=True,
        env=environment,
        timeout=120,
    )


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, value = (field.strip() for field in line.split("="))
        values[name] = float(value)
    return values


def assert_failed(result):
    assert result.returncode == 2, result.stderr
    assert "=" not in result.stdout
    message = result.stderr.strip()
    assert message and "\n" not in message and "Traceback" not in message


@pytest.fixture(scope="module")
def locked_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("lock") / "locked.txt"
    return synthetic.write(path, synthetic.run(phase_deg=37.0, duty_pct=48.0))


# --- lock --------------------------------------------------------------------


def test_lock_prints_figures(locked_file):
    result = cli("lock", locked_file, "--fin", "3.2e9", "--vdd", "1.8", "--name", "3g20")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["locked_3g20", "phase_3g20_deg", "fout_3g20_mhz", "duty_3g20_pct"]
    assert values["locked_3g20"] == 1
    assert values["phase_3g20_deg"] == pytest.approx(37.0, abs=0.05)
    assert values["fout_3g20_mhz"] == pytest.approx(800.0, abs=1e-3)
    assert values["duty_3g20_pct"] == pytest.approx(48.0, abs=0.05)


def test_lock_not_locked(tmp_path):
    path = synthetic.write(tmp_path / "run.txt", synthetic.run(ratio=4.1))
    result = cli("lock", path, "--fin", "3.2e9", "--vdd", "1.8", "--name", "3g20")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["locked_3g20"] == 0
    assert values["fout_3g20_mhz"] == pytest.approx(3200 / 4.1, abs=1e-3)
    assert "not locked" in result.stderr


def test_lock_renamed_columns(tmp_path):
    columns = synthetic.run()
    renamed = {"time": columns["time"], "v(clk_out)": columns["clk"], "in": columns["vin"], "s0": columns["ring"]}
    path = synthetic.write(tmp_path / "run.txt", renamed)
    result = cli("lock", path, "--fin", "3.2e9", "--vdd", "1.8", "--vin", "in", "--ring", "s0", "--clk", "v(clk_out)")
    assert result.returncode == 0, result.stderr
    assert figures(result)["locked"] == 1


# --- freq --------------------------------------------------------------------


def test_freq(tmp_path):
    columns = synthetic.run(ratio=3.9, duration=15e-9)
    path = synthetic.write(tmp_path / "free.txt", {name: columns[name] for name in ("time", "ring", "clk")})
    result = cli("freq", path, "--vdd", "1.8", "--name", "f0")
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"f0_mhz": pytest.approx(3200 / 3.9, abs=1e-3)}

    ring = cli("freq", path, "--vdd", "1.8", "--name", "f0", "--column", "ring", "--level", "0", "--count", "5")
    assert figures(ring)["f0_mhz"] == pytest.approx(3200 / 3.9, abs=1e-3)


# --- fit ---------------------------------------------------------------------


def adler_points(centre, amplitude, alpha, positions):
    phases = alpha + np.degrees(np.arcsin(positions))
    return [(4 * (centre + amplitude * x), phase) for x, phase in zip(positions, phases)]


def point_arguments(points):
    arguments = []
    for fin, phase in points:
        arguments += ["--point", f"{float(fin)!r}:{float(phase)!r}"]
    return arguments


def test_fit_two_points():
    points = adler_points(800e6, 44e6, -30.0, [-0.7, 0.7])
    result = cli("fit", "--f0", "800e6", *point_arguments(points), "--name", "tt")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    fit = fit_two_point(800e6, points)
    assert list(values) == ["halfwidth_tt_pct", "edge_low_tt_ghz", "edge_high_tt_ghz", "alpha_tt_deg"]
    assert values["halfwidth_tt_pct"] == pytest.approx(5.5, abs=1e-4)
    assert values["edge_low_tt_ghz"] == pytest.approx(fit.edge_low_hz / 1e9, abs=1e-6)
    assert values["edge_high_tt_ghz"] == pytest.approx(3.376, abs=1e-6)
    assert values["alpha_tt_deg"] == pytest.approx(-30.0, abs=1e-3)


def test_fit_three_points():
    points = adler_points(808e6, 44e6, 40.0, [-0.85, 0.0, 0.85])
    result = cli("fit", "--f0", "800e6", *point_arguments(points))
    assert result.returncode == 0, result.stderr
    values = figures(result)
    fit = fit_three_point(points)
    assert list(values) == [
        "halfwidth_pct",
        "edge_low_ghz",
        "edge_high_ghz",
        "alpha_deg",
        "centre_mhz",
        "centre_offset_pct",
    ]
    assert values["centre_mhz"] == pytest.approx(808.0, abs=1e-4)
    assert values["centre_offset_pct"] == pytest.approx(1.0, abs=1e-4)
    assert values["halfwidth_pct"] == pytest.approx(100 * 44 / 808, abs=1e-4)
    assert values["edge_low_ghz"] == pytest.approx(fit.edge_low_hz / 1e9, abs=1e-6)


@pytest.mark.parametrize(
    "arguments",
    [
        ["--f0", "800e6", "--point", "3.1e9:20", "--point", "3.3e9:20"],
        ["--f0", "800e6", "--point", "3.1e9:20"],
        ["--point", "3.1e9:20", "--point", "3.3e9:60"],
        ["--f0", "800e6", "--point", "3.1e9:20", "--point", "3.3e9:abc"],
        ["--f0", "800e6", "--point", "3.1e9:20", "--point", "3.2e9:40", "--point", "3.3e9:40"],
        ["--f0", "0", "--point", "3.1e9:-20", "--point", "3.2e9:10", "--point", "3.3e9:40"],
        ["--f0", "800e6", "--point", "3.1e9:nan", "--point", "3.2e9:10", "--point", "3.3e9:40"],
    ],
)
def test_fit_failures(arguments):
    assert_failed(cli("fit", *arguments))


# --- Bad inputs --------------------------------------------------------------


@pytest.mark.parametrize(
    "case",
    [
        "does_not_exist.txt",
        "empty.txt",
        "header_only.txt",
        "garbled.txt",
        "ragged.txt",
        "nan.txt",
        "no_header.txt",
        "missing_column.txt",
        "time_backwards.txt",
        "repeated_time.txt",
        "no_crossings.txt",
    ],
)
@pytest.mark.parametrize("command", ["lock", "freq"])
def test_bad_file(case, command):
    arguments = ["--fin", "3.2e9"] if command == "lock" else []
    assert_failed(cli(command, CASES / case, "--vdd", "1.8", "--name", "x", *arguments))


def test_flat_ring(tmp_path):
    columns = synthetic.run()
    columns["ring"] = np.zeros_like(columns["time"])
    columns["clk"] = np.zeros_like(columns["time"])
    path = synthetic.write(tmp_path / "flat.txt", columns)
    assert_failed(cli("lock", path, "--fin", "3.2e9", "--vdd", "1.8", "--name", "3g20"))
    assert_failed(cli("freq", path, "--vdd", "1.8", "--name", "f0"))


def test_flat_input(tmp_path):
    columns = synthetic.run()
    columns["vin"] = np.zeros_like(columns["time"])
    path = synthetic.write(tmp_path / "flat.txt", columns)
    assert_failed(cli("lock", path, "--fin", "3.2e9", "--vdd", "1.8", "--name", "3g20"))


def test_wrong_fin(locked_file):
    assert_failed(cli("lock", locked_file, "--fin", "3.3e9", "--vdd", "1.8", "--name", "3g30"))


def test_nan_deep_in_file(tmp_path):
    columns = synthetic.run()
    columns["clk"][-100] = np.nan
    path = synthetic.write(tmp_path / "nan.txt", columns)
    assert_failed(cli("lock", path, "--fin", "3.2e9", "--vdd", "1.8", "--name", "3g20"))


def test_missing_arguments():
    assert_failed(cli("lock", CASES / "no_crossings.txt", "--vdd", "1.8"))
    assert cli().returncode == 2


# --- plot --------------------------------------------------------------------


def test_plot(locked_file, tmp_path):
    png = tmp_path / "run.png"
    result = cli("plot", locked_file, png)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
