"""Spur bench: the whole transistor PLL started in lock, canceller on and off."""

import argparse
import math
import sys
from dataclasses import replace

import numpy as np

from . import calibrate, lockrun, measure, spice
from .top import REF_PERIOD, LoopSetup

BYPASS_CYCLES = 2
SETTLE_CYCLES = 6
MEASURE_CYCLES = 4


def run(ctx, setup, aligned, cancel):
    """One run started in lock in bypass; the canceller is requested two cycles later when on.

    Acquisition belongs to bypass. Before the pump starts the canceller would hold
    vctrl on its 50 fF alone, where start-up kicks move it and with it the
    divider's edges, so the alignment would no longer hold.
    """
    enable = aligned + BYPASS_CYCLES * REF_PERIOD
    setup = replace(setup, cancel_at=enable if cancel else None,
                    stop=enable + (SETTLE_CYCLES + MEASURE_CYCLES + 0.75) * REF_PERIOD)
    return lockrun.simulate(ctx, f"lock_{'on' if cancel else 'off'}", setup)


def figures(edges, kvco, ratio, vdd):
    fref = 1 / REF_PERIOD
    t, vctrl = edges.waves["vctrl"]
    start = t[-1] - MEASURE_CYCLES * REF_PERIOD
    ripple = measure.fundamental(t, vctrl, fref, t_start=start, cycles=MEASURE_CYCLES)
    spur = measure.spur_dbc(t, vctrl, kvco, fref, t_start=start, cycles=MEASURE_CYCLES)
    crossing = measure.spur_from_crossings_dbc(edges.out, fref, t_start=start,
                                               cycles=MEASURE_CYCLES)
    t_supply, current = edges.waves["supply"]
    inside = t_supply >= start
    span = t_supply[-1] - t_supply[inside][0]
    power = -vdd * np.trapezoid(current[inside], t_supply[inside]) / span
    errors = measure.phase_errors_ps(edges.ref, edges.fdiv, cycles=MEASURE_CYCLES)
    return {"ripple_mv": ripple * 1e3, "spur_dbc": spur, "crossing_dbc": crossing,
            "power_mw": power * 1e3, "phase_ps": float(np.max(np.abs(errors)))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--cancel", choices=["on", "off", "both"], default="both")
    args = parser.parse_args(argv)

    ctx = spice.Context("spur", args.corner)
    target = args.ratio / REF_PERIOD
    cal = calibrate.find(ctx, target=target)
    icp = calibrate.gain_trim(args.ratio, cal.kvco)
    print(f"# corner {ctx.corner}, N = {args.ratio}, band {cal.band}, vctrl {cal.vctrl:.4f} V, "
          f"Kvco {cal.kvco / 1e9:.3f} GHz/V, icp code {icp}")

    ic = lockrun.analog_preset(ctx, icp, cal.vctrl)
    ic.update(lockrun.preset(cal.vctrl, ctx.vdd))
    setup = LoopSetup(band=cal.band, icp=icp, ratio=args.ratio, vctrl=cal.vctrl, ic=ic)
    setup = lockrun.retune(ctx, setup, cal.kvco)
    setup, aligned = lockrun.align(ctx, setup, lag=0.0)

    results = {}
    for mode in (["on", "off"] if args.cancel == "both" else [args.cancel]):
        edges = run(ctx, setup, aligned, mode == "on")
        results[mode] = figures(edges, cal.kvco, args.ratio, ctx.vdd)
        text = ", ".join(f"{key} {value:.3f}" for key, value in results[mode].items())
        print(f"# canceller {mode}: {text}, CPU {edges.cpu_s:.0f} s")

    if "on" in results:
        on = results["on"]
        print(f"spur_dbc = {on['spur_dbc']:.3f}")
        print(f"crosscheck_db = {abs(on['spur_dbc'] - on['crossing_dbc']):.3f}")
        print(f"power_mw = {on['power_mw']:.4f}")
    if args.cancel == "off":
        print(f"spur_dbc = {results['off']['spur_dbc']:.3f}")
        print("# spur_dbc: canceller off")
    elif "off" in results:
        print(f"spur_off_dbc = {results['off']['spur_dbc']:.3f}")
    if len(results) == 2:
        print(f"cancel_gain_db = {results['off']['spur_dbc'] - results['on']['spur_dbc']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
