# ==============================================================================
# lock.py   Trim search, mission, mode switch and locked runs
# ==============================================================================

import sys
import time

import divider
import klokvier
from klokvier import fit_three_point, lock_report, lock_time, mean_frequency, rising_crossings
from klokvier.lock import RING_HYSTERESIS

LOCKED = {"3g10": 3.10e9, "3g20": 3.20e9, "3g30": 3.30e9}
REACH = 0.042                      # the half-width a trimmed part relies on, from its own 4 f0
PUSH_V = 0.05                      # supply step of the pushing run, kept inside 1.62 to 1.98 V
VDD_MAX = 1.98

# The ring has settled by SETTLE_NS, as in the search. The switch run then
# holds the 70 ns bound of the mode_lock row, one lock window of 40 ns and
# 10 ns margin.
TEST_FALL_NS = divider.SETTLE_NS + 2
AFTER_NS     = 120

# Test mode with the line-rate clock on, long enough for a weak pull to lock,
# against the same code with the input off. Both are read over the same last
# 100 ns at the search's step, because f0 still moves by up to 0.02% after the
# search's read at 30 to 40 ns. The trimmed ring can run within 0.01% of
# f_in/4 by itself, where 32 cycles and 10 degrees cannot tell it from a locked
# one, so clk_out counts as locked when its frequency with the input lies
# nearer f_in/4 than its own frequency without it. The crossing count over
# 100 ns resolves about 5e-6, so a ring closer than 2e-5 to f_in/4 leaves the
# run undecided.
TEST_INPUT_NS  = 300
TEST_WINDOW_NS = 100
TEST_CYCLES    = 78                # ring cycles in the window down to 780 MHz
TEST_RESOLVED  = 2e-5

# Current sources whose Vds must stay 100 mV above Vdsat: block instance,
# cell, model and the terminals that pick them out
SOURCES = [("xref",  "bias_ref",    "nfet_01v8",     {"d": "vcas1"}),
           ("xref",  "bias_ref",    "nfet_01v8",     {"d": "vcas2", "g": "vbn"}),
           ("xref",  "bias_ref",    "nfet_01v8",     {"d": "vcas5"}),
           ("xref",  "bias_ref",    "nfet_01v8_lvt", {"d": "vbn"}),
           ("xref",  "bias_ref",    "nfet_01v8_lvt", {"d": "vloop", "g": "vcn"}),
           ("xref",  "bias_ref",    "nfet_01v8_lvt", {"d": "vshift"}),
           ("xref",  "bias_ref",    "pfet_01v8_lvt", {"d": "vcas3"}),
           ("xref",  "bias_ref",    "pfet_01v8_lvt", {"d": "vbn"}),
           ("xref",  "bias_ref",    "pfet_01v8_lvt", {"d": "vcn"}),
           ("xref",  "bias_ref",    "nfet_01v8",     {"d": "vcp", "g": "vbn"}),
           ("xref",  "bias_ref",    "pfet_01v8",     {"g": "vbp"}),
           ("xref",  "bias_ref",    "nfet_01v8_lvt", {"s": "vbp"}),
           ("xref",  "bias_ref",    "nfet_01v8",     {"d": "vbp"}),
           ("xdac",  "trim_dac",    "pfet_01v8",     {"g": "vbp"}),
           ("xdac",  "trim_dac",    "nfet_01v8",     {"d": "dac_out", "g": "vtail"}),
           ("xdac",  "trim_dac",    "nfet_01v8",     {"d": "rep_tail", "g": "copy_bias"}),
           ("xdac",  "trim_dac",    "nfet_01v8",     {"d": "vtail", "g": "amp_mirror"}),
           ("xring", "ring_core",   "nfet_01v8",     {"g": "vtail"}),
           ("xinj",  "inject_bias", "nfet_01v8",     {"g": "vtail"}),
           ("xinj",  "inject_bias", "pfet_01v8_lvt", {"g": "mirror", "d": "rep"})]


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def ring_loads(setup):
    """The ring's PMOS loads, whose currents together are the ring's supply current."""
    return divider.instances(setup, "ring_core", "pfet_01v8_lvt", s="vdd")


