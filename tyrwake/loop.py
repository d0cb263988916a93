"""Loop bench: the PLL from preset codes and voltages, after a 100 ps phase step.

Two schemes. 'single' runs the whole transistor deck until the step has
settled. 'split' is the specification's two-run scheme: a settling run
whose oscillator and divider are behavioural, fitted at the corner, and
twenty reference cycles on transistors alone from the same 100 ps step, which
show the right count and a correction of the right sign against the drift of a
pump-off run. Each figure names its run.
In the split scheme the model bench's fit at the corner then runs the transistor
check's step from the same start, and agreement_pct compares the two.
"""

import argparse
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import calibrate, lockrun, measure, model, spice, top
from .top import REF_PERIOD, LoopSetup

STEP = 100e-12
CANCEL_AFTER = 160e-9
# The canceller is on within a nanosecond of its request, so the next reference edge brings its
# first pump pulse. The rows read the ten cycles after that one, which end eleven reference
# cycles after the request, and the run stops three quarters of a cycle later.
STOP = CANCEL_AFTER + 11.75 * REF_PERIOD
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


@dataclass
class Check:
    setup: LoopSetup
    aligned: float
    counts: np.ndarray
    errors: np.ndarray
    drift: float
    charge: float
    sign_ok: int
    cpu: float
    edges: object = None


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
    return read_check(edges, setup, aligned, drift_run, c1, edges.cpu_s + drift_run.cpu_s)


def read_check(edges, setup, aligned, drift_run, c1, cpu=0.0):
    errors = step_errors(edges.ref, edges.fdiv, aligned)
    fdiv = edges.fdiv[edges.fdiv > setup.ring_at]
    counts = measure.count_errors(edges.out, fdiv, setup.ratio)
    drift = (drift_run.period - REF_PERIOD) * 1e12
    sign_ok = measure.correction_ok(errors, drift)

    # charge onto C1 from a quarter cycle before the first counted pump pulse to a
    # quarter cycle before the last reference edge
    refs = edges.ref[edges.ref > aligned - REF_PERIOD / 4]
    t, v_c1 = edges.waves["c1"]
    start, stop = refs[CHECK_SKIP] - REF_PERIOD / 4, refs[-1] - REF_PERIOD / 4
    charge = c1 * (np.interp(stop, t, v_c1) - np.interp(start, t, v_c1))
    return Check(setup, aligned, counts, errors, drift, charge, sign_ok, cpu, edges)


def check_setup(folder):
    """Setup and first reference edge of a finished transistor check, from its deck."""
    deck = Path(folder) / "check.sp"
    params = {match.group(1): float(match.group(2)) for match in
              re.finditer(r"(?m)^\.param (\w+)=([-+0-9.eE]+)\s*$", deck.read_text())}
    wanted = ("band", "icp", "ratio", "vctrl0", "ring_at", "tstop")
    missing = [name for name in wanted if name not in params]
    if missing:
        raise ValueError(f"{deck} has no .param {', '.join(missing)}")
    # the calibration's Kvco is not in the deck
    setup = LoopSetup(band=int(params["band"]), icp=int(params["icp"]),
                      ratio=int(params["ratio"]), vctrl=params["vctrl0"],
                      ring_at=params["ring_at"], stop=params["tstop"], kvco=float("nan"))
    # the check stops three quarters of a cycle after its last reference edge
    return setup, setup.stop - (CHECK_CYCLES + 0.75) * REF_PERIOD


def checked(folder, ctx, c1):
    """The transistor check of a finished run folder (check.sp, check.dat and drift/)."""
    folder = Path(folder)
    setup, aligned = check_setup(folder)
    edges = lockrun.load(ctx.at(folder), "check", setup)
    drift_edges = lockrun.load(ctx.at(folder / "drift"), "drift", lockrun.probe_setup(setup))
    drift_run = lockrun.read_probe(drift_edges, setup.ratio, ctx.vdd)
    return read_check(edges, setup, aligned, drift_run, c1)


def plot_check(check, path, corner):
    from . import plots
    setup = check.setup
    plots.lock_transient(check.edges, path, f"{corner}, N = {setup.ratio}, band {setup.band}, code "
                         f"{setup.icp}: whole transistor deck from the 100 ps step, bypass")


