# ==============================================================================
# plots.py   Datasheet plots from the recorded runs
# ==============================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

MARGIN = 0.10                      # edge points of the sweep, as a share of the fitted half-width
ROWS_GHZ = (3.10, 3.30)


def read_records(path, columns):
    with open(path, newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or any(column not in rows[0] for column in columns):
        raise ValueError(f"{path}: no rows with the columns {', '.join(columns)}")
    return rows


# ------------------------------------------------------------------------------
# Lock band against input amplitude
# ------------------------------------------------------------------------------

def band_plot(record, png, corner="tt"):
    """Fitted band edges at each recorded amplitude, with the inside and outside transients."""
    rows = [row for row in read_records(record, ("corner", "amplitude", "edge", "side", "fin_ghz", "result"))
            if row["corner"] == corner]
    amplitudes = sorted({row["amplitude"] for row in rows}, key=lambda name: int(name.rstrip("mv")))
    if not amplitudes:
        raise ValueError(f"{record}: no rows at {corner}")

    figure, axis = pyplot.subplots(figsize=(6, 4))
    edges = {"low": [(0.0, None)], "high": [(0.0, None)]}
    for name in amplitudes:
        millivolts = int(name.rstrip("mv"))
        found = {(row["edge"], row["side"]): row for row in rows if row["amplitude"] == name}
        inside_low, inside_high = float(found["low", "inside"]["fin_ghz"]), float(found["high", "inside"]["fin_ghz"])

        # The inside points sit at (1 - MARGIN) of the fitted half-width from the centre
        centre = (inside_low + inside_high) / 2
        half = (inside_high - inside_low) / 2 / (1 - MARGIN)
        edges["low"].append((millivolts, centre - half))
        edges["high"].append((millivolts, centre + half))
        edges["low"][0] = (0.0, centre)
        edges["high"][0] = (0.0, centre)

        for row in found.values():
            locked = "locked=1" in row["result"]
            axis.plot(millivolts, float(row["fin_ghz"]), "o" if locked else "x",
                      color="tab:green" if locked else "tab:red", markersize=6,
                      markerfacecolor="none" if "MISS" in row["result"] else None)

    for edge in edges.values():
        axis.plot([point[0] for point in edge], [point[1] for point in edge], color="tab:blue", linewidth=1)
    for row in ROWS_GHZ:
        axis.axhline(row, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlim(0, 320)
    axis.set_xlabel("source amplitude, peak differential (mV)")
    axis.set_ylabel("input frequency (GHz)")
    axis.set_title(f"Lock band at {corner}: Adler fit (line), locked (o) and not (x)\n{record} (make sweep)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# f0 against trim code
# ------------------------------------------------------------------------------

def f0_plot(record, png):
    """The model's f0 table at every corner, from the block simulations."""
    rows = read_records(record, ("corner", "code", "f0_mhz"))
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    figure, axis = pyplot.subplots(figsize=(6, 4))
    for corner in corners:
        points = sorted((int(row["code"]), float(row["f0_mhz"])) for row in rows if row["corner"] == corner)
        if len(points) != 64:
            raise ValueError(f"{record}: {corner} has {len(points)} codes, not 64")
        axis.plot([code for code, _ in points], [f0 for _, f0 in points], label=corner, linewidth=1)
    axis.axhline(800, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("f0, test mode (MHz)")
    axis.set_xlim(0, 63)
    axis.set_title(f"f0 against trim code, block simulations\n{record} (make f0-table)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# f0 against temperature
# ------------------------------------------------------------------------------

LABEL_STYLES = {"before": "--", "after": "-"}
SUPPLY_COLOURS = {"1.62": "tab:blue", "1.98": "tab:red"}


def f0_temperature_plot(record, png):
    """f0 relative to its 27 C value at each supply, before the bias change dashed and after it solid."""
    rows = read_records(record, ("label", "vdd_v", "temp_c", "f0_rel_pct"))
    figure, axis = pyplot.subplots(figsize=(6, 4))
    drawn = 0
    for label, style in LABEL_STYLES.items():
        for vdd, colour in SUPPLY_COLOURS.items():
            points = sorted((float(row["temp_c"]), float(row["f0_rel_pct"])) for row in rows
                            if row["label"] == label and row["vdd_v"] == vdd)
            if points:
                axis.plot([temp for temp, _ in points], [rel for _, rel in points], style, color=colour,
                          marker="o", markersize=3, linewidth=1, label=f"{label}, {vdd} V")
                drawn += 1
    if not drawn:
        raise ValueError(f"{record}: no rows labelled {' or '.join(LABEL_STYLES)}")
    for bound in (-2, 2):
        axis.axhline(bound, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f0 change from 27 C (%)")
    axis.set_title(f"f0 against temperature at code 21, test mode, tt\n{record} (make f0-temperature)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the recorded runs.")
    parser.add_argument("--sweep", help="the edge sweep record (make sweep), for the band plot")
    parser.add_argument("--f0", help="the model's f0 table record (make f0-table), for the f0 plot")
    parser.add_argument("--temperature", default="runs/f0_temperature.csv")
    parser.add_argument("--out", default="doc/plots")
    options = parser.parse_args()
    Path(options.out).mkdir(parents=True, exist_ok=True)
    if options.sweep:
        band_plot(options.sweep, Path(options.out) / "band_amplitude.png")
    if options.f0:
        f0_plot(options.f0, Path(options.out) / "f0_code.png")
    f0_temperature_plot(options.temperature, Path(options.out) / "f0_temperature.png")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
