# =============================================================================
# test_ngspice.py
# Phase and format on a real wrdata file
# =============================================================================

import shutil
import subprocess

import pytest

from klokvier import buffer_delay, crossings_at, lock_report, mean_phase, phase_series, read_waveforms, rising_crossings

# Behavioural sources only, so the run needs no PDK and takes about a second
DECK = """\
* locked pair from behavioural sources
.param fin=3.2e9 phi=37 td=30p
vin inp 0 sin(0 0.2 {fin})
rin inp 0 1k
bring ring 0 v = tanh(2.5*sin((2*pi*fin*time - phi*pi/180)/4))
rring ring 0 1k
bclk clk 0 v = 0.9*(1 + tanh(6*sin((2*pi*fin*(time - td) - phi*pi/180)/4)))
rclk clk 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 50n 0 1p
let vin = v(inp)
let ring = v(ring)
let clk = v(clk)
wrdata locked.txt vin ring clk
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "locked.cir").write_text(DECK)
    result = subprocess.run(
        [ngspice, "-b", "locked.cir"], cwd=folder, capture_output=True, text=True, timeout=300
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return read_waveforms(folder / "locked.txt", ("vin", "ring", "clk"))


def test_ngspice_phase(ngspice_run):
    report = lock_report(ngspice_run, 3.2e9, 1.8)
    assert report.locked
    assert report.phase_deg == pytest.approx(37.0, abs=0.05)
    assert report.phase_span_deg < 0.05
    assert report.duty_pct == pytest.approx(50.0, abs=0.05)


def test_ngspice_delayed_clk(ngspice_run):
    waves = ngspice_run
    inputs = rising_crossings(waves.time, waves["vin"])
    clk = crossings_at(waves.time, waves["clk"], 0.9, "rising")
    _, phases = phase_series(inputs, clk)
    assert mean_phase(phases) == pytest.approx(37.0 + 360 * 3.2e9 * 30e-12, abs=0.05)


def test_ngspice_buffer_delay(ngspice_run):
    # clk follows the ring by td on the rising edge, and by td + 625 ps on the falling one
    assert buffer_delay(ngspice_run, 1.8, "rising") == pytest.approx(30e-12, abs=0.5e-12)
    assert buffer_delay(ngspice_run, 1.8, "falling") == pytest.approx(655e-12, abs=0.5e-12)
