"""Spur bench: the whole transistor PLL started in lock, canceller off and then on.

One run serves both modes. The loop starts in lock in bypass, settles, and
its sidebands at fref and 2 fref with the canceller off are taken over the
cycles before cancel_req rises. The canceller then comes on, the loop
settles again, and the last cycles of the run give them with it on.
"""

import argparse
import sys
from dataclasses import replace

import numpy as np

from . import calibrate, lockrun, measure, spice, top
from .top import REF_PERIOD, LoopSetup

BYPASS_SETTLE_CYCLES = 2
CANCEL_SETTLE_CYCLES = 4
MEASURE_CYCLES = 8


def window_mean(t, values, start):
    """Time average of a waveform over MEASURE_CYCLES whole reference cycles from start."""
    inside = (t >= start) & (t <= start + MEASURE_CYCLES * REF_PERIOD)
    span = t[inside][-1] - t[inside][0]
    return np.trapezoid(values[inside], t[inside]) / span


def figures(edges, kvco, vdd, start):
    """Spur figures over MEASURE_CYCLES whole reference cycles from start."""
    fref = 1 / REF_PERIOD
    t, vctrl = edges.waves["vctrl"]
    window = dict(t_start=start, cycles=MEASURE_CYCLES, detrend=True)
    ripple = measure.fundamental(t, vctrl, fref, **window)
    spur = measure.spur_dbc(t, vctrl, kvco, fref, **window)
    ripple2 = measure.fundamental(t, vctrl, fref, harmonic=2, **window)
    spur2 = measure.spur_dbc(t, vctrl, kvco, fref, harmonic=2, **window)
    crossing = measure.spur_from_crossings_dbc(edges.out, fref, **window)

    power = -vdd * window_mean(*edges.waves["supply"], start)

    refs = edges.ref[(edges.ref >= start) & (edges.ref < start + MEASURE_CYCLES * REF_PERIOD)]
    errors = measure.phase_errors_ps(refs, edges.fdiv, cycles=refs.size)
    return {"ripple_mv": ripple * 1e3, "spur_dbc": spur, "crossing_dbc": crossing,
            "ripple2_mv": ripple2 * 1e3, "spur2_dbc": spur2,
            "power_mw": power * 1e3, "phase_ps": measure.worst(np.abs(errors), "max"),
            "first_ps": errors[0], "last_ps": errors[-1]}


def summary(results):
    """The bench's figure lines from the figures of each canceller mode run."""
    main_mode = results.get("on", results["off"])
    lines = [f"spur_dbc = {main_mode['spur_dbc']:.3f}",
             f"spur2_dbc = {main_mode['spur2_dbc']:.3f}",
             f"phase_error_ps = {main_mode['phase_ps']:.3f}",
             f"crosscheck_db = {abs(main_mode['spur_dbc'] - main_mode['crossing_dbc']):.3f}",
             f"power_mw = {main_mode['power_mw']:.4f}"]
    if "on" not in results:
        lines.append("# spur_dbc, spur2_dbc, phase_error_ps, crosscheck_db, power_mw: "
                     "canceller off")
        return lines

    off, on = results["off"], results["on"]
    worst_off = measure.worst([off["spur_dbc"], off["spur2_dbc"]], "max")
    worst_on = measure.worst([on["spur_dbc"], on["spur2_dbc"]], "max")
    lines += [f"spur_off_dbc = {off['spur_dbc']:.3f}",
              f"spur2_off_dbc = {off['spur2_dbc']:.3f}",
              f"cancel_gain_db = {off['spur_dbc'] - on['spur_dbc']:.3f}",
              f"cancel_gain_worst_db = {worst_off - worst_on:.3f}"]
    return lines


def calibrated(ctx, ratio):
    """Band, vctrl, Kvco and pump code from the open-loop oscillator, with the presets laid."""
    target = ratio / REF_PERIOD
    cal = calibrate.find(ctx, target=target)
    icp = calibrate.gain_trim(ratio, cal.kvco)
    top.preset(ctx, icp, cal.vctrl)
    print(f"# corner {ctx.corner}, N = {ratio}, band {cal.band}, vctrl {cal.vctrl:.4f} V, "
          f"Kvco {cal.kvco / 1e9:.3f} GHz/V, icp code {icp}, calibration CPU {cal.cpu_s:.0f} s")
    return LoopSetup(band=cal.band, icp=icp, ratio=ratio, vctrl=cal.vctrl, kvco=cal.kvco), cal


def lock(ctx, setup, kvco, cancel="both"):
    """The lock run: probe, retune, align, then the loop in bypass and with the canceller on.

    Returns the run's edges and the times of its windows and events.
    """
    found = lockrun.probe(ctx, setup)
    setup = lockrun.retune(setup, found, kvco)
    setup, aligned = lockrun.align(setup, found, lag=0.0)
    print(f"# probe run: CPU {found.cpu_s:.0f} s")

    # off window ends where cancel_req rises, the on window ends the run
    off_start = aligned + BYPASS_SETTLE_CYCLES * REF_PERIOD + REF_PERIOD / 2
    cancel_at = off_start + MEASURE_CYCLES * REF_PERIOD
    on_start = cancel_at + CANCEL_SETTLE_CYCLES * REF_PERIOD
    stop = on_start + MEASURE_CYCLES * REF_PERIOD + REF_PERIOD / 4
    if cancel == "off":
        cancel_at, stop = None, cancel_at + REF_PERIOD / 4
    edges = lockrun.simulate(ctx, "lock", replace(setup, cancel_at=cancel_at, stop=stop))
    print(f"# lock run: CPU {edges.cpu_s:.0f} s, canceller requested at "
          f"{(cancel_at or 0) * 1e9:.1f} ns, stop {stop * 1e9:.1f} ns")
    return edges, {"off_start": off_start, "on_start": on_start, "cancel_at": cancel_at,
                   "stop": stop}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--cancel", choices=["off", "both"], default="both")
    args = parser.parse_args(argv)

    ctx = spice.Context("spur", args.corner)
    top.lay_out(ctx)
    setup, cal = calibrated(ctx, args.ratio)
    edges, windows = lock(ctx, setup, cal.kvco, args.cancel)
    off_start, on_start = windows["off_start"], windows["on_start"]

    results = {"off": figures(edges, cal.kvco, ctx.vdd, off_start)}
    if args.cancel == "both":
        results["on"] = figures(edges, cal.kvco, ctx.vdd, on_start)
    for mode, found_figures in results.items():
        text = ", ".join(f"{key} {value:.3f}" for key, value in found_figures.items())
        print(f"# canceller {mode}: {text}")

    for line in summary(results):
        print(line)
    print(f"lock_cpu_s = {edges.cpu_s:.1f}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
