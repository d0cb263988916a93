"""Spur bench: the whole transistor PLL started in lock, one run in bypass and one with the canceller on.

Both runs start from the same retuned preset and go side by side. Each gives
its sidebands at fref and 2 fref over eight cycles after two settling
cycles, with the charge that the loop still moves onto C1 in them.
"""

import argparse
import sys
from dataclasses import replace

import numpy as np

from . import calibrate, lockrun, measure, spice, top
from .top import REF_PERIOD, LoopSetup

SETTLE_CYCLES = 2
MEASURE_CYCLES = 8
C1 = 7e-12
# cancel_req rises before the on run's first S2, so its canceller is on from the second cycle
CANCEL_FROM = 1e-9


def window_mean(t, values, start):
    """Time average of a waveform over MEASURE_CYCLES whole reference cycles from start."""
    inside = (t >= start) & (t <= start + MEASURE_CYCLES * REF_PERIOD)
    span = t[inside][-1] - t[inside][0]
    return np.trapezoid(values[inside], t[inside]) / span


def figures(edges, kvco, vdd, start, c1=C1):
    """Spur figures over MEASURE_CYCLES whole reference cycles from start."""
    fref = 1 / REF_PERIOD
    stop = start + MEASURE_CYCLES * REF_PERIOD
    t, vctrl = edges.waves["vctrl"]
    window = dict(t_start=start, cycles=MEASURE_CYCLES, detrend=True)
    ripple = measure.fundamental(t, vctrl, fref, **window)
    spur = measure.spur_dbc(t, vctrl, kvco, fref, **window)
    ripple2 = measure.fundamental(t, vctrl, fref, harmonic=2, **window)
    spur2 = measure.spur_dbc(t, vctrl, kvco, fref, harmonic=2, **window)
    crossing = measure.spur_from_crossings_dbc(edges.out, fref, **window)

    power = -vdd * window_mean(*edges.waves["supply"], start)

    refs = edges.ref[(edges.ref >= start) & (edges.ref < stop)]
    errors = measure.phase_errors_ps(refs, edges.fdiv, cycles=refs.size)

    # the window's ends lie at the same point of the cycle, so the ripple drops out
    t_c1, v_c1 = edges.waves["c1"]
    steps = np.diff(c1 * np.interp(start + REF_PERIOD * np.arange(MEASURE_CYCLES + 1), t_c1, v_c1))
    charge = steps.mean()
    return {"ripple_mv": ripple * 1e3, "spur_dbc": spur, "crossing_dbc": crossing,
            "ripple2_mv": ripple2 * 1e3, "spur2_dbc": spur2,
            "power_mw": power * 1e3, "phase_ps": measure.worst(np.abs(errors), "max"),
            "first_ps": errors[0], "last_ps": errors[-1], "c1_fc": charge * 1e15,
            "c1_peak_fc": measure.worst(np.abs(steps), "max") * 1e15}


def summary(results):
    """The bench's figure lines from the figures of each canceller mode run."""
    main_mode = results.get("on", results["off"])
    lines = [f"spur_dbc = {main_mode['spur_dbc']:.3f}",
             f"spur2_dbc = {main_mode['spur2_dbc']:.3f}",
             f"phase_error_ps = {main_mode['phase_ps']:.3f}",
             f"crosscheck_db = {abs(main_mode['spur_dbc'] - main_mode['crossing_dbc']):.3f}",
             f"power_mw = {main_mode['power_mw']:.4f}",
             f"c1_charge_fc = {main_mode['c1_fc']:.4f}"]
    if "on" not in results:
        lines.append("# spur_dbc, spur2_dbc, phase_error_ps, crosscheck_db, power_mw, "
                     "c1_charge_fc: canceller off")
        return lines

    off, on = results["off"], results["on"]
    worst_off = measure.worst([off["spur_dbc"], off["spur2_dbc"]], "max")
    worst_on = measure.worst([on["spur_dbc"], on["spur2_dbc"]], "max")
    lines += [f"spur_off_dbc = {off['spur_dbc']:.3f}",
              f"spur2_off_dbc = {off['spur2_dbc']:.3f}",
              f"c1_charge_off_fc = {off['c1_fc']:.4f}",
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


def lock(ctx, setup, kvco, modes=("off", "on"), lay_presets=None):
    """The lock runs, one for each canceller mode, side by side from the same retuned preset.

    The first mode runs in the bench's folder and the others beside it. The on run asks for
    the canceller before its first S2. Each run gives its window after SETTLE_CYCLES.
    Returns the runs' edges by mode and the times of their windows and events.
    """
    found = lockrun.probe(ctx, setup)
    setup = lockrun.retune(setup, found, kvco)
    print(f"# probe run: CPU {found.cpu_s:.0f} s")

    # The presets were taken at the calibration's vctrl. Left there, A, C and the pump's
    # output start some millivolts off the retuned vctrl and share it away in the first
    # nanosecond, about 3.5 fC off C1 at tt, which the loop then takes back slowly.
    if lay_presets is None:
        top.preset(ctx, setup.icp, setup.vctrl)
    else:
        lay_presets(setup.vctrl)

    setup, aligned = lockrun.align(setup, found, lag=0.0)
    setup, error, cpu = lockrun.trim_start(ctx, setup, aligned, lag=0.0)
    print(f"# start run: CPU {cpu:.0f} s, first fdiv edge {error * 1e12:.2f} ps off, "
          f"ring_en moved to {setup.ring_at * 1e9:.4f} ns")

    start = aligned + SETTLE_CYCLES * REF_PERIOD + REF_PERIOD / 2
    stop = start + MEASURE_CYCLES * REF_PERIOD + REF_PERIOD / 4
    runs = {mode: replace(setup, cancel_at=CANCEL_FROM if mode == "on" else None, stop=stop)
            for mode in modes}
    windows = {f"{mode}_start": start for mode in modes}
    windows.update(stop=stop, cancel_at=CANCEL_FROM if "on" in runs else None)

    places = {mode: ctx if index == 0 else top.beside(ctx, mode)
              for index, mode in enumerate(modes)}
    tasks = [lambda mode=mode: lockrun.simulate(places[mode], "lock", runs[mode])
             for mode in modes]
    edges = dict(zip(modes, spice.parallel(*tasks)))
    for mode, found_edges in edges.items():
        print(f"# lock run, canceller {mode}: CPU {found_edges.cpu_s:.0f} s, "
              f"stop {runs[mode].stop * 1e9:.1f} ns")
    return edges, windows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--cancel", choices=["off", "both"], default="both")
    args = parser.parse_args(argv)

    ctx = spice.Context("spur", args.corner)
    top.lay_out(ctx)
    setup, cal = calibrated(ctx, args.ratio)
    modes = ("off",) if args.cancel == "off" else ("off", "on")
    edges, windows = lock(ctx, setup, cal.kvco, modes)
    c1 = C1 * ctx.params["cscale"]
    results = {mode: figures(run, cal.kvco, ctx.vdd, windows[f"{mode}_start"], c1)
               for mode, run in edges.items()}
    for mode, found_figures in results.items():
        text = ", ".join(f"{key} {value:.3f}" for key, value in found_figures.items())
        print(f"# canceller {mode}: {text}")

    for line in summary(results):
        print(line)
    print(f"lock_cpu_s = {sum(run.cpu_s for run in edges.values()):.1f}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