def report_check(check):
    print(f"# transistor check: CPU {check.cpu:.0f} s with its drift run, count less N "
          f"{check.counts.tolist()}, phase errors "
          + " ".join(f"{e:.1f}" for e in check.errors)
          + f" ps, drift with the pump off {check.drift:.2f} ps a cycle, charge onto C1 "
          f"{check.charge * 1e15:.2f} fC")
    report("check_count_error", int(np.max(np.abs(check.counts))), "transistor check")
    report("check_first_ps", check.errors[0], "transistor check")
    report("check_last_ps", check.errors[-1], "transistor check")
    report("check_drift_ps", check.drift, "pump-off run at the check's preset, per cycle")
    report("check_correction_ps", measure.loop_correction_ps(check.errors, check.drift),
           "transistor check, the error's change less the drift")
    report("check_c1_charge_fc", check.charge * 1e15, "transistor check")
    report("check_sign_ok", check.sign_ok, "transistor check")
    report("check_cpu_s", check.cpu)


def step_errors(ref, fdiv, aligned):
    """Phase error (ps) at every reference edge from the first one after the step on."""
    ref = np.asarray(ref, dtype=float)
    refs = ref[ref > aligned - REF_PERIOD / 4]
    if refs.size < 2:
        raise ValueError(f"{refs.size} reference edges after the step")
    return measure.phase_errors_ps(refs, fdiv, cycles=refs.size)


def model_fit(ctx, band, code):
    """The model bench's fit at the corner in the run folder's agree/, with the run's band in
    its ring table and its charge path at the run's trim code; it needs nothing from the runs.

    The ring's band table runs at the check's charge tolerance: at ff the ring runs about 0.11 %
    faster at 1e-17 than at the default, about 2 ps of drift a reference cycle, which the
    comparison would otherwise read as a model error."""
    return model.fit(ctx.beside("agree"), bands=[band], code=code,
                     band_tolerance=top.charge_tolerance(ctx.corner, "check"))


def model_drift_ps(fitted, setup):
    """How far the model's divider moves from the reference each cycle at the preset, open loop."""
    f = fitted.frequency(setup.band, setup.vctrl)
    return (setup.ratio / f - REF_PERIOD) * 1e12


def compare(ctx, check, fitted):
    """The fitted model on the transistor check's step from the check's own start.

    The model runs in bypass from the check's band, trim code and preset vctrl, with the check's
    first phase error, for as many cycles. Returns agreement_pct, the model's sequence (ps) and
    the model run's CPU.
    """
    start = model.cpu_seconds()
    setup = check.setup
    modelled = model.step_sequence(fitted, ctx.folder / "agree" / "step", n=setup.ratio,
                                   step=check.errors[0] * 1e-12, cycles=check.errors.size,
                                   band=setup.band, code=setup.icp, cancel=False,
                                   vinit=setup.vctrl)
    pct = model.agreement_pct(modelled, check.errors, cycles=check.errors.size)
    return pct, modelled, model.cpu_seconds() - start


