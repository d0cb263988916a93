"""Closed-loop runs of the whole PLL: alignment, the run, its edges."""

import resource
from dataclasses import dataclass, replace

import numpy as np

from . import measure, spice
from .top import REF_PERIOD, RING_START, LoopSetup, bits, loop_body

TOP = spice.ROOT / "ip" / "tyrwake.sp"
SETTLE_TOP = spice.ROOT / "model" / "settle_top.sp"
VCODIV = spice.ROOT / "model" / "vcodiv.sp"

ALIGN_CYCLES = 4.5



def analog_preset(ctx, icp, vctrl):
    """Operating point of the bias and the pump, as initial voltages for the loop decks.

    The pump's bias nodes carry 2 pF behind microamp amplifiers and would take
    over 100 ns to settle from zero, so they start from the operating point of
    bias and pump alone, with the pump's output held at vctrl.
    """
    lines = [f"vdd vdd 0 {ctx.vdd:.6g}", f"ven en 0 {ctx.vdd:.6g}",
             "xbias en ibias_pump ibias_ring ibias_comp vdd 0 bias",
             "nring ibias_ring ibias_ring 0 0 nmos_rvt nfin=2",
             "ncomp ibias_comp ibias_comp 0 0 nmos_rvt nfin=2",
             "vup up 0 0", f"vupb upb 0 {ctx.vdd:.6g}", "vdn dn 0 0", f"vdnb dnb 0 {ctx.vdd:.6g}",
             f"vpump pump_en 0 {ctx.vdd:.6g}", f"vout out 0 {vctrl:.6g}"]
    lines += [f"vicp{index} icp{index} 0 {bit * ctx.vdd:.6g}" for index, bit in enumerate(bits(icp, 6))]
    lines += ["xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en out ibias_pump vdd 0 pump",
              ".control", "op", "print all", "echo run_complete", ".endc"]
    output = ctx.run("preset_op", "\n".join(lines))
    preset = {}
    for name, value in spice.figures(output).items():
        if name.startswith(("xbias.", "xpump.")):
            preset[f"v(xpll.{name})"] = value
    for node in ("ibias_pump", "ibias_ring", "ibias_comp"):
        preset[f"v(xpll.{node})"] = spice.figures(output)[node]
    if not any(name.startswith("v(xpll.xpump.") for name in preset):
        raise RuntimeError("the bias and pump operating point gave no pump node")
    return preset


def preset(vctrl, vdd):
    """Initial voltages of the supply, the filter and the canceller's held pair.

    The runs start with uic, where every node without an initial voltage
    starts at zero, the supply too. So vdd is given, or a capacitor hung
    from it would be lifted by the supply's first step. C1 and the pair on
    pump_out start at vctrl, or R would carry current at the start and the
    pair would pull vctrl down when the canceller joins it.
    """
    return {"v(vdd)": vdd, "v(xpll.xfilter.c1top)": vctrl, "v(xpll.pump_out)": vctrl}


@dataclass
class Edges:
    ref: np.ndarray
    fdiv: np.ndarray
    out: np.ndarray
    waves: dict
    cpu_s: float


def includes(behavioural=False):
    files = [VCODIV, SETTLE_TOP] if behavioural else [TOP]
    return "".join(f".include {path}\n" for path in files)


