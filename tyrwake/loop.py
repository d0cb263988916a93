"""Loop bench: the PLL from preset codes and voltages, after a 100 ps phase step.

Two schemes. 'single' runs the whole transistor deck until the step has
settled. 'split' is the specification's two-run scheme: a settling run
whose oscillator and divider are behavioural, fitted at the corner, and
ten reference cycles on transistors alone, started in lock, which show the
right count and a correction of the right sign. Each figure names its run.
"""

import argparse
import sys
from dataclasses import replace

import numpy as np

from . import calibrate, lockrun, measure, spice
from .top import REF_PERIOD, LoopSetup

STEP = 100e-12
CANCEL_AFTER = 160e-9
STOP = 320e-9
SPLIT_STOP = STOP
CHECK_LAG = 20e-12
CHECK_CYCLES = 10


def report(name, value, note=""):
    print(f"{name} = {value:.6g}")
    if note:
        print(f"# {name}: {note}")


def base_setup(cal, icp, ratio, **fields):
    return LoopSetup(band=cal.band, icp=icp, ratio=ratio, vctrl=cal.vctrl, ic=dict(cal.preset), **fields)


def settle_single(ctx, cal, icp, ratio):
    setup, aligned = lockrun.align(ctx, base_setup(cal, icp, ratio), lag=STEP)
    setup = replace(setup, cancel_at=aligned + CANCEL_AFTER, stop=aligned + STOP)
    edges = lockrun.simulate(ctx, "settle", setup)
    return setup, aligned, edges, edges.out, ratio


def settle_split(ctx, cal, icp, ratio):
    params = f"f0={cal.f_target:.9g} vc0={cal.vctrl:.6g} kvco={cal.kvco:.6g} ndiv={ratio}"
    # the behavioural stand-in drives no lanes
    setup = base_setup(cal, icp, ratio, subckt="tyrwake_settle", params=params,
                       options="chgtol=1e-18",
                       probes=["ref", "fdiv", "vctrl", "in_window", "cancel_on"])
    setup, aligned = lockrun.align(ctx, setup, behavioural=True, lag=STEP)
    setup = replace(setup, cancel_at=aligned + CANCEL_AFTER, stop=aligned + SPLIT_STOP)
    edges = lockrun.simulate(ctx, "settle", setup, behavioural=True)
    # the behavioural oscillator runs at exactly ratio times fdiv
    return setup, aligned, edges, edges.fdiv, 1


def transistor_check(ctx, cal, icp, ratio):
    """Ten reference cycles on transistors, started in lock with fdiv 20 ps late."""
    setup = lockrun.retune(ctx, base_setup(cal, icp, ratio), cal.kvco, name="check_retune")
    setup, aligned = lockrun.align(ctx, setup, lag=CHECK_LAG, name="check_align")
    setup = replace(setup, stop=aligned + (CHECK_CYCLES + 0.75) * lockrun.REF_PERIOD)
    edges = lockrun.simulate(ctx, "check", setup)

    # divider count between fdiv edges after the pump starts
    fdiv = edges.fdiv[edges.fdiv > setup.pump_at]
    counts = [int(np.count_nonzero((edges.out > start) & (edges.out <= stop)))
              for start, stop in zip(fdiv[:-1], fdiv[1:])]
    errors = measure.phase_errors_ps(edges.ref, edges.fdiv, cycles=CHECK_CYCLES + 1)
    t, vctrl = edges.waves["vctrl"]
    # vctrl steps every cycle, so compare its means over the first and the last whole cycle
    first = (t >= aligned) & (t < aligned + lockrun.REF_PERIOD)
    last = (t >= t[-1] - lockrun.REF_PERIOD)
    rise = (measure_mean(t, vctrl, last) - measure_mean(t, vctrl, first)) * 1e3
    return counts, errors, rise, edges.cpu_s


def measure_mean(t, v, mask):
    """Time average of v over the points in mask."""
    return float(np.trapezoid(v[mask], t[mask]) / (t[mask][-1] - t[mask][0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--scheme", choices=["single", "split"], default="split")
    parser.add_argument("--plot", help="PNG of the lock transient")
    args = parser.parse_args(argv)

    ctx = spice.Context("loop", args.corner)
    fref = 1 / REF_PERIOD
    target = args.ratio * fref

    # calibration on the transistor oscillator
    cal = calibrate.find(ctx, target=target)
    cal.f_target = target
    icp = calibrate.gain_trim(args.ratio, cal.kvco)
    cal.preset = lockrun.analog_preset(ctx, icp, cal.vctrl)
    cal.preset.update(lockrun.preset(cal.vctrl, ctx.vdd))
    print(f"# corner {ctx.corner}, N = {args.ratio}, band {cal.band}, vctrl {cal.vctrl:.4f} V, "
          f"Kvco {cal.kvco / 1e9:.3f} GHz/V, icp code {icp}, calibration CPU {cal.cpu_s:.0f} s")

    # settling run
    settle = settle_single if args.scheme == "single" else settle_split
    setup, aligned, edges, out, ratio = settle(ctx, cal, icp, args.ratio)
    cancel_at = setup.cancel_at
    run = ("whole transistor deck" if args.scheme == "single"
           else "settling run, behavioural oscillator and divider fitted at this corner")
    errors = measure.phase_errors_ps(edges.ref, edges.fdiv, cycles=10)
    steps = edges.ref[edges.ref > aligned - REF_PERIOD / 4]
    first = measure.phase_errors_ps(steps[:2], edges.fdiv, cycles=2)[0]
    window = lockrun.window_cycles(edges, cancel_at)
    print(f"# settling: {run}, CPU {edges.cpu_s:.0f} s, step at start {first:.1f} ps, "
          f"in_window held {window} cycles before the canceller was enabled at "
          f"{cancel_at * 1e9:.0f} ns, stop {setup.stop * 1e9:.0f} ns")
    print("# last ten phase errors, ps: " + " ".join(f"{e:.1f}" for e in errors))
    report("phase_error_ps", float(np.max(np.abs(errors))), run)
    report("freq_error_ppm", abs(measure.freq_error_ppm(out, edges.ref, ratio)), run)
    report("settle_cpu_s", edges.cpu_s)
    if args.plot:
        from . import plots
        plots.lock_transient(edges, args.plot, f"{ctx.corner}, N = {args.ratio}, {run}",
                             cancel_at=cancel_at)
    report("window_cycles", window)

    # ten cycles on transistors alone
    if args.scheme == "split":
        counts, check_errors, rise, cpu = transistor_check(ctx, cal, icp, args.ratio)
        print(f"# transistor check: CPU {cpu:.0f} s, counts {counts}, phase errors "
              + " ".join(f"{e:.1f}" for e in check_errors) + f" ps, vctrl rise {rise:.2f} mV")
        report("check_count_min", min(counts))
        report("check_count_max", max(counts))
        report("check_first_ps", check_errors[0])
        report("check_last_ps", check_errors[-1])
        report("check_vctrl_rise_mv", rise)
        # fdiv late (positive error) must raise vctrl, fdiv early must lower it
        report("check_sign_ok", 1 if np.sign(rise) == np.sign(np.mean(check_errors)) else 0)
        report("check_cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
