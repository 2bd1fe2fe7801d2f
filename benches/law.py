# ==============================================================================
# law.py   Free-running f0 against tail current over the trim codes
# ==============================================================================

import argparse
import sys

import numpy as np

import divider
import local

CODES = (0, 1, 8, 16, 24, 32, 40, 48, 56, 62, 63)


def stage_tail(setup):
    """Current probes of stage 0's tail devices; the layout's units may have drain and source swapped."""
    names = []
    for end in ("d", "s"):
        try:
            names += divider.instances(setup, "ring_core", "nfet_01v8", g="vtail", **{end: "tail0"})
        except divider.SimulationError:
            pass
    if not names:
        raise divider.SimulationError("no tail device of stage 0 found")
    return [divider.probe("xring", name, "nfet_01v8", "id") for name in names]


def point(setup, code):
    """Test-mode f0 and the settled DC current of one ring tail at a code."""
    name = f"law_{code:02d}"
    stop = divider.SEARCH_NS
    tails = stage_tail(setup)
    text = divider.deck(setup, name, code, 1, 0.0, divider.INPUT_HZ, stop, 0, " ".join(tails),
                        step_ps=divider.FREE_STEP_PS)
    lines = [f"meas tran tail{k}_a avg {probe} from={divider.SETTLE_NS}n to={stop}n" for k, probe in enumerate(tails)]
    output = divider.simulate(setup, name, text.replace(".endc", "\n".join(lines) + "\n.endc"))
    waves = divider.read_waveforms(setup.folder / f"{name}.dat", ("clk",))
    f0 = divider.free_running_frequency(waves.time, waves["clk"], setup.vdd / 2, after=divider.SETTLE_NS * 1e-9)
    return code, sum(abs(divider.measured(output, f"tail{k}_a")) for k in range(len(tails))), f0


def main():
    parser = argparse.ArgumentParser(description="Measure f0 against tail current at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/law")
    parser.add_argument("--core", help="netlist of ring_core to use in place of its schematic (the extracted layout)")
    options = parser.parse_args()

    setup = local.setup(options.corner, options.out, options.core)
    print(f"# ring_core from {options.core or 'its schematic'}")
    rows = divider.parallel([lambda code=code: point(setup, code) for code in CODES])
    for code, tail, f0 in rows:
        print(f"code {code:2d}   tail {tail * 1e6:6.1f} uA   f0 {f0 / 1e6:7.1f} MHz")

    # f0 = k * I^a, fitted in logarithms
    tail = np.array([row[1] for row in rows])
    f0 = np.array([row[2] for row in rows])
    exponent, offset = np.polyfit(np.log(tail), np.log(f0), 1)
    nominal = np.exp((np.log(divider.TARGET_HZ) - offset) / exponent)
    code = np.interp(nominal, tail, [row[0] for row in rows])
    print(f"exponent_a = {exponent:.4g}")
    print(f"tail_800mhz_ua = {nominal * 1e6:.4g}")
    print(f"nominal_code = {code:.3g}")

    # Steps at both ends of the range, where the exponent is largest and smallest
    print(f"step_code00_pct = {100 * (f0[1] / f0[0] - 1):.4g}")
    print(f"step_code62_pct = {100 * (f0[-1] / f0[-2] - 1):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (divider.SimulationError, OSError) as error:
        print(f"law run failed: {error}", file=sys.stderr)
        sys.exit(1)
