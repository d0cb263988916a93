"""Closed-loop runs of the whole PLL: alignment, the run, its edges."""

import resource
from dataclasses import dataclass, replace

import numpy as np

from . import measure, spice
from .top import REF_PERIOD, LoopSetup, loop_body

TOP = spice.ROOT / "ip" / "tyrwake.sp"
SETTLE_TOP = spice.ROOT / "model" / "settle_top.sp"
VCODIV = spice.ROOT / "model" / "vcodiv.sp"

# The filter's C1 node, preset with vctrl so that R carries no current at the start
C1_NODE = "v(xpll.xfilter.c1top)"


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


def align(ctx, setup, behavioural=False, lag=100e-12, name="align"):
    """Shift the input clock so that ref leads fdiv by `lag` once the pump starts.

    A short run with the pump off finds where the divider's edges fall and
    where ref falls for a zero clock delay. The circuit starts from the same
    state whatever the clock's delay, so the divider's edges stay put.
    """
    probe = replace(setup, pump_at=None, cancel_at=None, clock_delay=0.0,
                    stop=4.5 * REF_PERIOD, probes=["ref", "fdiv"])
    if behavioural:
        return probe_behavioural(ctx, probe, lag, name)
    edges = simulate(ctx, name, probe)
    late = edges.fdiv[edges.fdiv > 1.5 * REF_PERIOD]
    refs = edges.ref[edges.ref > 0.5 * REF_PERIOD]
    if late.size < 1 or refs.size < 1:
        raise RuntimeError(f"alignment run: {edges.fdiv.size} fdiv and {edges.ref.size} ref edges")
    shift = (late[0] - lag - refs[0]) % REF_PERIOD
    return replace(setup, clock_delay=shift)


def probe_behavioural(ctx, probe, lag, name):
    """With the behavioural divider the phase is a parameter: place its edges after ref."""
    edges = simulate(ctx, name, probe, behavioural=True)
    refs = edges.ref[edges.ref > 0.5 * REF_PERIOD]
    if refs.size < 1:
        raise RuntimeError(f"alignment run: {edges.ref.size} ref edges")
    target = refs[0] + lag
    return target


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
