"""Balance bench: the static phase offset of the detector and pump with threshold mismatch."""

import argparse
import re
import sys

import numpy as np

from . import spice
from .block import split_cells
from .spacing import sigma_in, with_offsets

DECK = spice.ROOT / "bench" / "balance.sp"
CELLS = ["bias", "pfd", "pump", "windelay", "lockwin"]
# the cells that the deck instances; lockwin carries its two windelay cells inline
INSTANCED = ["bias", "pfd", "pump", "lockwin"]
CYCLES = 3

# fixed seeds, one name each
SEEDS = {f"m{index:02d}": 4200 + index for index in range(1, 21)}

# The first run samples the charge and the window at the balance point without mismatch and this
# far either side of it. When the seed's own balance point lies at least MARGIN inside the outer
# two and the window is high at all three, the window holds it with that margin and the run
# suffices; otherwise window runs follow at the seed's own balance point.
SPAN = 16.0
# The window is read at the balance point and this far either side of it, so a seed inside
# the window with less room than this counts as short. A lock that holds 32 cycles in the window
# has to ride out the loop's own phase wander around the balance point.
MARGIN = 10.0
# a balance point that leaves a cycle's charge within this many ps of the local gain is found
RESIDUAL_PS = 2.0
WINDOW_RUNS = 3


def inline(text, cells):
    """A cell with each instance of another cell written out in place.

    The instance's devices and inner nodes take the instance's name as a suffix, so each copy
    keeps its own devices for the offsets.
    """
    out = []
    for line in text.splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0][0] not in "xX":
            out.append(line)
            continue
        child = tokens[-1].lower()
        if child not in cells or any("=" in token for token in tokens):
            raise ValueError(f"instance {tokens[0]} of {child} cannot be written out in place")
        instance = tokens[0].lower()
        body = cells[child].splitlines()
        header = body[0].split()
        ports = header[2:]
        if len(ports) != len(tokens) - 2:
            raise ValueError(f"instance {tokens[0]} has {len(tokens) - 2} nodes, {child} has "
                             f"{len(ports)} ports")
        nodes = dict(zip(ports, tokens[1:-1]))
        for inner in body[1:]:
            if re.match(r"(?i)^\.ends\b", inner):
                break
            parts = inner.split("$")[0].split()
            if not parts or parts[0].startswith("*"):
                continue
            if parts[0][0] in "xX":
                raise ValueError(f"{child} holds an instance of its own")
            kind = parts[0][0].upper()
            count = 4 if kind == "N" else 2
            renamed = [nodes.get(node, f"{instance}_{node}") for node in parts[1:1 + count]]
            comment = inner.partition("$")[2]
            line_out = " ".join([f"{parts[0]}_{instance}"] + renamed + parts[1 + count:])
            out.append(line_out + (f" ${comment}" if comment else ""))
    return "\n".join(out) + "\n"


def fdiv_source(offsets, vdd, period=4e-9, first=1.5e-9, edge=20e-12):
    """The deck's fdiv source line: a 50 % clock with its edges in cycle k offsets[k] ps late."""
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = first + k * period + offset * 1e-12
        for start, low, high in ((rise, 0.0, vdd), (rise + period / 2, vdd, 0.0)):
            points += [(start - edge / 2, low), (start + edge / 2, high)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"fdiv offsets {offsets} put its edges out of order")
    pairs = [f"{time * 1e9:.6f}n {level:.6g}" for time, level in points]
    lines = ["vdivsrc divsrc 0 pwl(" + " ".join(pairs[:9])]
    lines += ["+ " + " ".join(pairs[index:index + 8]) for index in range(9, len(pairs), 8)]
    return "\n".join(lines) + ")\n"


def with_fdiv(deck, offsets, vdd):
    """The deck with its fdiv source written for these offsets."""
    text, count = re.subn(r"(?m)^vdivsrc [^\n]*\n(\+[^\n]*\n)*",
                          lambda _: fdiv_source(offsets, vdd), deck)
    if count != 1:
        raise ValueError("the deck has no single fdiv source")
    return text


def bench_cells(netlist):
    """The deck's cells by name, lockwin with its delay cells in place."""
    cells = split_cells(netlist)
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise ValueError(f"cells missing from the netlist: {', '.join(missing)}")
    found = {cell: cells[cell] for cell in INSTANCED}
    found["lockwin"] = inline(cells["lockwin"], cells)
    return found


# measurement

