# =============================================================================
# test_temperature.py
# Read-back of the temperature that a run used
# =============================================================================

import shutil
import subprocess

import pytest

from klokvier import KlokvierError, TemperatureError, checked_temperature, read_temperature

# The lines around the measure, as ngspice prints them
LOG = """\
Doing analysis at TEMP = {temp} and TNOM = 27.000000
supply_a            =  -2.51e-03 from=  3.600000e-08 to=  8.000000e-08
temp_c              =  {temp}
"""


def log(temp):
    return LOG.format(temp=temp)


def test_matching_read_back_passes():
    assert checked_temperature(log("2.700000e+01"), 27) == pytest.approx(27)


@pytest.mark.parametrize("asked, printed", [(-40, "-4.000000e+01"), (85, "8.500000e+01"), (27, "2.7005e+01")])
def test_read_back_within_tolerance(asked, printed):
    assert checked_temperature(log(printed), asked) == pytest.approx(asked, abs=0.01)


def test_run_at_27_read_back_as_minus_40_fails():
    with pytest.raises(TemperatureError, match="-40"):
        checked_temperature(log("-4.000000e+01"), 27)


def test_just_outside_tolerance_fails():
    with pytest.raises(TemperatureError):
        checked_temperature(log("2.702e+01"), 27)


def test_missing_read_back_fails():
    with pytest.raises(TemperatureError, match="no temp_c"):
        checked_temperature("Doing analysis at TEMP = 27.000000\nsupply_a = -2.5e-03\n", 27)


@pytest.mark.parametrize("printed", ["failed", "2.7e+0x", "nan", "inf"])
def test_garbled_read_back_fails(printed):
    with pytest.raises(TemperatureError):
        checked_temperature(log(printed), 27)


def test_conflicting_read_backs_fail():
    with pytest.raises(TemperatureError, match="different"):
        read_temperature(log("2.700000e+01") + log("8.500000e+01"))


def test_error_is_a_measurement_stop():
    assert issubclass(TemperatureError, KlokvierError)


# --- ngspice -----------------------------------------------------------------

# A later .temp overrides the first, and .options temp after them is ignored
DECK = """\
* temperature read-back
.temp -40
r1 a 0 1k
v1 a 0 1
btemper temper_c 0 v=temper
.temp 85
.options temp=10
.control
set num_threads=1
tran 1n 10n
meas tran temp_c find v(temper_c) at=10n
.endc
.end
"""


def test_ngspice_reads_back_the_last_temp_line(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "temper.cir").write_text(DECK)
    result = subprocess.run([ngspice, "-b", "temper.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert checked_temperature(result.stdout, 85) == pytest.approx(85)
    with pytest.raises(TemperatureError):
        checked_temperature(result.stdout, 10)
