"""Closed-loop runs of the whole PLL: the probe run, alignment, the run and its edges."""

from dataclasses import dataclass, replace

import numpy as np

from . import measure, spice, top
from .top import REF_PERIOD, RING_EARLIEST, RING_START

# The probe runs until just past the second regular reference edge (the first one comes about
# 4.9 ns in, after a short cycle from the halving flop's start), and takes the ring's period from
# lane0 over the last 3.6 ns, about 18 ring periods.
PROBE_CYCLES = 2.4
PROBE_FROM = 1.5 * REF_PERIOD


@dataclass
class Edges:
    ref: np.ndarray
    fdiv: np.ndarray
    out: np.ndarray
    waves: dict
    cpu_s: float


@dataclass
class Probe:
    ref: np.ndarray          # reference edges
    fdiv: np.ndarray         # divider edges after the ring has started
    period: float            # divider period with the loop open: N ring periods
    vctrl: float             # mean vctrl over the lane0 edges that give the period
    cpu_s: float


def simulate(ctx, name, setup):
    """One run of a loop deck; returns the edges at the PFD inputs and the output.

    A run that stops short, stalls or reports an error raises, and is not
    repeated: sign-off voids such a run whatever a retry gives.
    """
    deck = top.write_deck(ctx, name, setup)
    written = ctx.folder / top.data_file(setup)
    written.unlink(missing_ok=True)
    _, cpu = spice.run_timed(deck.name, ctx.folder)

    written.replace(ctx.folder / f"{name}.dat")
    edges = load(ctx, name, setup, cpu)
    spice.reached_end(edges.waves["ref"][0][-1], setup.stop, f"{name}.sp")
    return edges


def load(ctx, name, setup, cpu=0.0):
    """Edges and waveforms of a finished run from its data file."""
    waves = measure.read_wrdata(ctx.folder / f"{name}.dat", top.vectors(setup))
    half = ctx.vdd / 2
    edges = {}
    for probe in ("ref", "fdiv", "lane0"):
        if probe in waves:
            edges[probe] = measure.crossings(*waves[probe], half, "rise")
        else:
            edges[probe] = np.array([])
    # a reference edge in the last half cycle may have its fdiv edge after the end
    t_end = waves["ref"][0][-1]
    edges["ref"] = edges["ref"][edges["ref"] < t_end - REF_PERIOD / 2]
    return Edges(edges["ref"], edges["fdiv"], edges["lane0"], waves, cpu)


def probe(ctx, setup, name="probe"):
    """Run the whole deck with the pump disabled, to see where its edges fall and how fast it runs."""
    run = probe_setup(setup)
    return read_probe(simulate(ctx, name, run), setup.ratio, ctx.vdd)


def probe_setup(setup):
    """The probe run's setup: the pump disabled from the start, the ring started early."""
    return replace(setup, pump=False, cancel_at=None, ring_at=RING_START, behavioural=False,
                   stop=PROBE_CYCLES * REF_PERIOD)