def cycles(figures, count=CYCLES):
    """Charge (fC), skew (ps) and window (0 or 1) of each cycle from a run's figures."""
    rows = []
    for k in range(count):
        names = (f"charge_{k}", f"skew_{k}", f"window_{k}")
        missing = [name for name in names if name not in figures]
        if missing:
            raise spice.SimulationError(f"the run printed no {', '.join(missing)}")
        charge, skew, window = (figures[name] for name in names)
        if not (np.isfinite(charge) and np.isfinite(skew)) or window not in (0.0, 1.0):
            raise spice.SimulationError(f"cycle {k}: charge {charge}, skew {skew}, "
                                        f"window {window}")
        rows.append((charge, skew, bool(window)))
    return rows


def balance_point(samples):
    """The skew (ps) at which a cycle's charge is zero, from (skew, charge) samples.

    Between two samples of opposite charge the zero is interpolated; with every charge of one
    sign it is extrapolated from the two samples nearest zero. Charge must rise with fdiv's lag,
    since a late fdiv lengthens up; a sequence that falls is an error.
    """
    points = sorted((float(skew), float(charge)) for skew, charge in samples)
    if len(points) < 2:
        raise ValueError("at least two samples are needed")
    skews, charges = np.array(points).T
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise ValueError("the samples are not finite")
    if np.any(np.diff(skews) <= 0):
        raise ValueError("two samples share a skew")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("the charge does not rise with fdiv's lag")
    crossing = np.nonzero((charges[:-1] <= 0) & (charges[1:] >= 0))[0]
    if crossing.size:
        first = crossing[0]
    else:
        first = 0 if charges[0] > 0 else len(points) - 2
    (s1, s2), (q1, q2) = skews[first:first + 2], charges[first:first + 2]
    return s1 - q1 * (s2 - s1) / (q2 - q1)


def gains(samples):
    """Charge per ps of skew on the late side and the early side of zero, from three samples."""
    points = sorted(samples)
    if len(points) != 3:
        raise ValueError("three samples are needed")
    (s0, q0), (s1, q1), (s2, q2) = points
    return (q2 - q1) / (s2 - s1), (q1 - q0) / (s1 - s0)


def covered(rows, point, margin=MARGIN):
    """True when the window was high in every cycle of a run and its outer cycles lie at least
    margin beyond the balance point on either side, so the window holds the point with that margin.

    The window is one interval of skew, so it holds every skew between two that it holds.
    """
    skews = [skew for _, skew, _ in rows]
    return (all(inside for _, _, inside in rows) and min(skews) <= point - margin
            and max(skews) >= point + margin)


def summary(results, margin=MARGIN):
    """Figures over the seeds: outside the window, short of the margin, worst and sigma."""
    if not results:
        raise ValueError("no seeds to summarise")
    balance = np.array([result["balance"] for result in results.values()])
    outside = [name for name, result in results.items() if not result["inside"]]
    short = [name for name, result in results.items()
             if not (result["inside"] and result["early"] and result["late"])]
    worst = max(results, key=lambda name: abs(results[name]["balance"]))
    return {"outside": outside, "short": short, "worst": worst,
            "worst_ps": abs(results[worst]["balance"]),
            "sigma_ps": balance.std(ddof=1) if balance.size > 1 else 0.0,
            "margin_ps": margin}


# runs

