"""Loop bench: the PLL from preset codes and voltages, after a 100 ps phase step.

Two schemes. 'single' runs the whole transistor deck until the step has
settled. 'split' is the specification's two-run scheme: a settling run
whose oscillator and divider are behavioural, fitted at the corner, and
twenty reference cycles on transistors alone from the same 100 ps step, which
show the right count and a correction of the right sign against the drift of a
pump-off run. Each figure names its run.
In the split scheme the model, fitted at the corner, then runs the settling
run's step from the same start, and agreement_pct compares the two.
"""

import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import calibrate, lockrun, measure, model, spice, top
from .top import REF_PERIOD, LoopSetup

STEP = 100e-12
CANCEL_AFTER = 160e-9
STOP = 240e-9
SETTLE_STEP = 4e-12
CHECK_CYCLES = 20
# cycles of the check left out of the charge on C1, while the ring's start-up still
# moves vctrl
CHECK_SKIP = 2
C1 = 7e-12


def report(name, value, note=""):
    print(f"{name} = {value:.6g}")
    if note:
        print(f"# {name}: {note}")


def settle_single(ctx, setup, found):
    setup = lockrun.retune(setup, found, setup.kvco)
    setup, aligned = lockrun.align(setup, found, lag=STEP)
    setup = replace(setup, cancel_at=aligned + CANCEL_AFTER, stop=aligned + STOP)
    edges = lockrun.simulate(ctx, "settle", setup)
    return setup, aligned, edges, edges.out, setup.ratio


def settle_split(ctx, setup, found):
    setup = replace(setup, behavioural=True, max_step=SETTLE_STEP)
    setup, aligned = lockrun.align_behavioural(setup, found, lag=STEP)
    setup = replace(setup, cancel_at=aligned + CANCEL_AFTER, stop=aligned + STOP)
    edges = lockrun.simulate(ctx, "settle", setup)
    # the behavioural oscillator runs at exactly ratio times fdiv
    return setup, aligned, edges, edges.fdiv, 1


def transistor_check(ctx, setup, found, c1):
    """Twenty reference cycles on transistors from the 100 ps step, and the drift beside them.

    The step lies outside the lock window, so the canceller stays in bypass. The drift is
    the divider's period less the reference's in a probe run at the check's own preset, with
    the pump off.
    """
    setup = lockrun.retune(setup, found, setup.kvco)
    drift_run = lockrun.probe(top.beside(ctx, "drift"), setup, name="drift")
    setup, aligned = lockrun.align(setup, found, lag=STEP)
    setup = replace(setup, stop=aligned + (CHECK_CYCLES + 0.75) * REF_PERIOD)
    edges = lockrun.simulate(ctx, "check", setup)

    refs = edges.ref[edges.ref > aligned - REF_PERIOD / 4]
    errors = measure.phase_errors_ps(refs, edges.fdiv, cycles=refs.size)
    fdiv = edges.fdiv[edges.fdiv > setup.ring_at]
    counts = measure.count_errors(edges.out, fdiv, setup.ratio)
    drift = (drift_run.period - REF_PERIOD) * 1e12
    sign_ok = measure.correction_ok(errors, drift)

    # charge onto C1 from a quarter cycle before the first counted pump pulse to a
    # quarter cycle before the last reference edge
    t, v_c1 = edges.waves["c1"]
    start, stop = refs[CHECK_SKIP] - REF_PERIOD / 4, refs[-1] - REF_PERIOD / 4
    charge = c1 * (np.interp(stop, t, v_c1) - np.interp(start, t, v_c1))
    cpu = edges.cpu_s + drift_run.cpu_s
    return counts, errors, drift, charge, sign_ok, cpu


def report_check(counts, errors, drift, charge, sign_ok, cpu):
    print(f"# transistor check: CPU {cpu:.0f} s with its drift run, count less N "
          f"{counts.tolist()}, phase errors " + " ".join(f"{e:.1f}" for e in errors)
          + f" ps, drift with the pump off {drift:.2f} ps a cycle, charge onto C1 "
          f"{charge * 1e15:.2f} fC")
    report("check_count_error", int(np.max(np.abs(counts))), "transistor check")
    report("check_first_ps", errors[0], "transistor check")
    report("check_last_ps", errors[-1], "transistor check")
    report("check_drift_ps", drift, "pump-off run at the check's preset, per cycle")
    report("check_correction_ps", measure.loop_correction_ps(errors, drift),
           "transistor check, the error's change less the drift")
    report("check_c1_charge_fc", charge * 1e15, "transistor check")
    report("check_sign_ok", sign_ok, "transistor check")
    report("check_cpu_s", cpu)