def read_probe(edges, ratio, vdd):
    """Reference edges, divider edges, divider period and mean vctrl of a probe run."""
    # every reference edge, also those near the end, which load() keeps out for pairing
    refs = regular(measure.crossings(*edges.waves["ref"], vdd / 2, "rise"))
    fdiv = edges.fdiv[edges.fdiv > RING_START]
    lane = edges.out[edges.out > PROBE_FROM]
    if lane.size < 10 or fdiv.size < 1 or refs.size < 2:
        raise RuntimeError(f"probe run: {lane.size} lane0 edges after {PROBE_FROM * 1e9:.1f} ns, "
                           f"{fdiv.size} fdiv edges after start-up and {refs.size} regular ref edges")
    period = ratio * (lane[-1] - lane[0]) / (lane.size - 1)
    t, vctrl = edges.waves["vctrl"]
    inside = (t >= lane[0]) & (t <= lane[-1])
    mean = float(np.trapezoid(vctrl[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    if refs[0] != edges.ref[edges.ref > REF_PERIOD / 4][0]:
        print(f"# probe run: reference edges {np.round(edges.ref * 1e9, 2).tolist()} ns, "
              f"the first regular one at {refs[0] * 1e9:.2f} ns")
    return Probe(refs, fdiv, period, mean, edges.cpu_s)


def regular(refs, tolerance=0.05):
    """Reference edges from the first one after which every interval is the reference period.

    The halving flop starts from its uic state and can give a short first
    cycle; the edges before it are dropped.
    """
    steady = np.abs(np.diff(refs) - REF_PERIOD) < tolerance * REF_PERIOD
    start = refs.size - 1
    while start > 0 and steady[start - 1]:
        start -= 1
    return refs[start:]


def retune(setup, found, kvco):
    """Correct the preset vctrl from the whole deck's own divider period.

    The open-loop calibration runs the oscillator without the rest of the
    PLL, and the whole deck runs some tenths of a percent away from it. The
    probe run's divider period moves vctrl (with C1 and the held pair) by
    the frequency error over Kvco. The move starts from vctrl's mean in the
    probe run, not from its preset: with the pump disabled vctrl sits some
    millivolts above C1.
    """
    f_out = setup.ratio / found.period
    vctrl = found.vctrl + (setup.ratio / REF_PERIOD - f_out) / kvco
    print(f"# retune: whole deck at {f_out / 1e9:.5f} GHz with vctrl at {found.vctrl:.4f} V, "
          f"preset {setup.vctrl:.4f} -> {vctrl:.4f} V")
    return replace(setup, vctrl=vctrl)


def align(setup, found, lag, retuned=True):
    """Start the ring so that its first fdiv edge comes `lag` after the first reference edge.

    The detector then sees ref and fdiv in pairs from their first edges, and
    the enabled pump moves no charge before them. The reference stays put:
    moving the input clock could flip the halving flop's start phase and put
    ref half a cycle off. After a retune the divider runs at the reference
    period, so the delay from the ring's start to its first fdiv edge scales
    with it.
    Returns the setup and the time of the first reference edge.
    """
    delay = found.fdiv[0] - RING_START
    if retuned:
        delay *= REF_PERIOD / found.period
    aligned = found.ref[0]
    ring_at = aligned + lag - delay
    if ring_at < RING_EARLIEST:
        raise RuntimeError(f"the ring would have to start at {ring_at * 1e9:.2f} ns, before "
                           f"{RING_EARLIEST * 1e9:.1f} ns: the first reference edge at "
                           f"{aligned * 1e9:.2f} ns is too early for a first fdiv edge "
                           f"{delay * 1e9:.2f} ns after the ring starts")
    return replace(setup, ring_at=ring_at), aligned


def trim_start(ctx, setup, aligned, lag, name="start"):
    """Run the deck just past its first fdiv edge and move the ring's start by that edge's error.

    The ring's first fdiv edge comes about a nanosecond after ring_en, mostly the ring's own
    start-up, and align() predicts it from the probe run, whose pump is disabled and whose
    vctrl is the unretuned one. The prediction missed by 4.9, 6.8 and 7.6 ps at tt, ss and ff.
    Nothing before that edge depends on the ring's start to within a few picoseconds, so one
    short run of the same setup gives the correction.
    Returns the setup and the short run's first edge error (s) and CPU.
    """
    run = replace(setup, stop=aligned + REF_PERIOD / 4)
    edges = simulate(ctx, name, run)
    fdiv = edges.fdiv[edges.fdiv > setup.ring_at]
    if fdiv.size == 0:
        raise RuntimeError(f"{name} run: no fdiv edge by {run.stop * 1e9:.2f} ns")
    error = fdiv[0] - (aligned + lag)
    if abs(error) > REF_PERIOD / 8:
        raise RuntimeError(f"{name} run: first fdiv edge {error * 1e12:.1f} ps off its aim")
    return replace(setup, ring_at=setup.ring_at - error), error, edges.cpu_s


def align_behavioural(setup, found, lag):
    """Align the behavioural divider by its start phase on the probe run's reference edges.

    Its output starts a quarter cycle before the first reference edge, in a low half.
    """
    aligned = found.ref[0]
    f_div = setup.f0 / setup.ratio
    phase0 = (-(aligned + lag) * f_div) % 1.0
    return replace(setup, phase0=phase0, div_start=aligned - REF_PERIOD / 4), aligned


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
