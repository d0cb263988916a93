"""Bands bench: every band code at the two ends of the control window."""

import argparse
import re
import sys

from . import spice
from .measure import band_figures

CELLS = ["bias", "ring", "bandbank", "buffer", "tapload"]
LOW, HIGH = 0.3, 0.7                    # vl and vh as shares of vdd
CODES = range(32)
STOP = 1.8e-9
MAX_STEP = 2e-12

def static(name, level):
    return f"v{name} {name}_src 0 {level:.6g}\nr{name} {name}_src {name} 1k\n"


def body(vdd):
    lines = ["* supply", f"vdd vdd 0 {vdd:.6g}", ""]
    lines += ["* modes, code and control voltage through source resistors"]
    lines.append(static("bias_en", vdd) + static("ring_en", vdd) + static("vctrl", LOW * vdd))
    lines += [static(f"band{bit}", 0.0) for bit in range(5)]
    lines.append("")

    lines += ["* bias, the unused outputs into diode loads",
              "xbias bias_en ibias_pump ibias_ring ibias_comp vdd 0 bias",
              "Nlp ibias_pump ibias_pump 0 0 nmos_rvt nfin=2",
              "Nlc ibias_comp ibias_comp 0 0 nmos_rvt nfin=2", ""]

    phases = " ".join(f"p{k}" for k in range(8))
    bits = " ".join(f"band{bit}" for bit in range(5))
    lines += ["* oscillator, banks, buffers and tap loads",
              f"xring vctrl ring_en ibias_ring {phases} vdd 0 ring"]
    for k in range(8):
        lines.append(f"xbank{k} p{k} {bits} vdd 0 bandbank")
        lines.append(f"xbuf{k} p{k} lane{k} tap{k} vdd 0 buffer")
        lines.append(f"xload{k} tap{k} vdd 0 tapload")
    lines.append("")

    # start from a snapshot of the running ring, so a few periods suffice
    high = 0.65 * vdd
    lines.append(".ic " + " ".join(f"v(p{k})={high if k < 4 else 0:.3g}" for k in range(4 * 2)))
    lines.append(f".ic v(xring.rail)={high:.3g} v(xring.vbp)={0.35 * vdd:.3g}")
    lines.append("")

    # KLU halves the run time of this sweep; it is never used for .noise
    lines.append(".options klu")

    lines += [".control", "save v(lane0)", f"let half = {vdd / 2:.6g}"]
    lines.append("foreach code " + " ".join(str(code) for code in CODES))
    lines.append("  let rest = $code")
    for bit in range(5):
        lines.append(f"  let level = (rest - 2 * floor(rest / 2)) * {vdd:.6g}")
        lines.append(f"  alter vband{bit} dc = $&level")
        lines.append("  let rest = floor(rest / 2)")
    lines.append(f"  foreach vc {LOW * vdd:.6g} {HIGH * vdd:.6g}")
    lines.append("    alter vvctrl dc = $vc")
    lines.append(f"    tran {MAX_STEP:.3g} {STOP:.3g} 0 {MAX_STEP:.3g} uic")
    lines.append("    meas tran period trig v(lane0) val=half rise=2 targ v(lane0) val=half rise=4")
    lines.append("    let f = 2 / period")
    lines.append("    echo \"point $code $vc $&f\"")
    lines.append("    destroy all")
    lines.append("  end")
    lines.append("end")
    lines += ["echo run_complete", ".endc"]
    return "\n".join(lines)


def parse(output):
    points = {}
    for match in re.finditer(r"(?m)^point\s+(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", output):
        points[(int(match.group(1)), float(match.group(2)))] = float(match.group(3))
    return points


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

    try:
        output = ctx.run("sweep", body(ctx.vdd))
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    points = parse(output)
    low, high = round(LOW * ctx.vdd, 6), round(HIGH * ctx.vdd, 6)
    f_low, f_high = [], []
    for code in CODES:
        found = [value for (point_code, vc), value in points.items()
                 if point_code == code and abs(vc - low) < 1e-6]
        found_high = [value for (point_code, vc), value in points.items()
                      if point_code == code and abs(vc - high) < 1e-6]
        if not found or not found_high or min(found + found_high) <= 0:
            print(f"error: band {code} has no frequency", file=sys.stderr)
            return 1
        f_low.append(found[0])
        f_high.append(found_high[0])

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