def step_errors(ref, fdiv, aligned):
    """Phase error (ps) at every reference edge from the first one after the step on."""
    ref = np.asarray(ref, dtype=float)
    refs = ref[ref > aligned - REF_PERIOD / 4]
    if refs.size < 2:
        raise ValueError(f"{refs.size} reference edges after the step")
    return measure.phase_errors_ps(refs, fdiv, cycles=refs.size)


def agreement_fit(ctx, setup):
    """The model fitted for the run's band and code from the bench's calibration and the
    charge-path decks, in the run folder's agree/; it needs nothing from the settling run."""
    work = ctx.beside("agree")
    return model.fit_step(work, setup.band, setup.icp, setup.vctrl, setup.f0, setup.kvco)


def compare(ctx, setup, aligned, edges, fitted, cancel_after=CANCEL_AFTER):
    """The model against the settling run on the same step from the same start.

    The model (from agreement_fit) starts at the run's preset vctrl with the run's first phase
    error, and is asked for the canceller the same time after the first reference edge.
    Returns agreement_pct, the model's and the run's sequences (ps) and the model run's CPU.
    """
    start = model.cpu_seconds()
    transistor = step_errors(edges.ref, edges.fdiv, aligned)
    modelled = model.step_sequence(fitted, ctx.folder / "agree" / "step", n=setup.ratio,
                                   step=transistor[0] * 1e-12, cycles=transistor.size,
                                   band=setup.band, code=setup.icp, vinit=setup.vctrl,
                                   cancel_after=cancel_after)
    pct = model.agreement_pct(modelled, transistor, cycles=transistor.size)
    return pct, modelled, transistor, model.cpu_seconds() - start


def report_agreement(ctx, setup, aligned, edges, fitted, cancel_after=CANCEL_AFTER):
    pct, modelled, transistor, cpu = compare(ctx, setup, aligned, edges, fitted, cancel_after)
    cpu += sum(fitted.cpu.values())
    print(f"# agreement: the model fitted at {ctx.corner} against the settling run above, whose "
          "oscillator and divider are behavioural and every other block transistors, from the "
          f"same preset codes and vctrl and the same first phase error ({transistor[0]:.1f} ps), "
          f"canceller asked for {cancel_after * 1e9:.0f} ns after the step, over "
          f"{transistor.size} cycles")
    print(f"# agreement fit: band {setup.band}, code {setup.icp}, Kvco "
          f"{setup.kvco / 1e9:.3f} GHz/V at {setup.vctrl:.4f} V, Icp*R "
          f"{fitted.icpr(setup.icp):.4f} V, g_c {fitted.gc:.3f}, carry {fitted.carry:.3f}, "
          f"share in S2 {fitted.share2:.3f}, reset {fitted.treset * 1e12:.1f} ps, "
          f"t_pre {fitted.tpre * 1e12:.1f} ps, fdiv offset {fitted.offset * 1e12:.1f} ps, "
          f"charge-path CPU {fitted.cpu['charge']:.0f} s, dn scale {fitted.dn_scale:.3f}, "
          f"charge at zero error {fitted.ioffset / model.FREF * 1e15:.3f} fC")
    print("# model phase errors, ps: " + " ".join(f"{e:.1f}" for e in modelled))
    print("# settling run phase errors, ps: " + " ".join(f"{e:.1f}" for e in transistor))
    report("agreement_pct", pct, "model against the settling run (behavioural oscillator and "
           "divider, other blocks transistors), same step and start")
    report("agreement_cpu_s", cpu)
    return pct


