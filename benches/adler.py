# ==============================================================================
# adler.py   Adler fits at 300 mV and 150 mV, typical corner
# ==============================================================================

import sys
import time

import divider
import model_params
import model_runs
from klokvier import KlokvierError, centre_shift_pct, fit_three_point, lock_report, width_ratio, write_parameters
from lock import figure

# Outer points at 0.85 of the predicted half-width keep the three-point fit
# well conditioned. The prediction comes from probes at f0 and 2% either side,
# because a centre held at f0 put the upper outer point past the real edge.
OUTER = (0.85, 0.7, 0.55)
PROBE = 0.02
AMPLITUDES = {"300mv": divider.SOURCE_PEAK, "150mv": divider.SOURCE_PEAK / 2}

# The centre probe at 300 mV is the run that the model is timed against
SPEED_NS = 120
PARAMETERS = "model_parameters.txt"


def differential(amplitude):
    """Peak differential source amplitude of a per-leg amplitude, the model's input."""
    return 2 * amplitude


def phase(setup, name, code, fin, amplitude, stop_ns=divider.LOCK_NS):
    waves, _ = divider.locked_run(setup, name, code, fin, amplitude, stop_ns)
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
    waves, _ = divider.locked_run(setup, "mission_0mv", code, divider.INPUT_HZ, 0.0, divider.SEARCH_NS,
                                  divider.SETTLE_NS - 2)
    f0 = divider.free_running_frequency(waves.time, waves["clk"], setup.vdd / 2, after=divider.SETTLE_NS * 1e-9)
    figure("f0_mission_mhz", f0 / 1e6)

    # Prediction at each amplitude from three close probes
    probes = [(name, k, 4 * f0 * (1 + k * PROBE), amplitude) for name, amplitude in AMPLITUDES.items() for k in (0, -1, 1)]
    found = divider.parallel([lambda p=p: phase(setup, f"probe_{p[0]}_{p[1] + 1}", code, p[2], p[3],
                                                SPEED_NS if p[:2] == ("300mv", 0) else divider.LOCK_NS)
                              for p in probes])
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
    model(setup, code, fits, probes[0][2])
    figure("cpu_s", divider.cpu_seconds(started))


def model(setup, code, fits, speed_fin):
    """The real-number model from block simulations and the 150 mV fit, judged at 300 mV."""
    table = model_params.f0_table(setup)["table_hz"]
    ek_hz_per_v = fits["150mv"].amplitude_hz / differential(AMPLITUDES["150mv"])
    path = (setup.folder / PARAMETERS).resolve()
    write_parameters(path, table, ek_hz_per_v, fits["150mv"].alpha_deg, (
        f"klokvier_model parameters at {setup.corner}, written by benches/adler.py",
        "f0 from the DAC sweep and ring transients, E k and alpha from the Adler fit at 150 mV"))
    figure("model_ek_mhz_per_v", ek_hz_per_v / 1e6)
    figure("model_f0_mhz", table[code] / 1e6)

    # Lock width at 300 mV: the model's found by stepping its input frequency, the
    # transistors' from the fit, whose edges runs/band_sweep.csv confirms at tt
    low, high = model_runs.edges(setup, path, code, differential(AMPLITUDES["300mv"]))
    fit = fits["300mv"]
    width = fit.edge_high_hz - fit.edge_low_hz
    figure("model_width_mhz", (high - low) / 1e6)
    figure("width_300mv_mhz", width / 1e6)
    figure("model_width_error_pct", 100 * abs((high - low) - width) / width)

    # Speed against ngspice on the same 120 ns locked run
    spice = setup.cpu["probe_300mv_1"]
    seconds = model_runs.run_seconds(setup, path, code, speed_fin, differential(AMPLITUDES["300mv"]), SPEED_NS)
    figure("ngspice_run_cpu_s", spice)
    figure("model_run_cpu_s", seconds)
    figure("model_speed_ratio", spice / seconds)


if __name__ == "__main__":
    try:
        main()
    except (divider.SimulationError, KlokvierError, OSError) as error:
        print(f"adler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
