# ==============================================================================
# mode_switch.py   Lock time after the test pin falls, at one corner
# ==============================================================================

import time

import divider
from klokvier import lock_time
from lock import figure

# The ring has settled by SETTLE_NS, as in the search. The run then holds the
# 70 ns bound of the mode_lock row, one lock window of 40 ns and 10 ns margin.
TEST_FALL_NS = divider.SETTLE_NS + 2
AFTER_NS     = 120
SAVED_NS     = divider.SETTLE_NS


def switch(setup, code):
    """Test falls with the input on; returns the waves and the time at which the test pin falls."""
    name = "switch"
    stop_ns = TEST_FALL_NS + AFTER_NS
    text = divider.deck(setup, name, code, 1, divider.SOURCE_PEAK, divider.INPUT_HZ, stop_ns, SAVED_NS,
                        "v(test)", test_fall_ns=TEST_FALL_NS)
    text = text.replace(".endc", f"meas tran test_fall when v(test)={setup.vdd / 2} fall=1\n.endc")
    output = divider.simulate(setup, name, text)

    # The kit buffer delays the source's edge by tens of picoseconds
    edge_s = divider.measured(output, "test_fall")
    if not TEST_FALL_NS <= edge_s * 1e9 <= TEST_FALL_NS + 1:
        raise divider.SimulationError(f"test falls at {edge_s * 1e9:.3f} ns, not within 1 ns of {TEST_FALL_NS} ns")
    waves = divider.read_waveforms(setup.folder / f"{name}.dat", ("vin", "ring", "clk"))
    return waves, edge_s


def measure(setup):
    """Trim by its own search, then the lock time after the switch to the mission mode."""
    started = time.process_time()

    # Trim search, injection off
    result = divider.search(setup)
    code = result["code"]
    figure("trim_code", code)
    figure("f0_test_mhz", result["frequency"][code] / 1e6)
    figure("search_railed", int(result["railed"]))

    # Mode switch
    waves, edge_s = switch(setup, code)
    figure("test_fall_ns", edge_s * 1e9)
    lock = lock_time(waves, divider.INPUT_HZ, edge_s)
    figure("lock_ns", lock.time_s * 1e9)
    figure("mode_phase_deg", lock.phase_deg)

    figure("cpu_s", divider.cpu_seconds(started))
    return lock


if __name__ == "__main__":
    divider.run_bench("mode_switch", measure)
