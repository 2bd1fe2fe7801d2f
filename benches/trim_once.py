# ==============================================================================
# trim_once.py   Trim at 27 C, then lock at the corner's temperature
# ==============================================================================

import sys
import time

import divider
from klokvier import lock_report
from lock import LOCKED, figure

TRIM_C = 27.0
PREFIX = "trim_once"


def measure(setup):
    """Every trim-once figure at the setup's corner, printed as it is found."""
    started = time.process_time()
    if setup.corner == "tt":
        print(f"# {PREFIX}: at tt the part lives where it is trimmed, which the lock bench covers")
        return None

    # Search at 27 C with the corner's process, passives and supply
    result = divider.search(setup, temp=TRIM_C, prefix="search_27c")
    code = result["code"]
    f0_trim = result["frequency"][code]
    figure(f"{PREFIX}_code", code)
    figure(f"{PREFIX}_search_railed", int(result["railed"]))
    figure(f"{PREFIX}_f0_27c_mhz", f0_trim / 1e6)
    figure(f"{PREFIX}_search_temp_c", setup.temps[f"search_27c_{code:02d}"])

    # The same code at the corner's own temperature, test mode and locked at 300 mV
    jobs = {"f0": lambda: divider.free_running(setup, code, f"f0_{code:02d}")}
    jobs |= {name: (lambda fin=fin, name=name: divider.locked_run(setup, f"lock_{name}", code, fin,
                                                                  divider.SOURCE_PEAK)[0])
             for name, fin in LOCKED.items()}
    runs = dict(zip(jobs, divider.parallel(jobs.values())))

    f0_corner = runs.pop("f0")
    figure(f"{PREFIX}_f0_mhz", f0_corner / 1e6)
    figure(f"{PREFIX}_drift_pct", 100 * (f0_corner - f0_trim) / f0_trim)
    figure(f"{PREFIX}_f0_temp_c", setup.temps[f"f0_{code:02d}"])
    for name, fin in LOCKED.items():
        report = lock_report(runs[name], fin, setup.vdd)
        figure(f"{PREFIX}_{name}", int(report.locked))
        if report.locked:
            figure(f"{PREFIX}_phase_{name}_deg", report.phase_deg)
        else:
            print(f"# {PREFIX} not locked at {name}: {'; '.join(report.faults)}", file=sys.stderr)
    figure(f"{PREFIX}_lock_temp_c", setup.temps["lock_3g20"])

    figure("cpu_s", divider.cpu_seconds(started))
    return {"code": code, "drift_pct": 100 * (f0_corner - f0_trim) / f0_trim}


if __name__ == "__main__":
    divider.run_bench("trim_once", measure)