def report_agreement(ctx, check, fitted, plot=None):
    pct, modelled, cpu = compare(ctx, check, fitted)
    cpu += sum(fitted.cpu.values())
    setup = check.setup
    print(f"# agreement: the model fitted at {ctx.corner} (ring, divider, pump and charge path "
          f"from the model bench's decks) against the transistor check above (whole transistor "
          f"deck), from the same band {setup.band}, code {setup.icp}, preset vctrl "
          f"{setup.vctrl:.4f} V and first phase error ({check.errors[0]:.1f} ps), canceller in "
          f"bypass, over {check.errors.size} cycles")
    calibrated = (f" against {setup.kvco / 1e9:.3f} GHz/V at the calibration's point"
                  if np.isfinite(setup.kvco) else "")
    print(f"# agreement fit: measured bands {fitted.measured_bands}, Kvco "
          f"{fitted.kvco(setup.band) / 1e9:.3f} GHz/V across band {setup.band}{calibrated}, "
          f"drift at the preset {model_drift_ps(fitted, setup):.2f} ps a cycle against the check's "
          f"{check.drift:.2f}, Ks {fitted.ks / 1e9:.3f} GHz/V, Icp*R "
          f"{fitted.icpr(setup.icp):.4f} V, pulse efficiency {fitted.efficiency:.3f}, g_c "
          f"{fitted.gc:.3f}, carry {fitted.carry:.3f}, share in S2 {fitted.share2:.3f}, "
          f"reset {fitted.treset * 1e12:.1f} ps, t_pre {fitted.tpre * 1e12:.1f} ps, divider "
          f"delay {fitted.tdiv * 1e12:.1f} ps, fdiv offset {fitted.offset * 1e12:.1f} ps, dn "
          f"scale {fitted.dn_scale:.3f}, charge at zero error "
          f"{fitted.ioffset / model.FREF * 1e15:.3f} fC, pump start "
          f"{fitted.pump_start * 1e9:.3f} ns, fit CPU "
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in fitted.cpu.items()))
    print("# cycle  model ps  transistors ps")
    for cycle, (ours, theirs) in enumerate(zip(modelled, check.errors)):
        print(f"# {cycle:5d}  {ours:8.1f}  {theirs:14.1f}")
    print("# model phase errors, ps: " + " ".join(f"{e:.1f}" for e in modelled))
    print("# transistor check phase errors, ps: " + " ".join(f"{e:.1f}" for e in check.errors))
    report("agreement_pct", pct, f"model fitted at {ctx.corner} against the whole transistor "
           "deck (transistor check), same step and start")
    report("agreement_cpu_s", cpu)
    if plot:
        from . import plots
        plots.agreement(modelled, check.errors, plot, f"{ctx.corner}, N = {setup.ratio}, band "
                        f"{setup.band}, code {setup.icp}: model fitted at {ctx.corner} against "
                        "the transistor check")
    return pct


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--scheme", choices=["single", "split"], default="split")
    parser.add_argument("--plot", help="PNG of the lock transient")
    parser.add_argument("--agreement-plot", help="PNG of the model's and the transistor "
                        "check's phase errors")
    parser.add_argument("--check-plot", help="PNG of the transistor check's lock transient "
                        "(whole transistor deck from the 100 ps step)")
    parser.add_argument("--checked", help="folder of a finished transistor check (check.sp, "
                        "check.dat and drift/) to compare with the model fitted here, without "
                        "running the transistors")
    parser.add_argument("--folder", help="run folder outside signoff (build/run/loop/CORNER)")
    parser.add_argument("--runs", type=int, default=0,
                        help="most simulator runs at once (default: as many as the bench sets "
                        "side by side)")
    parser.add_argument("--check-only", action="store_true",
                        help="calibration, probe and the transistor check alone, about half the "
                        "bench's CPU, to see that the whole deck starts and corrects")
    args = parser.parse_args(argv)
    spice.limit_runs(args.runs)

    ctx = spice.Context("loop", args.corner)
    if args.folder:
        ctx.folder = spice.prepare(Path(args.folder).resolve())
    c1 = C1 * ctx.params["cscale"]
    if args.checked:
        check = checked(Path(args.checked).resolve(), ctx, c1)
        print("# transistor check from " + args.checked + ", phase errors "
              + " ".join(f"{e:.1f}" for e in check.errors)
              + f" ps, drift with the pump off {check.drift:.2f} ps a cycle")
        if args.check_plot:
            plot_check(check, args.check_plot, ctx.corner)
        fitted = model_fit(ctx, check.setup.band, check.setup.icp)
        model.print_fit(fitted)
        report_agreement(ctx, check, fitted, args.agreement_plot)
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

    if args.check_only:
        found = lockrun.probe(ctx, setup)
        print(f"# probe run: CPU {found.cpu_s:.0f} s, regular reference edges "
              + " ".join(f"{edge * 1e9:.3f}" for edge in found.ref) + " ns")
        report_check(transistor_check(top.beside(ctx, "check"), setup, found, c1))
        report("bench_cpu_s", spice.cpu_seconds(), "calibration, probe and check")
        return 0

    # Where the whole deck's edges fall, pump off. In the split scheme the model is fitted
    # beside it, and the settling run then runs beside the transistor check; each side has its
    # own run folder and each run one core. The check is the longer of the two, so it leads.
    if split:
        found, fitted = spice.parallel(lambda: lockrun.probe(ctx, setup),
                                       lambda: model_fit(ctx, setup.band, setup.icp))
    else:
        found = lockrun.probe(ctx, setup)
    print(f"# probe run: CPU {found.cpu_s:.0f} s")

    # settling run
    if split:
        check, (setup_run, aligned, edges, out, ratio) = spice.parallel(
            lambda: transistor_check(top.beside(ctx, "check"), setup, found, c1),
            lambda: settle_split(ctx, setup, found))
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

    # the step on transistors alone, and the model on the same step
    if split:
        report_check(check)
        if args.check_plot:
            plot_check(check, args.check_plot, ctx.corner)
        print(f"# model fit: CPU {sum(fitted.cpu.values()):.0f} s")
        model.print_fit(fitted)
        report_agreement(ctx, check, fitted, args.agreement_plot)
    report("bench_cpu_s", spice.cpu_seconds(), "every run of this bench, side-by-side runs included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
