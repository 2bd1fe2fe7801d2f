# ==============================================================================
# lock.py   Trim search, mission run and locked runs at one corner
# ==============================================================================

import resource
import sys
import time

import divider
import numpy as np
from klokvier import KlokvierError, crossings_at, fit_three_point, lock_report, rising_crossings

TAIL_PROBES = " ".join(f"v(xdut.xring.tail{k})" for k in range(4))
TAIL_CURRENT = "@m.xdut.xring.xmt0.msky130_fd_pr__nfet_01v8[id]"
LOCKED = {"3g10": 3.10e9, "3g20": 3.20e9, "3g30": 3.30e9}


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def mission(setup, name, code, fin, amplitude, stop_ns=divider.LOCK_NS):
    """A mission-mode run with the tail figures measured over its window."""
    start_ns = stop_ns / 2
    probes = f"{TAIL_PROBES} {TAIL_CURRENT}"
    extra = "\n".join([f"meas tran tail_a avg {TAIL_CURRENT} from={start_ns}n to={stop_ns}n",
                       *(f"meas tran tail{k}_min min v(xdut.xring.tail{k}) from={start_ns}n to={stop_ns}n" for k in range(4))])
    text = divider.deck(setup, name, code, 0, amplitude, fin, stop_ns, start_ns, probes).replace(".endc", extra + "\n.endc")
    output = divider.simulate(setup, name, text)
    waves = divider.read_waveforms(setup.folder / f"{name}.dat", ("vin", "ring", "clk"))
    return {"waves": waves, "supply_a": divider.measured(output, "supply_a"), "tail_a": divider.measured(output, "tail_a"),
            "tail_min_v": min(divider.measured(output, f"tail{k}_min") for k in range(4))}


def measure(setup):
    """Every lock figure at the setup's corner, printed as it is found."""
    started = time.process_time()

    # Trim search, injection off
    result = divider.search(setup)
    code, frequency = result["code"], result["frequency"]
    figure("trim_code", code)
    figure("f0_test_mhz", frequency[code] / 1e6)
    figure("trim_error_pct", 100 * abs(frequency[code] - divider.TARGET_HZ) / divider.TARGET_HZ)
    figure("search_railed", int(result["railed"]))
    if result["step_pct"] is not None:
        figure("trim_step_pct", result["step_pct"])
    for end in (0, 63):
        if end in frequency:
            figure(f"f_code{end:02d}_mhz", frequency[end] / 1e6)
    figure("search_fmax_mhz", max(frequency.values()) / 1e6)

    # Mission mode: zero amplitude, then locked at three frequencies and at half amplitude
    jobs = {"mission_0mv": lambda: mission(setup, "mission_0mv", code, divider.INPUT_HZ, 0.0, 40),
            "lock_150mv": lambda: mission(setup, "lock_150mv", code, divider.INPUT_HZ, divider.SOURCE_PEAK / 2)}
    jobs |= {f"lock_{name}": (lambda fin=fin, name=name: mission(setup, f"lock_{name}", code, fin, divider.SOURCE_PEAK))
             for name, fin in LOCKED.items()}
    runs = dict(zip(jobs, divider.parallel(jobs.values())))

    free = runs["mission_0mv"]["waves"]
    f0_mission = divider.free_running_frequency(free.time, free["clk"], setup.vdd / 2, after=divider.SETTLE_NS * 1e-9)
    figure("f0_mission_mhz", f0_mission / 1e6)

    points = []
    for name, fin in LOCKED.items():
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
    figure("tail_ua_000mv", runs["mission_0mv"]["tail_a"] * 1e6)
    figure("tail_ua_150mv", runs["lock_150mv"]["tail_a"] * 1e6)
    figure("tail_ua_300mv", locked["tail_a"] * 1e6)

    # Adler fit through the three locked points, edges about the fitted centre
    fit = None
    if len(points) == 3:
        fit = fit_three_point(points)
        figure("halfwidth_pct", fit.halfwidth_pct)
        figure("centre_mhz", fit.centre_hz / 1e6)
        figure("edge_low_ghz", fit.edge_low_hz / 1e9)
        figure("edge_high_ghz", fit.edge_high_hz / 1e9)
        figure("mode_shift_pct", 100 * (frequency[code] - fit.centre_hz) / fit.centre_hz)
    else:
        print("# fewer than three locked points, so no Adler fit", file=sys.stderr)

    figure("cpu_s", time.process_time() - started + sum_children())
    return {"code": code, "runs": runs, "fit": fit}


def buffer_delay(waves, vdd):
    """Mean delay from the ring's stage-0 rising crossing to the next clk_out edge of either sense."""
    ring = rising_crossings(waves.time, waves["ring"], 0.1)
    clock = np.sort(np.concatenate([crossings_at(waves.time, waves["clk"], vdd / 2, edge, 0.1 * vdd)
                                    for edge in ("rising", "falling")]))
    delays = [clock[clock > edge][0] - edge for edge in ring[-33:] if (clock > edge).any()]
    if not delays:
        raise KlokvierError("no clk_out edge follows the ring's crossings")
    return float(np.mean(delays))


def sum_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        measure(divider.Setup.from_signoff())
    except (divider.SimulationError, KlokvierError, OSError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