def current_sources(setup):
    """One of each group of current sources on the same nets, which share their Vds."""
    return [(block, name, model) for block, cell, model, nets in SOURCES
            for name in divider.instances(setup, cell, model, distinct=True, **nets)]


def mission(setup, name, code, fin, amplitude, stop_ns=divider.LOCK_NS, start_ns=None, margins=False):
    """A mission-mode run with the ring's supply current and tail level measured over its window."""
    start_ns = stop_ns - divider.WINDOW_NS if start_ns is None else start_ns
    window = f"from={start_ns}n to={stop_ns}n"
    loads = [divider.probe("xring", load, "pfet_01v8_lvt", "id") for load in ring_loads(setup)]
    lines = [f"meas tran load{k}_a avg {load} {window}" for k, load in enumerate(loads)]
    lines += [f"meas tran tail{k}_min min v(xdut.xring.tail{k}) {window}" for k in range(4)]
    probes = loads + [f"v(xdut.xring.tail{k})" for k in range(4)]

    sources = current_sources(setup) if margins else []
    for k, (block, device, model) in enumerate(sources):
        for parameter in ("vds", "vdsat"):
            probes.append(divider.probe(block, device, model, parameter))
            lines.append(f"meas tran source{k}_{parameter} avg {probes[-1]} {window}")

    text = divider.deck(setup, name, code, 0, amplitude, fin, stop_ns, start_ns, " ".join(probes))
    output = divider.simulate(setup, name, text.replace(".endc", "\n".join(lines) + "\n.endc"))
    waves = divider.read_waveforms(setup.folder / f"{name}.dat", ("vin", "ring", "clk"))
    margin = {f"{block}.{device}": abs(divider.measured(output, f"source{k}_vds")) - abs(divider.measured(output, f"source{k}_vdsat"))
              for k, (block, device, _) in enumerate(sources)}
    return {"waves": waves, "supply_a": divider.measured(output, "supply_a"), "margin_v": margin,
            "ring_a": sum(abs(divider.measured(output, f"load{k}_a")) for k in range(len(loads))),
            "tail_min_v": min(divider.measured(output, f"tail{k}_min") for k in range(4))}


def switch(setup, code):
    """Test falls with the input on; returns the waves and the time at which the test pin falls."""
    name = "switch"
    stop_ns = TEST_FALL_NS + AFTER_NS
    text = divider.deck(setup, name, code, 1, divider.SOURCE_PEAK, divider.INPUT_HZ, stop_ns, divider.SETTLE_NS,
                        "v(test)", test_fall_ns=TEST_FALL_NS)
    text = text.replace(".endc", f"meas tran test_fall when v(test)={setup.vdd / 2} fall=1\n.endc")
    output = divider.simulate(setup, name, text)

    # The kit buffer delays the source's edge by tens of picoseconds
    edge_s = divider.measured(output, "test_fall")
    if not TEST_FALL_NS <= edge_s * 1e9 <= TEST_FALL_NS + 1:
        raise divider.SimulationError(f"test falls at {edge_s * 1e9:.3f} ns, not within 1 ns of {TEST_FALL_NS} ns")
    waves = divider.read_waveforms(setup.folder / f"{name}.dat", ("vin", "ring", "clk"))
    return waves, edge_s


def test_mode(setup, code, name, amplitude):
    """Output frequency of a test-mode run at code over its last 100 ns."""
    start_ns = TEST_INPUT_NS - TEST_WINDOW_NS
    divider.simulate(setup, name, divider.deck(setup, name, code, 1, amplitude, divider.INPUT_HZ, TEST_INPUT_NS,
                                               start_ns, step_ps=divider.FREE_STEP_PS))
    waves = divider.read_waveforms(setup.folder / f"{name}.dat", ("ring",))
    crossings = rising_crossings(waves.time, waves["ring"], RING_HYSTERESIS)
    crossings = crossings[crossings >= start_ns * 1e-9]
    if crossings.size < TEST_CYCLES + 1:
        raise divider.SimulationError(f"{name}: {crossings.size - 1} ring cycles in the last {TEST_WINDOW_NS} ns, "
                                      f"{TEST_CYCLES} needed")
    return mean_frequency(crossings)


