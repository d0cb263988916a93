"""Bands bench: every band code at the two ends of the control window."""

import argparse
import re
import sys

from . import spice
from .calibrate import CELLS, oscillator, stop_for
from .measure import band_figures

LOW, HIGH = 0.3, 0.7                    # vl and vh as shares of vdd
CODES = range(32)
# first guess for band 0 at vl; every later run takes its neighbour's frequency
F_START = 3.0e9
# the guess may be this much fast before the run comes up short of its last edge
SLACK = 1.08
RETRIES = 2


def band_run(ctx, code, share, guess):
    """f of one band at one share of vdd; a run that ends short is rerun longer, a bounded number of times."""
    vctrl = share * ctx.vdd
    name = f"band{code:02d}_{'vh' if share == HIGH else 'vl'}"
    for attempt in range(RETRIES + 1):
        stop = stop_for(guess / SLACK ** (attempt + 1))
        try:
            return oscillator(ctx, name, code, vctrl, stop)
        except spice.SimulationError as error:
            # only a run too short for its edges is rerun; any other error stands
            if "no frequency" not in str(error) and "out of interval" not in str(error):
                raise
            if attempt == RETRIES:
                raise
            guess /= 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="PNG of the band ranges")
    args = parser.parse_args(argv)

    ctx = spice.Context("bands", args.corner, blocks=CELLS)
    for cell in CELLS:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", ctx.netlist):
            print(f"error: cell {cell} is missing", file=sys.stderr)
            return 1

    # The codes at vl and the codes at vh go side by side, the second in a folder of its own.
    # Along each, every run takes its neighbour's frequency as its guess.
    def along(work, share):
        found, guess = [], F_START
        for code in CODES:
            found.append(band_run(work, code, share, guess))
            guess = found[-1]
        return found

    high_ctx = ctx.beside("vh")
    try:
        f_low, f_high = spice.parallel(lambda: along(ctx, LOW), lambda: along(high_ctx, HIGH))
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    low, high = LOW * ctx.vdd, HIGH * ctx.vdd
    print(f"# band  f at vl = {low:.4g} V (GHz)  f at vh = {high:.4g} V (GHz)")
    for code in CODES:
        print(f"# {code:2d}  {f_low[code] / 1e9:.4f}  {f_high[code] / 1e9:.4f}")

    try:
        fmin, fmax, overlap = band_figures(f_low, f_high)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.plot:
        from . import plots
        plots.band_ranges(f_low, f_high, args.plot, f"bands at {ctx.corner}, schematic")
    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
