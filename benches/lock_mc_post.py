# ==============================================================================
# lock_mc_post.py   Lock figure of one mismatch sample
# ==============================================================================

import os
import sys
from pathlib import Path

from klokvier import KlokvierError, checked_temperature, lock_report, read_waveforms


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    used = checked_temperature((folder / "run.log").read_text(), float(os.environ["SIGNOFF_TEMP"]))
    print(f"# the deck ran at {used:g} C")

    waves = read_waveforms(folder / "lock_3g20.dat", ("vin", "ring", "clk"))
    report = lock_report(waves, 3.2e9, vdd)
    if not report.locked:
        print(f"# not locked: {'; '.join(report.faults)}", file=sys.stderr)
    print(f"locked_3g20 = {int(report.locked)}")
    if report.duty_pct is not None:
        print(f"duty_pct = {report.duty_pct:.6g}")


if __name__ == "__main__":
    try:
        main()
    except KlokvierError as error:
        print(f"lock_mc measurement failed: {error}", file=sys.stderr)
        sys.exit(2)
