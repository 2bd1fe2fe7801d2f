# ==============================================================================
# adler.py   Adler fits at 300 mV and 150 mV, typical corner
# ==============================================================================

import sys
import time

import divider
from klokvier import KlokvierError, centre_shift_pct, fit_three_point, lock_report, width_ratio

# Outer points at 0.85 of the predicted half-width keep the three-point fit
# well conditioned. The prediction comes from probes at f0 and 2% either side,
# because a centre held at f0 put the upper outer point past the real edge.
OUTER = (0.85, 0.7, 0.55)
PROBE = 0.02
AMPLITUDES = {"300mv": divider.SOURCE_PEAK, "150mv": divider.SOURCE_PEAK / 2}


def figure(name, value):
    print(f"{name} = {value:.6g}")


def phase(setup, name, code, fin, amplitude):
    waves, _ = divider.locked_run(setup, name, code, fin, amplitude)
    report = lock_report(waves, fin, setup.vdd)
    if not report.locked:
        raise KlokvierError(f"{name} at {fin / 1e9:.4f} GHz is not locked: {'; '.join(report.faults)}")
    return fin, report.phase_deg


def outer_point(setup, name, code, fit, sign, amplitude):
    """The outermost locked point of OUTER about the predicted centre, and the fraction used.

    The ring's phase response flattens near the band edges, so the sine fit of
    close probes overstates the width; a point that does not lock is retried inward.
    """
    for fraction in OUTER:
        fin = 4 * fit.centre_hz * (1 + sign * fraction * fit.halfwidth_pct / 100)
        waves, _ = divider.locked_run(setup, f"{name}_{round(100 * fraction)}", code, fin, amplitude)
        report = lock_report(waves, fin, setup.vdd)
        if report.locked:
            return (fin, report.phase_deg), fraction
        print(f"# {name} at {fraction} of the predicted half-width is not locked", file=sys.stderr)
    raise KlokvierError(f"{name}: no outer point locked down to {OUTER[-1]} of the predicted half-width")


def main():
    setup = divider.Setup.from_signoff()
    started = time.process_time()
    code = divider.search(setup)["code"]
    figure("trim_code", code)

    # Free-running f0 in mission mode at zero amplitude, the two-point centre
    waves, _ = divider.locked_run(setup, "mission_0mv", code, divider.INPUT_HZ, 0.0, 40, 0)
    f0 = divider.free_running_frequency(waves.time, waves["clk"], setup.vdd / 2, after=divider.SETTLE_NS * 1e-9)
    figure("f0_mission_mhz", f0 / 1e6)

    # Prediction at each amplitude from three close probes
    probes = [(name, k, 4 * f0 * (1 + k * PROBE), amplitude) for name, amplitude in AMPLITUDES.items() for k in (0, -1, 1)]
    found = divider.parallel([lambda p=p: phase(setup, f"probe_{p[0]}_{p[1] + 1}", code, p[2], p[3]) for p in probes])
    centre_points = {}
    predicted = {}
    for (name, k, _, _), point in zip(probes, found):
        centre_points.setdefault(name, []).append(point)
    for name, points in centre_points.items():
        predicted[name] = fit_three_point(points)
        figure(f"halfwidth_{name}_probe_pct", predicted[name].halfwidth_pct)

    # Outer points about the predicted centre, and the three-point fits
    outer = [(name, sign) for name in AMPLITUDES for sign in (-1, 1)]
    found = divider.parallel([lambda p=p: outer_point(setup, f"outer_{p[0]}_{'low' if p[1] < 0 else 'high'}", code,
                                                      predicted[p[0]], p[1], AMPLITUDES[p[0]]) for p in outer])
    for (name, sign), (_, fraction) in zip(outer, found):
        figure(f"outer_{name}_{'low' if sign < 0 else 'high'}_fraction", fraction)
    fits = {}
    for name in AMPLITUDES:
        points = [centre_points[name][0]] + [point for (which, _), (point, _) in zip(outer, found) if which == name]
        fits[name] = fit_three_point(points)
        figure(f"halfwidth_{name}_pct", fits[name].halfwidth_pct)
        figure(f"centre_{name}_mhz", fits[name].centre_hz / 1e6)
        figure(f"alpha_{name}_deg", fits[name].alpha_deg)

    figure("width_ratio", width_ratio(fits["150mv"], fits["300mv"]))
    figure("centre_shift_pct", abs(centre_shift_pct(fits["150mv"], fits["300mv"])))
    figure("centre_shift_signed_pct", centre_shift_pct(fits["150mv"], fits["300mv"]))
    figure("cpu_s", divider.cpu_seconds(started))


if __name__ == "__main__":
    try:
        main()
    except (divider.SimulationError, KlokvierError, OSError) as error:
        print(f"adler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