def settled(folder):
    """Setup, first reference edge and canceller delay of a finished settling run, from its deck."""
    folder = Path(folder)
    text = (folder / "settle.sp").read_text()
    params = {match.group(1): float(match.group(2)) for match in
              re.finditer(r"(?m)^\.param (\w+)=([-+0-9.eE]+)\s*$", text)}
    wanted = ("band", "icp", "ratio", "vctrl0", "f0", "kvco", "div_start", "cancel_at")
    missing = [name for name in wanted if name not in params]
    if missing:
        raise ValueError(f"{folder / 'settle.sp'} has no .param {', '.join(missing)}")
    setup = LoopSetup(band=int(params["band"]), icp=int(params["icp"]),
                      ratio=int(params["ratio"]), vctrl=params["vctrl0"], f0=params["f0"],
                      kvco=params["kvco"], behavioural=True)
    # the divider is started a quarter cycle before the first reference edge
    aligned = params["div_start"] + REF_PERIOD / 4
    return setup, aligned, params["cancel_at"] - aligned


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--scheme", choices=["single", "split"], default="split")
    parser.add_argument("--plot", help="PNG of the lock transient")
    parser.add_argument("--settled", help="folder of a finished settling run (settle.sp and "
                        "settle.dat) to compare with the model, without running the loop")
    parser.add_argument("--folder", help="run folder outside signoff (build/run/loop/CORNER)")
    parser.add_argument("--check-only", action="store_true",
                        help="calibration, probe and the transistor check alone, about half the "
                        "bench's CPU, to see that the whole deck starts and corrects")
    args = parser.parse_args(argv)

    ctx = spice.Context("loop", args.corner)
    if args.folder:
        ctx.folder = spice.prepare(Path(args.folder).resolve())
    if args.settled:
        ctx.folder = spice.prepare(Path(args.settled).resolve())
        setup, aligned, cancel_after = settled(args.settled)
        edges = lockrun.load(ctx, "settle", setup)
        report_agreement(ctx, setup, aligned, edges, agreement_fit(ctx, setup), cancel_after)
        return 0
    top.lay_out(ctx)
    target = args.ratio / REF_PERIOD

    # calibration on the transistor oscillator
    cal = calibrate.find(ctx, target=target)
    icp = calibrate.gain_trim(args.ratio, cal.kvco)
    top.preset(ctx, icp, cal.vctrl)
    print(f"# corner {ctx.corner}, N = {args.ratio}, band {cal.band}, vctrl {cal.vctrl:.4f} V, "
          f"Kvco {cal.kvco / 1e9:.3f} GHz/V, icp code {icp}, calibration CPU {cal.cpu_s:.0f} s")
    setup = LoopSetup(band=cal.band, icp=icp, ratio=args.ratio, vctrl=cal.vctrl,
                      f0=target, kvco=cal.kvco)

    split = args.scheme == "split"
    c1 = C1 * ctx.params["cscale"]

    if args.check_only:
        found = lockrun.probe(ctx, setup)
        print(f"# probe run: CPU {found.cpu_s:.0f} s, regular reference edges "
              + " ".join(f"{edge * 1e9:.3f}" for edge in found.ref) + " ns")
        check = transistor_check(top.beside(ctx, "check"), setup, found, c1)
        report_check(*check)
        report("bench_cpu_s", spice.cpu_seconds(), "calibration, probe and check")
        return 0

    # Where the whole deck's edges fall, pump off. In the split scheme the model's charge path
    # is fitted beside it, and the transistor check then runs beside the settling run; each
    # side has its own run folder and each run one core.
    if split:
        found, fitted = spice.parallel(lambda: lockrun.probe(ctx, setup),
                                       lambda: agreement_fit(ctx, setup))
    else:
        found = lockrun.probe(ctx, setup)
    print(f"# probe run: CPU {found.cpu_s:.0f} s")

    # settling run
    if split:
        (setup_run, aligned, edges, out, ratio), check = spice.parallel(
            lambda: settle_split(ctx, setup, found),
            lambda: transistor_check(top.beside(ctx, "check"), setup, found, c1))
    else:
        setup_run, aligned, edges, out, ratio = settle_single(ctx, setup, found)
    cancel_at = setup_run.cancel_at
    run = ("settling run, behavioural oscillator and divider fitted at this corner" if split
           else "whole transistor deck")
    errors = measure.phase_errors_ps(edges.ref, edges.fdiv, cycles=10)
    steps = edges.ref[edges.ref > aligned - REF_PERIOD / 4]
    first = measure.phase_errors_ps(steps[:2], edges.fdiv, cycles=2)[0]
    window = lockrun.window_cycles(edges, cancel_at)
    print(f"# settling: {run}, CPU {edges.cpu_s:.0f} s, step at start {first:.1f} ps, "
          f"in_window held {window} cycles before the canceller was enabled at "
          f"{cancel_at * 1e9:.0f} ns, stop {setup_run.stop * 1e9:.0f} ns")
    print("# last ten phase errors, ps: " + " ".join(f"{e:.1f}" for e in errors))
    report("phase_error_ps", float(np.max(np.abs(errors))), run)
    report("freq_error_ppm", abs(measure.freq_error_ppm(out, edges.ref, ratio)), run)
    report("settle_cpu_s", edges.cpu_s)
    if args.plot:
        from . import plots
        plots.lock_transient(edges, args.plot, f"{ctx.corner}, N = {args.ratio}, {run}",
                             cancel_at=cancel_at)
    report("window_cycles", window)

    # the model on the same step, and the step on transistors alone
    if split:
        report_agreement(ctx, setup_run, aligned, edges, fitted)
        report_check(*check)
    report("bench_cpu_s", spice.cpu_seconds(), "every run of this bench, side-by-side runs included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
