# =============================================================================
# __main__.py
# Command line of the locking measurement
# =============================================================================

import argparse
import sys

from .adler import fit_three_point, fit_two_point
from .errors import KlokvierError
from .lock import CLK_HYSTERESIS, free_running_frequency, lock_report
from .plot import plot
from .waveforms import read_waveforms

# Exit status of a measurement that cannot be made, the same as argparse's
FAILED = 2


def label(*parts):
    return "_".join(part for part in parts if part)


def scaled(value, factor):
    return None if value is None else value / factor


# --- Subcommands -------------------------------------------------------------


def run_lock(options):
    waves = read_waveforms(options.file, (options.vin, options.ring, options.clk))
    report = lock_report(
        waves, options.fin, options.vdd, vin=options.vin, ring=options.ring, clk=options.clk
    )
    name = options.name
    figures = [
        (label("locked", name), int(report.locked), "{:d}"),
        (label("phase", name, "deg"), report.phase_deg, "{:.3f}"),
        (label("fout", name, "mhz"), scaled(report.fout_hz, 1e6), "{:.4f}"),
        (label("duty", name, "pct"), report.duty_pct, "{:.3f}"),
    ]
    notes = [f"not locked: {fault}" for fault in report.faults]
    return figures, notes


def run_freq(options):
    waves = read_waveforms(options.file, (options.column,))
    level = options.vdd / 2 if options.level is None else options.level
    frequency = free_running_frequency(
        waves.time,
        waves[options.column],
        level,
        count=options.count,
        after=options.after,
        hysteresis=CLK_HYSTERESIS * options.vdd,
    )
    return [(label(options.name, "mhz"), frequency / 1e6, "{:.4f}")], []


def run_fit(options):
    name = options.name
    if options.f0 is not None and not 0 < options.f0 < float("inf"):
        raise KlokvierError(f"--f0 must be a positive frequency, not {options.f0}")
    if len(options.point) >= 3:
        fit = fit_three_point(options.point)
    else:
        if options.f0 is None:
            raise KlokvierError("a two-point fit needs --f0")
        fit = fit_two_point(options.f0, options.point)

    figures = [
        (label("halfwidth", name, "pct"), fit.halfwidth_pct, "{:.4f}"),
        (label("edge_low", name, "ghz"), fit.edge_low_hz / 1e9, "{:.6f}"),
        (label("edge_high", name, "ghz"), fit.edge_high_hz / 1e9, "{:.6f}"),
        (label("alpha", name, "deg"), fit.alpha_deg, "{:.3f}"),
    ]
    if fit.centre_fitted:
        figures.append((label("centre", name, "mhz"), fit.centre_hz / 1e6, "{:.4f}"))
        if options.f0 is not None:
            offset = 100.0 * (fit.centre_hz - options.f0) / options.f0
            figures.append((label("centre_offset", name, "pct"), offset, "{:.4f}"))
    return figures, []


def run_plot(options):
    plot(options.file, options.png, start=options.start, span=options.span)
    return [], []


# --- Arguments ---------------------------------------------------------------


def point(text):
    try:
        fin, phase = (float(field) for field in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected FIN_HZ:PHASE_DEG, got {text!r}") from None
    return fin, phase


class Parser(argparse.ArgumentParser):
    """Reports a usage error on one line, like every other failure."""

    def error(self, message):
        self.exit(FAILED, f"klokvier: {' '.join(message.split())} (see {self.prog} -h)\n")


def parser():
    main = Parser(prog="python -m klokvier", description="Injection-locking measurement")
    commands = main.add_subparsers(dest="command", required=True, parser_class=Parser)

    lock = commands.add_parser("lock", help="judge division by four on a locked run")
    lock.add_argument("file")
    lock.add_argument("--fin", type=float, required=True, help="input frequency in Hz")
    lock.add_argument("--vdd", type=float, required=True, help="supply in V, clk_out is judged at vdd/2")
    lock.add_argument("--name", default="", help="suffix of the printed names")
    lock.add_argument("--vin", default="vin", help="column of the differential input")
    lock.add_argument("--ring", default="ring", help="column of the stage-0 differential output")
    lock.add_argument("--clk", default="clk", help="column of clk_out")
    lock.set_defaults(run=run_lock)

    freq = commands.add_parser("freq", help="free-running frequency of an injection-off run")
    freq.add_argument("file")
    freq.add_argument("--vdd", type=float, required=True, help="supply in V")
    freq.add_argument("--name", default="f0", help="printed name")
    freq.add_argument("--after", type=float, default=3e-9, help="ignore crossings before this time in s")
    freq.add_argument("--count", type=int, default=None, help="use only the last COUNT rising crossings")
    freq.add_argument("--column", default="clk", help="column to measure")
    freq.add_argument("--level", type=float, default=None, help="crossing level in V (default vdd/2)")
    freq.set_defaults(run=run_freq)

    fit = commands.add_parser("fit", help="Adler fit of locked points")
    fit.add_argument("--f0", type=float, default=None, help="free-running frequency in Hz")
    fit.add_argument("--point", type=point, action="append", required=True, metavar="FIN:PHASE_DEG")
    fit.add_argument("--name", default="", help="suffix of the printed names")
    fit.set_defaults(run=run_fit)

    draw = commands.add_parser("plot", help="draw a few ns of vin, ring and clk")
    draw.add_argument("file")
    draw.add_argument("png")
    draw.add_argument("--start", type=float, default=None, help="start time in s (default: last span)")
    draw.add_argument("--span", type=float, default=5e-9, help="span in s")
    draw.set_defaults(run=run_plot)
    return main


# --- Entry -------------------------------------------------------------------


def main(argv=None):
    options = parser().parse_args(argv)

    # Nothing is printed until every figure is known, so a failure never
    # leaves a partial set of figures for the reader to pick up.
    try:
        figures, notes = options.run(options)
        lines = []
        for name, value, form in figures:
            if value is None:
                notes.append(f"{name} not measured")
                continue
            lines.append(f"{name} = {form.format(value)}")
    except (KlokvierError, ValueError, OSError) as error:
        print(f"klokvier: {' '.join(str(error).split())}", file=sys.stderr)
        return FAILED

    for note in notes:
        print(f"klokvier: {note}", file=sys.stderr)
    if lines:
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
