# ==============================================================================
# law.py   Free-running f0 against tail current over the trim codes
# ==============================================================================

import argparse
import sys

import numpy as np

import divider
import local

TAIL = "@m.xdut.xring.xmt0.msky130_fd_pr__nfet_01v8[id]"
CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)


def point(setup, code):
    """Test-mode f0 and the settled DC current of one ring tail at a code."""
    name = f"law_{code:02d}"
    stop = divider.SEARCH_NS
    text = divider.deck(setup, name, code, 1, 0.0, divider.INPUT_HZ, stop, 0, TAIL)
    text = text.replace(".endc", f"meas tran tail_a avg {TAIL} from={divider.SETTLE_NS}n to={stop}n\n.endc")
    output = divider.simulate(setup, name, text)
    waves = divider.read_waveforms(setup.folder / f"{name}.dat", ("clk",))
    f0 = divider.free_running_frequency(waves.time, waves["clk"], setup.vdd / 2, after=divider.SETTLE_NS * 1e-9)
    return code, divider.measured(output, "tail_a"), f0


def main():
    parser = argparse.ArgumentParser(description="Measure f0 against tail current at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/law")
    options = parser.parse_args()

    setup = local.setup(options.corner, options.out)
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


if __name__ == "__main__":
    try:
        main()
    except (divider.SimulationError, OSError) as error:
        print(f"law run failed: {error}", file=sys.stderr)
        sys.exit(1)
