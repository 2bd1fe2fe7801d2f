# ==============================================================================
# main.py   Whole divider at tt: trim, lock, Adler fit and plot
# ==============================================================================

import argparse
import sys
from pathlib import Path

import divider
import local
import lock
from klokvier import KlokvierError, plot


def main():
    parser = argparse.ArgumentParser(description="Trim and lock the whole divider at one corner.")
    parser.add_argument("--out", default="build/main")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--png", default="doc/plots/locked_tt.png")
    parser.add_argument("--core", help="netlist of ring_core to use in place of its schematic (the extracted layout)")
    options = parser.parse_args()

    setup = local.setup(options.corner, options.out, options.core)
    print(f"# ring_core from {options.core or 'its schematic'}")
    runs = lock.measure(setup)["runs"]
    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    locked = runs["lock_3g20"]["waves"]
    plot(locked.path, options.png, start=locked.time[-1] - 5e-9, span=5e-9)
    print(f"# locked waveform plotted in {options.png}")


if __name__ == "__main__":
    try:
        main()
    except (divider.SimulationError, KlokvierError, OSError, KeyError) as error:
        print(f"main run failed: {error}", file=sys.stderr)
        sys.exit(1)
