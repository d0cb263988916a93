"""Behavioural closed loop in ngspice: a phase step or a wake offset from a preset vctrl."""

import argparse
import dataclasses
import re
import shutil
import sys

import numpy as np

from . import linear, measure, spice

MODEL = spice.ROOT / "model"
DECK = "loop.sp"
WAVES = "loop.txt"
VECTORS = ["ref", "fdiv", "vctrl"]


def set_params(text, **values):
    """Replace the value of each '.param NAME=...' line named in values."""
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^\.param {name}=.*$")
        if not pattern.search(text):
            raise ValueError(f"the deck has no '.param {name}=' line")
        text = pattern.sub(f".param {name}={value:.9g}", text)
    return text


def read_waves(path):
    """Waveforms of the loop deck, with repeated time points dropped.

    ngspice can write a time point twice around a breakpoint, which the
    reader rightly refuses, so the repeats are removed first.
    """
    table = np.loadtxt(path, ndmin=2)
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    clean = path.with_name(path.stem + "_clean.txt")
    np.savetxt(clean, table[keep], fmt="%.15e")
    return measure.read_wrdata(clean, VECTORS)


@dataclasses.dataclass
class Result:
    t_ref: np.ndarray
    t_fdiv: np.ndarray
    vctrl: tuple
    vdd: float


def run(n=20, corner="tt", cancel=True, step=100e-12, offset=0.0, t_stop=1e-6, gc=0.5,
        kvco=1e9, folder=None):
    """Run the behavioural loop deck and return its edges."""
    folder = spice.prepare(folder or spice.ROOT / "build" / "model" / corner)
    (folder / "corner.inc").write_text(spice.corner_header(corner))
    shutil.copy(MODEL / "vcodiv.sp", folder / "vcodiv.sp")
    text = set_params((MODEL / DECK).read_text(), ndiv=n, cancel=int(cancel), step=step,
                      offset=offset, tstop=t_stop, gc=gc, kvco=kvco)
    (folder / DECK).write_text(text)
    spice.run(DECK, folder)

    waves = read_waves(folder / WAVES)
    vdd = spice.corners()[corner]["vdd"]
    t_ref = measure.crossings(*waves["ref"], vdd / 2, "rise")
    t_fdiv = measure.crossings(*waves["fdiv"], vdd / 2, "rise")
    return Result(t_ref, t_fdiv, waves["vctrl"], vdd)


def check_vcodiv(corner="tt"):
    """Run model/vcodiv_check.sp and return its figures."""
    folder = spice.prepare(spice.ROOT / "build" / "model" / "vcodiv_check" / corner)
    (folder / "corner.inc").write_text(spice.corner_header(corner))
    for name in ("vcodiv.sp", "vcodiv_check.sp"):
        shutil.copy(MODEL / name, folder / name)
    return spice.figures(spice.run("vcodiv_check.sp", folder))


def phase_error_sequence(t_ref, t_fdiv):
    """Each reference cycle's t(fdiv) - t(ref) in ps, from the first reference edge.

    A last reference edge whose fdiv edge falls after the end of the run is
    left out.
    """
    t_ref = np.asarray(t_ref, dtype=float)
    t_fdiv = np.asarray(t_fdiv, dtype=float)
    if t_ref.size < 2 or t_fdiv.size < 1:
        raise ValueError("too few edges for a phase error sequence")
    period = float(np.median(np.diff(t_ref)))
    usable = t_ref[t_ref <= t_fdiv[-1] + period / 2]
    return measure.phase_errors_ps(usable, t_fdiv, cycles=usable.size)


def settled_ns(errors_ps, fref=250e6, phase_bound=20, ppm_bound=100, cycles=10):
    """End of the first ten-cycle window from which on every window holds
    the phase error within phase_bound and its drift within ppm_bound."""
    errors = np.asarray(errors_ps, dtype=float)
    windows = np.lib.stride_tricks.sliding_window_view(errors, cycles + 1)
    drift_ppm = (windows[:, -1] - windows[:, 0]) * 1e-12 * fref / cycles * 1e6
    good = (np.max(np.abs(windows), axis=1) < phase_bound) & (np.abs(drift_ppm) < ppm_bound)
    if not good[-1]:
        return float("nan")
    failing = np.nonzero(~good)[0]
    first = failing[-1] + 1 if failing.size else 0
    return (first + cycles) / fref * 1e9


def linear_sequence(n, cancel, step, offset, cycles, corner="tt"):
    """The linear calculation's error at each reference edge, in ps."""
    params = spice.corners()[corner]["params"]
    loop = linear.Loop.trimmed(n).spread(params["rscale"], params["cscale"])
    loop = dataclasses.replace(loop, td=loop.td if cancel else 0.0)
    t_stop = (cycles + 1) / loop.fref
    t, error = linear.error_response(loop, lambda t: step - offset * t, t_stop=t_stop)
    return linear.cycle_samples(loop, t, error)[1][:cycles] * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cancel", choices=["on", "off"], default="on")
    parser.add_argument("--step-ps", type=float, default=100.0)
    parser.add_argument("--offset-pct", type=float, default=0.0,
                        help="oscillator fast by this much at the preset voltage")
    parser.add_argument("--stop-us", type=float, default=1.0)
    parser.add_argument("--gc", type=float, default=0.5)
    parser.add_argument("--kvco", type=float, default=1e9)
    parser.add_argument("--check-vcodiv", action="store_true",
                        help="only check the oscillator and divider against the formula")
    args = parser.parse_args(argv)

    if args.check_vcodiv:
        try:
            found = check_vcodiv(args.corner)
        except spice.SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return 0

    cancel = args.cancel == "on"
    step = args.step_ps * 1e-12
    offset = args.offset_pct / 100
    try:
        result = run(args.n, args.corner, cancel, step, offset, args.stop_us * 1e-6,
                     args.gc, args.kvco)
        errors = phase_error_sequence(result.t_ref, result.t_fdiv)
        phase = measure.phase_error_ps(result.t_ref[:errors.size], result.t_fdiv)
        frequency = measure.freq_error_ppm(result.t_fdiv, result.t_ref[:errors.size], 1)
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"phase_error_ps = {phase:.4g}")
    print(f"freq_error_ppm = {frequency:.4g}")
    print(f"peak_error_ps = {np.max(np.abs(errors)):.4g}")
    print(f"settled_ns = {settled_ns(errors):.4g}")
    vctrl = result.vctrl[1]
    print(f"vctrl_min_v = {vctrl.min():.4g}")
    print(f"vctrl_max_v = {vctrl.max():.4g}")

    cycles = min(60, errors.size)
    reference = linear_sequence(args.n, cancel, step, offset, cycles, args.corner)
    difference = np.sqrt(np.mean((errors[:cycles] - reference) ** 2))
    print(f"linear_difference_pct = {100 * difference / np.sqrt(np.mean(errors[:cycles] ** 2)):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