def pushed_supply(vdd):
    """The supply of the pushing run: 50 mV up, or down where up leaves the specified range."""
    return round(vdd + PUSH_V if vdd + PUSH_V <= VDD_MAX + 1e-9 else vdd - PUSH_V, 3)


def measure(setup):
    """Every lock figure at the setup's corner, printed as it is found."""
    started = time.process_time()

    # Trim search, injection off
    result = divider.search(setup)
    code, frequency = result["code"], result["frequency"]
    figure("trim_code", code)
    figure("search_railed", int(result["railed"]))
    if result["step_pct"] is not None:
        figure("trim_step_pct", result["step_pct"])
    figure("search_fmax_mhz", max(frequency.values()) / 1e6)

    f0 = frequency[code]
    figure("f0_test_mhz", f0 / 1e6)
    figure("trim_error_pct", 100 * abs(f0 - divider.TARGET_HZ) / divider.TARGET_HZ)

    # Ends of the trim range, and the room they leave beyond 800 MHz
    ends = {end: frequency[end] for end in (0, 63) if end in frequency}
    missing = [end for end in (0, 63) if end not in ends]
    ends |= dict(zip(missing, divider.parallel([lambda end=end: divider.free_running(setup, end) for end in missing])))
    figure("f_code00_mhz", ends[0] / 1e6)
    figure("f_code63_mhz", ends[63] / 1e6)
    room_low = 100 * (1 - ends[0] / divider.TARGET_HZ)
    room_high = 100 * (ends[63] / divider.TARGET_HZ - 1)
    figure("room_low_pct", room_low)
    figure("room_high_pct", room_high)
    figure("room_pct", min(room_low, room_high))

    # Test mode with the input on, the switch to the mission mode, zero and half
    # amplitude, three locked frequencies and the reach from 4 f0; the longest
    # runs go first
    fins = LOCKED | {"reach_low": 4 * f0 * (1 - REACH), "reach_high": 4 * f0 * (1 + REACH)}
    jobs = {"mission_0mv": lambda: mission(setup, "mission_0mv", code, divider.INPUT_HZ, 0.0,
                                           divider.SEARCH_NS, divider.SETTLE_NS - 2),
            "ring_150mv": lambda: mission(setup, "ring_150mv", code, divider.INPUT_HZ, divider.SOURCE_PEAK / 2, 40, 20)}
    jobs |= {f"lock_{name}": (lambda fin=fin, name=name: mission(setup, f"lock_{name}", code, fin, divider.SOURCE_PEAK,
                                                                 margins=name == "3g20"))
             for name, fin in fins.items()}
    vdd_pushed = pushed_supply(setup.vdd)
    jobs["push"] = lambda: divider.free_running(setup, code, f"push_{code:02d}", vdd=vdd_pushed)
    jobs = {"test_input": lambda: test_mode(setup, code, "test_input", divider.SOURCE_PEAK),
            "test_free": lambda: test_mode(setup, code, "test_free", 0.0),
            "switch": lambda: switch(setup, code)} | jobs
    runs = dict(zip(jobs, divider.parallel(jobs.values())))

    # Lock time after the test pin falls
    waves, edge_s = runs.pop("switch")
    figure("test_fall_ns", edge_s * 1e9)
    lock = lock_time(waves, divider.INPUT_HZ, edge_s)
    figure("lock_ns", lock.time_s * 1e9)
    figure("mode_phase_deg", lock.phase_deg)

    # Test mode with the input on, against the same code with it off
    f_input, f_free = runs.pop("test_input"), runs.pop("test_free")
    target = divider.INPUT_HZ / 4
    figure("test_free_mhz", f_free / 1e6)
    figure("test_input_mhz", f_input / 1e6)
    figure("test_pull_pct", 100 * (f_input - f_free) / f_free)
    if abs(f_free / target - 1) < TEST_RESOLVED:
        print(f"# test mode undecided: the ring runs {f_free / 1e6:.4f} MHz without the input", file=sys.stderr)
        figure("test_input_locked", 1)
    else:
        fraction = (f_input - f_free) / (target - f_free)
        figure("test_lock_fraction", fraction)
        figure("test_input_locked", int(fraction >= 0.5))

    # Supply pushing at the trimmed code, test mode
    f0_pushed = runs.pop("push")
    figure("push_vdd_v", vdd_pushed)
    figure("f0_pushed_mhz", f0_pushed / 1e6)
    figure("supply_pushing_pct_per_v", 100 * abs(f0_pushed - f0) / f0 / PUSH_V)
    figure("supply_pushing_signed_pct_per_v", 100 * (f0_pushed - f0) / f0 / (vdd_pushed - setup.vdd))

    free = runs["mission_0mv"]["waves"]
    f0_mission = divider.free_running_frequency(free.time, free["clk"], setup.vdd / 2, after=divider.SETTLE_NS * 1e-9)
    figure("f0_mission_mhz", f0_mission / 1e6)

    points = []
    for name, fin in fins.items():
        report = lock_report(runs[f"lock_{name}"]["waves"], fin, setup.vdd)
        figure(f"locked_{name}", int(report.locked))
        if report.locked:
            points.append((fin, report.phase_deg))
            figure(f"phase_{name}_deg", report.phase_deg)
        else:
            print(f"# not locked at {name}: {'; '.join(report.faults)}", file=sys.stderr)
        if report.duty_pct is not None:
            figure("duty_pct", report.duty_pct)

    locked = runs["lock_3g20"]
    figure("buffer_delay_ps", buffer_delay(locked["waves"], setup.vdd) * 1e12)
    figure("power_mw", -locked["supply_a"] * setup.vdd * 1e3)
    figure("tail_min_v", min(run["tail_min_v"] for run in runs.values()))
    figure("ring_ua_000mv", runs["mission_0mv"]["ring_a"] * 1e6)
    figure("ring_ua_150mv", runs["ring_150mv"]["ring_a"] * 1e6)
    figure("ring_ua_300mv", locked["ring_a"] * 1e6)
    worst = min(locked["margin_v"], key=locked["margin_v"].get)
    print(f"# smallest saturation margin in {worst}")
    figure("sat_margin_mv", 1e3 * locked["margin_v"][worst])

    # Adler fit through every locked point at 300 mV; the half-width that a
    # trimmed part relies on is its reach from its own 4 f0 to the nearer edge
    fit = None
    if len(points) >= 3:
        fit = fit_three_point(points)
        figure("fit_halfwidth_pct", fit.halfwidth_pct)
        figure("centre_mhz", fit.centre_hz / 1e6)
        figure("edge_low_ghz", fit.edge_low_hz / 1e9)
        figure("edge_high_ghz", fit.edge_high_hz / 1e9)
        figure("mode_shift_pct", 100 * (f0 - fit.centre_hz) / fit.centre_hz)
        figure("halfwidth_pct", 100 * min(fit.edge_high_hz / (4 * f0) - 1, 1 - fit.edge_low_hz / (4 * f0)))
    else:
        print("# fewer than three locked points, so no Adler fit", file=sys.stderr)

    figure("cpu_s", divider.cpu_seconds(started))
    return {"code": code, "runs": runs, "fit": fit}


def buffer_delay(waves, vdd):
    """Mean delay from the ring's stage-0 rising crossing to the next clk_out falling edge, the buffer's sense."""
    return klokvier.buffer_delay(waves, vdd, klokvier.CLK_EDGE)


if __name__ == "__main__":
    divider.run_bench("lock", measure)