def simulate(ctx, name, setup, behavioural=False):
    """One run; returns the edges at the PFD inputs and the output."""
    data = ctx.folder / f"{name}.dat"
    body = includes(behavioural) + loop_body(setup, ctx.vdd, data.name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if ctx.step_scale != 1.0:
        setup = replace(setup, max_step=setup.max_step * ctx.step_scale)
        body = includes(behavioural) + loop_body(setup, ctx.vdd, data.name)
    try:
        ctx.run(name, body)
    except spice.SimulationError as error:
        # At ff a 4 ps step has stopped the whole deck with a time step too small,
        # where 2 ps ran. So a stalled run is repeated once at half the step, and
        # the bench's later runs keep the smaller step.
        if "too small" not in str(error) or ctx.step_scale != 1.0:
            raise
        ctx.step_scale = 0.5
        setup = replace(setup, max_step=setup.max_step * ctx.step_scale)
        print(f"# {name}: {error}; repeated with a {setup.max_step * 1e12:.1f} ps step")
        body = includes(behavioural) + loop_body(setup, ctx.vdd, data.name)
        ctx.run(name, body)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    names = list(setup.probes) + ["supply"]
    waves = measure.read_wrdata(data, names)
    half = ctx.vdd / 2
    edges = {}
    for probe in ("ref", "fdiv", "lane0"):
        if probe in waves:
            t, v = waves[probe]
            edges[probe] = measure.crossings(t, v, half, "rise")
            if probe == "ref":
                # a reference edge in the last half cycle may have its fdiv edge after the end
                edges[probe] = edges[probe][edges[probe] < t[-1] - REF_PERIOD / 2]
        else:
            edges[probe] = np.array([])
    return Edges(edges["ref"], edges["fdiv"], edges["lane0"], waves, cpu)


def retune(ctx, setup, kvco, name="retune"):
    """Correct the preset vctrl from the whole deck's own divider period.

    The open-loop calibration runs the oscillator without the rest of the
    PLL, and the whole deck ran some tenths of a percent away from it. One run with the
    pump off measures the divider's period here and moves vctrl (with C1
    and the held pair) by the frequency error over Kvco.
    """
    probe = replace(setup, pump_at=None, cancel_at=None, ring_at=RING_START,
                    stop=ALIGN_CYCLES * REF_PERIOD, probes=["ref", "fdiv"])
    edges = simulate(ctx, name, probe)
    late = edges.fdiv[edges.fdiv > 1.5 * REF_PERIOD]
    if late.size < 3:
        raise RuntimeError(f"retune run: {late.size} fdiv edges after start-up")
    f_out = setup.ratio * (late.size - 1) / (late[-1] - late[0])
    vctrl = setup.vctrl + (setup.ratio / REF_PERIOD - f_out) / kvco
    ic = dict(setup.ic)
    for node in ("v(vctrl)", "v(xpll.xfilter.c1top)", "v(xpll.pump_out)"):
        ic[node] = vctrl
    print(f"# {name}: whole deck at {f_out / 1e9:.5f} GHz, vctrl {setup.vctrl:.4f} -> {vctrl:.4f} V")
    return replace(setup, vctrl=vctrl, ic=ic)


def align(ctx, setup, behavioural=False, lag=100e-12, name="align"):
    """Place ref `lag` ahead of fdiv, and start the pump half a cycle before that edge.

    A short run with the pump off finds where the edges fall. The reference
    stays put and the divider's edges move: the transistor ring is started
    later by the needed shift, from its stopped state into a divider that
    has long settled, and the behavioural divider takes a phase parameter.
    Moving the input clock instead could flip the halving flop's start
    phase and put ref half a cycle off.
    Returns the setup and the time of the aligned reference edge.
    """
    probe = replace(setup, pump_at=None, cancel_at=None, ring_at=RING_START,
                    stop=ALIGN_CYCLES * REF_PERIOD, probes=["ref", "fdiv"])
    edges = simulate(ctx, name, probe, behavioural)
    refs = edges.ref[edges.ref > 0.5 * REF_PERIOD]
    if behavioural:
        if refs.size < 1:
            raise RuntimeError(f"alignment run: {edges.ref.size} ref edges")
        aligned = refs[0]
        f_div = setup_frequency(setup) / setup.ratio
        phase0 = (-(aligned + lag) * f_div) % 1.0
        setup = replace(setup, params=setup.params + f" phase0={phase0:.9f}")
    else:
        late = edges.fdiv[edges.fdiv > 1.5 * REF_PERIOD]
        if late.size < 1 or refs.size < 1:
            raise RuntimeError(f"alignment run: {edges.fdiv.size} fdiv and "
                               f"{edges.ref.size} ref edges")
        shift = (refs[0] + lag - late[0]) % REF_PERIOD
        aligned = late[0] + shift - lag
        setup = replace(setup, ring_at=RING_START + shift)
    return replace(setup, pump_at=max(aligned - REF_PERIOD / 2, 0.0)), aligned


def setup_frequency(setup):
    for item in setup.params.split():
        key, _, value = item.partition("=")
        if key == "f0":
            return float(value)
    raise ValueError("the behavioural setup has no f0")


def window_cycles(edges, before):
    """Consecutive reference cycles with in_window high, counted back from a time."""
    t, v = edges.waves["in_window"]
    count = 0
    for edge in reversed(edges.ref[edges.ref < before]):
        # sample half a cycle after each reference edge, where the window register has settled
        sample = np.interp(edge + REF_PERIOD / 2, t, v)
        if sample < 0.5 * v.max():
            break
        count += 1
    return count