class Seed:
    """One seed's detector, pump and window in a run folder of its own."""

    def __init__(self, ctx, name, seed, blocks=INSTANCED):
        self.ctx = ctx
        self.name = name
        self.folder = spice.prepare(ctx.folder / name)
        cells = bench_cells(ctx.netlist)
        self.deck, copies = with_offsets(DECK.read_text(), cells, np.random.default_rng(seed),
                                         blocks)
        self.offsets = copies.count("delvtrand=")
        self.runs = 0
        (self.folder / "corner.inc").write_text(ctx.header)
        (self.folder / "cells.inc").write_text(copies)

    def run(self, sources):
        """One run with fdiv's source edge at these offsets (ps) in its cycles."""
        self.runs += 1
        name = f"run{self.runs}"
        deck = with_fdiv(self.deck, sources, self.ctx.vdd)
        (self.folder / f"{name}.sp").write_text(deck)
        return cycles(spice.figures(spice.run(f"{name}.sp", self.folder)))

    def measure(self, drive=0.0, centre=0.0):
        """Balance point and the window there, given the drive's skew and where to start."""
        sources = [centre - drive + step for step in (0.0, -SPAN, SPAN)]
        first = self.run(sources)
        samples = [(skew, charge) for charge, skew, _ in first]
        late, early = gains(samples)
        delay = np.mean([skew - source for (_, skew, _), source in zip(first, sources)])
        point = balance_point(samples)
        result = {"gain_late": late, "gain_early": early, "delay": delay, "offsets": self.offsets}
        if covered(first, point):
            skews = [skew for _, skew, _ in first]
            return dict(result, balance=point, skew=point, residual_fc=None, inside=True,
                        early=True, late=True, early_skew=min(skews), late_skew=max(skews),
                        runs=self.runs)
        for _ in range(WINDOW_RUNS):
            source = point - delay
            rows = self.run([source, source - MARGIN, source + MARGIN])
            charge, skew, inside = rows[0]
            residual_ps = charge / (late if skew > 0 else early)
            if abs(residual_ps) <= RESIDUAL_PS:
                break
            point = skew - residual_ps
        else:
            raise spice.SimulationError(f"seed {self.name}: the charge at the balance point is "
                                        f"still {residual_ps:.2f} ps of gain after "
                                        f"{WINDOW_RUNS} window runs")
        return dict(result, balance=skew - residual_ps, skew=skew, residual_fc=charge,
                    inside=inside, early=rows[1][2], late=rows[2][2], early_skew=rows[1][1],
                    late_skew=rows[2][1], runs=self.runs)


def run_seeds(ctx, seeds, drive, centre, workers=spice.WORKERS, blocks=INSTANCED):
    """Each seed's result, the seeds split into chains that run side by side."""
    names = list(seeds)
    chains = [names[index::workers] for index in range(min(workers, len(names)))]

    def chain(part):
        return {name: Seed(ctx, name, seeds[name], blocks).measure(drive, centre)
                for name in part}

    found = {}
    for result in spice.parallel(*[lambda part=part: chain(part) for part in chains]):
        found.update(result)
    return {name: found[name] for name in names}


def print_seed(name, result):
    up_down = 200 * (result["gain_late"] - result["gain_early"]) / (
        result["gain_late"] + result["gain_early"])
    residual = "      -" if result["residual_fc"] is None else f"{result['residual_fc']:7.3f}"
    print(f"# {name}  {result['balance']:8.2f}  {residual}  "
          f"{int(result['early'])}{int(result['inside'])}{int(result['late'])}  "
          f"{1e3 * result['gain_late']:6.1f}  {1e3 * result['gain_early']:6.1f}  "
          f"{up_down:7.1f}  {result['runs']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", nargs="+", choices=list(SEEDS), help="a subset of the seeds")
    parser.add_argument("--workers", type=int, default=spice.WORKERS)
    parser.add_argument("--blocks", nargs="*", choices=INSTANCED, default=list(INSTANCED),
                        help="the blocks whose transistors keep their offsets")
    args = parser.parse_args(argv)

    ctx = spice.Context("balance", args.corner, blocks=CELLS)
    seeds = {name: SEEDS[name] for name in (args.seeds or SEEDS)}
    try:
        ctx.header = sigma_in(ctx.header)
        matched = Seed(ctx, "matched", 0, blocks=()).measure()
        results = run_seeds(ctx, seeds, matched["delay"], matched["balance"],
                            max(1, args.workers), args.blocks)
        figures = summary(results)
    except (spice.SimulationError, ValueError, RuntimeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# pump code 24, out at vdd/2; skew of fdiv behind ref at the detector's inputs, "
          f"late positive; window read at the balance point and {MARGIN:g} ps either side "
          f"(early, at, late)")
    print("# seed  balance (ps)  residual (fC)  window  late gain (uA)  early gain (uA)  "
          "up-down (%)  runs")
    print_seed("matched", matched)
    for name, result in results.items():
        print_seed(name, result)
    print(f"# {len(results)} seeds, {results[next(iter(results))]['offsets']} offsets each")
    if figures["outside"]:
        print(f"# balance point outside the window: {', '.join(figures['outside'])}")
    if figures["short"]:
        print(f"# short of {MARGIN:g} ps either side: {', '.join(figures['short'])}")
    print(f"outside_count = {len(figures['outside'])}")
    print(f"short_count = {len(figures['short'])}")
    print(f"balance_worst_ps = {figures['worst_ps']:.2f}")
    print(f"balance_sigma_ps = {figures['sigma_ps']:.2f}")
    print(f"balance_matched_ps = {matched['balance']:.2f}")
    print(f"# worst seed {figures['worst']}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
