"""Phase spacing bench: ring, band banks and buffers at 5.0 GHz with threshold mismatch, untrimmed."""

import argparse
import os
import re
import sys

import numpy as np

from . import measure, spice
from .block import split_cells
from .calibrate import CELLS, find, set_params

DECK = spice.ROOT / "bench" / "spacing.sp"
TARGET = 5.0e9
LANES = 8
NOMINAL = 1 / (LANES * TARGET)          # 25 ps
# Four measured periods serve. The whole bench at tt (schematic) gave 5.959 ps over the first four
# and 5.967 ps over ten, with every seed at the same band and vctrl; the ring still slows by
# about 0.07 % across those ten periods.
PERIODS = 4

# fixed seeds, one name each
SEEDS = {f"s{index:02d}": 4100 + index for index in range(1, 21)}

# Measured run: the largest step, and the time the snapshot start takes to settle. At tt on
# seed s01 the worst pair's error was 3.002, 3.010 and 3.043 ps at 1, 2 and 4 ps steps, so 4 ps
# serves.
STEP = 4e-12
SETTLE = 0.6e-9
# A run may come out this much slower than the frequency it is set for and still hold its periods.
# Untuned, seeds ran up to half slow at tt.
SLOW = 0.85
TUNED = 0.97
HELD = 0.6

# Tuning runs are short and coarse. Each seed is brought within TOLERANCE of the target with vctrl
# between the loss-of-lock taps (0.2 and 0.8 of vdd), where a locked loop holds it. Mismatch moves
# the untuned ring by up to half, so some seeds need vctrl outside the search window (0.3 to
# 0.7 of vdd), and the bench prints which.
TUNE_STEP = 4e-12
TUNE_SETTLE = 0.5e-9
TUNE_PERIODS = 3
TUNE_RUNS = 8
TOLERANCE = 1e-3
WINDOW = (0.2, 0.8)
SEARCH = (0.3, 0.7)

# the cell instances of bench/spacing.sp that carry offsets, as cell names
BLOCKS = ("bias", "ring", "bandbank", "buffer", "tapload")
DEVICE = re.compile(r"(?i)^N\S*\s")

# Diagnosis groups. A ring device named Nm or Nx counts as an inverter only when one of its
# drain, gate and source is a phase node, because the ring's bias has Nm-named devices too.
PHASE_NODE = re.compile(r"(?i)^p[0-7]$")
EVERY = "every device"
GROUPS = (EVERY, "ring inverters", "cross-coupling", "ring bias and bias block",
          "buffer input stage", "lane driver", "band banks", "taps and tap loads")
OTHER = "other devices"
# the spread of the untuned seeds is read down to this share of the target
SPREAD_SLOWEST = 0.3


def group_of(cell, tokens):
    """The diagnosis group of one transistor line, given as its tokens, of a cell."""
    name = tokens[0].lower()
    on_phase = any(PHASE_NODE.match(node) for node in tokens[1:4])
    if cell == "ring":
        if name.startswith("nm") and on_phase:
            return "ring inverters"
        if name.startswith("nx") and on_phase:
            return "cross-coupling"
        return "ring bias and bias block"
    if cell == "bias":
        return "ring bias and bias block"
    if cell == "buffer" and name.startswith("ni"):
        return "buffer input stage"
    if cell == "buffer" and name.startswith("no"):
        return "lane driver"
    if cell == "bandbank":
        return "band banks"
    if (cell == "buffer" and name.startswith("nt")) or cell == "tapload":
        return "taps and tap loads"
    return OTHER


def in_group(group):
    """A selection of transistors, for with_offsets, that keeps one group's offsets."""
    if group == EVERY:
        return lambda cell, tokens: cell in BLOCKS
    return lambda cell, tokens: cell in BLOCKS and group_of(cell, tokens) == group


class Unreachable(spice.SimulationError):
    """A seed whose oscillator reaches the target in no band with vctrl inside WINDOW."""


class TooSlow(spice.SimulationError):
    """A run too slow for the whole periods that a measurement needs."""


# measurement

def increasing(values, label):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise ValueError(f"{label} must be a one-dimensional array of finite times")
    if not np.all(np.diff(times) > 0):
        raise ValueError(f"{label} are not increasing")
    return times


def pair_spacings(edges, start, periods=PERIODS):
    """Spacing of each adjacent pair of lanes in each period, in seconds.

    edges holds the rising crossings of lane 0 to lane 7 in phase order. A period begins at
    one of lane 0's edges at or after start; pair k runs from lane k to lane k+1, and pair 7
    from lane 7 to lane 0's next edge. The result has one row per period and one column per
    pair.
    """
    if len(edges) != LANES:
        raise ValueError(f"{len(edges)} lanes of edges, expected {LANES}")
    if periods < 1:
        raise ValueError(f"at least one period is needed, got {periods}")
    edges = [increasing(lane, f"edges of lane {k}") for k, lane in enumerate(edges)]
    first = edges[0][edges[0] >= start]
    if first.size < periods + 1:
        raise ValueError(f"lane 0 has {first.size} edges after {start * 1e9:.4g} ns, "
                         f"{periods + 1} are needed")

    spacings = np.empty((periods, LANES))
    for period in range(periods):
        begin, end = first[period], first[period + 1]
        previous = begin
        for lane in range(1, LANES):
            later = edges[lane][edges[lane] > previous]
            if later.size == 0 or later[0] >= end:
                raise ValueError(f"lane {lane} has no edge between lane {lane - 1} at "
                                 f"{previous * 1e9:.4f} ns and lane 0 at {end * 1e9:.4f} ns")
            spacings[period, lane - 1] = later[0] - previous
            previous = later[0]
        spacings[period, LANES - 1] = end - previous
    return spacings


def lane_spacings(path, level, start, periods=PERIODS):
    """Mean spacing of each adjacent pair over the periods, from the bench's lanes.txt."""
    data = measure.read_wrdata(path, [f"lane{k}" for k in range(LANES)])
    return data_spacings(data, level, start, periods), data["lane0"][0][-1]


def data_spacings(data, level, start, periods=PERIODS):
    """Mean spacing of each adjacent pair over the periods, from {lane: (t, v)}."""
    edges = [measure.crossings(*data[f"lane{k}"], level, "rise") for k in range(LANES)]
    return pair_spacings(edges, start, periods).mean(axis=0)


def frequency(data, level, what="the lanes"):
    """Whole periods over their time, summed over the lanes, from {lane: (t, v)}."""
    periods = duration = 0.0
    for t, v in data.values():
        edges = measure.crossings(t, v, level, "rise")
        if edges.size >= 2:
            periods += edges.size - 1
            duration += edges[-1] - edges[0]
    if periods < LANES:
        raise TooSlow(f"{what}: {periods:.0f} whole periods over the lanes, "
                                    f"at least {LANES} are needed")
    return periods / duration


def summary(spacings, nominal=NOMINAL):
    """error, mean and sigma in seconds, and the worst seed and pair, from {seed: 8 spacings}."""
    if not spacings:
        raise ValueError("no seeds to summarise")
    table = []
    for name, values in spacings.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (LANES,) or not np.all(np.isfinite(values)):
            raise ValueError(f"seed {name}: expected {LANES} finite spacings")
        table.append(values)
    table = np.array(table)
    errors = np.abs(table - nominal)
    row, pair = np.unravel_index(np.argmax(errors), errors.shape)
    return {"error": errors[row, pair], "mean": table.mean(),
            "sigma": table.std(ddof=1) if table.size > 1 else 0.0,
            "seed": list(spacings)[row], "pair": int(pair)}


def spread(untuned, nominal):
    """The seeds' untuned frequencies as shares of the nominal one, from {seed: f or None}.

    A seed given None ran too slow to count, under SPREAD_SLOWEST of the target. The rms is
    that of the share's departure from 1, over the seeds that counted.
    """
    if not (np.isfinite(nominal) and nominal > 0):
        raise ValueError(f"the nominal frequency must be positive, got {nominal}")
    shares = {}
    for name, value in untuned.items():
        if value is None:
            continue
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"seed {name}: untuned frequency {value}")
        shares[name] = value / nominal
    if not shares:
        raise ValueError("no seed's untuned frequency counted")
    low = min(shares, key=shares.get)
    high = max(shares, key=shares.get)
    values = np.array(list(shares.values()))
    return {"lowest": (low, shares[low]), "highest": (high, shares[high]),
            "mean": float(values.mean()), "rms": float(np.sqrt(np.mean((values - 1) ** 2))),
            "slow": [name for name, value in untuned.items() if value is None],
            "counted": len(shares)}


def group_table(results):
    """Worst error and rms over the pairs, in seconds, for each group's tuned result."""
    rows = {}
    for group, result in results.items():
        if "spacings" not in result:
            rows[group] = None
            continue
        errors = np.asarray(result["spacings"], dtype=float) - NOMINAL
        if errors.shape != (LANES,) or not np.all(np.isfinite(errors)):
            raise ValueError(f"group {group}: expected {LANES} finite spacings")
        rows[group] = (float(np.max(np.abs(errors))), float(np.sqrt(np.mean(errors ** 2))))
    return rows


# deck

MULTIPLIER = re.compile(r"(?i)^m=(\S+)$")


def device_parts(line):
    """A transistor line's tokens without its m, its m, and its comment."""
    device, _, comment = line.partition("$")
    tokens, count = [], 1
    for token in device.split():
        found = MULTIPLIER.match(token)
        if not found:
            tokens.append(token)
            continue
        if not found.group(1).isdigit() or int(found.group(1)) < 1:
            raise ValueError(f"{tokens[0]}: m must be a whole number of devices, got {token}")
        count = int(found.group(1))
    return tokens, count, comment


def unrolled(text):
    """A cell with each m=k transistor line written out as k lines, one for each device.

    Each device needs its own offset. The copies keep the cell's old order of device lines, so
    a seed's draws fall on the same devices as before the lines were merged. Consecutive m=k
    lines joined by an inner node that no other transistor touches form a series stack, which
    unrolls a stack at a time (a1, b1, a2, b2), each copy on its own inner node (xe, xe_2).
    Other lines unroll in place.
    """
    lines = text.splitlines()
    parts = {index: device_parts(line) for index, line in enumerate(lines) if DEVICE.match(line)}
    users = {}
    for tokens, _, _ in parts.values():
        for node in set(tokens[1:5]):
            users[node] = users.get(node, 0) + 1
    names = {token for line in lines for token in line.split("$")[0].split()[1:]}
    ports = {token for line in lines if re.match(r"(?i)^\.subckt\s", line)
             for token in line.split()[2:]}

    def inner(first, second):
        shared = {first[1], first[3]} & {second[1], second[3]}
        return {node for node in shared if users[node] == 2 and node not in ports}

    out, index = [], 0
    while index < len(lines):
        plain = not any(MULTIPLIER.match(token) for token in lines[index].split("$")[0].split())
        if index not in parts or plain:
            out.append(lines[index])
            index += 1
            continue

        stack, nodes = [index], set()
        count = parts[index][1]
        while count > 1 and parts.get(stack[-1] + 1, (None, 1))[1] == count:
            joined = inner(parts[stack[-1]][0], parts[stack[-1] + 1][0])
            if not joined:
                break
            nodes |= joined
            stack.append(stack[-1] + 1)
        clash = {f"{node}_{copy}" for node in nodes for copy in range(2, count + 1)} & names
        if clash:
            raise ValueError(f"inner node copies {sorted(clash)} clash with nodes of the cell")

        for copy in range(1, count + 1):
            rename = {node: node if copy == 1 else f"{node}_{copy}" for node in nodes}
            for member in stack:
                tokens, _, comment = parts[member]
                name = f"{tokens[0]}_{copy}" if count > 1 else tokens[0]
                nodes_of = [rename.get(node, node) for node in tokens[1:5]]
                line = " ".join([name] + nodes_of + tokens[5:])
                out.append(line + (f" ${comment}" if comment and copy == 1 else ""))
        index = stack[-1] + 1
    return "\n".join(out) + "\n"


def with_offsets(deck, cells, rng, blocks=BLOCKS, select=None):
    """The deck and its cells with every cell instance on a copy of its own.

    Each transistor of each copy gets delvtrand = vt_sigma times a normal draw of rng. Draws
    are taken in deck order for every transistor, so a seed gives the same offsets whichever
    blocks keep theirs; the other blocks' transistors get none. select, when given, takes
    the cell name and a transistor line's tokens and says whether it keeps its offset, in
    place of blocks.
    """
    lines, copies = [], []
    for line in deck.splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0][0] not in "xX" or tokens[-1].lower() not in cells:
            lines.append(line)
            continue
        if any("=" in token for token in tokens):
            raise ValueError(f"instance {tokens[0]} has parameters, which a copy does not keep")
        cell, instance = tokens[-1].lower(), tokens[0].lower()
        name = f"{cell}_{instance}"
        if select is None:
            keep = cell in blocks
        else:
            keep = lambda tokens, cell=cell: select(cell, tokens)
        copies.append(offset_copy(cells[cell], cell, name, rng, keep))
        lines.append(" ".join(tokens[:-1] + [name]))
    return "\n".join(lines) + "\n", "".join(copies)


def offset_copy(text, cell, name, rng, keep=True):
    """A cell renamed, with a threshold offset on each transistor line that keep allows.

    keep is a truth value for the whole cell or a test of a transistor line's tokens. Each
    m=k line is unrolled first, so every device takes a draw of its own.
    """
    out = []
    for line in unrolled(text).splitlines():
        if re.match(rf"(?i)^\.subckt\s+{cell}\b", line):
            line = re.sub(rf"(?i)^(\.subckt\s+){cell}\b", rf"\g<1>{name}", line)
        elif re.match(rf"(?i)^\.ends\b", line):
            line = f".ends {name}"
        elif line[:1] and line[0] in "xX":
            raise ValueError(f"cell {cell} holds a subcircuit instance, which gets no offsets")
        elif DEVICE.match(line):
            if "delvtrand" in line.lower():
                raise ValueError(f"cell {cell} already sets delvtrand: {line.strip()}")
            device, _, comment = line.partition("$")
            draw = rng.standard_normal()
            if keep(device.split()) if callable(keep) else keep:
                device = f"{device.rstrip()} delvtrand={{{draw:.6f}*vt_sigma}}"
            line = f"{device.rstrip()} ${comment}" if comment else device.rstrip()
        out.append(line)
    return "\n".join(out) + "\n"


def stop_for(frequency, settle=SETTLE, periods=PERIODS):
    """Stop time for the skipped period, the measured ones and lane 0's closing edge."""
    return settle + (periods + 2) / frequency


def without_klu(deck):
    """The deck on ngspice's default solver."""
    return re.sub(r"(?im)^(\.options\b[^\n]*?)\s+klu\b", r"\1", deck)


class Oscillator:
    """One seed's oscillator: its cells with their offsets in a run folder of its own.

    Once measuring holds the measured run's step, each tuning run at that step on a band already
    run goes on for the measured periods, so the run that brings the seed within tolerance is
    mostly measured as it is.
    """

    def __init__(self, ctx, name, seed, blocks=BLOCKS, select=None):
        self.ctx = ctx
        self.name = name
        self.folder = spice.prepare(ctx.folder / name)
        deck, copies = with_offsets(DECK.read_text(), split_cells(ctx.netlist),
                                    np.random.default_rng(seed), blocks, select)
        self.deck = deck
        self.offsets = copies.count("delvtrand=")
        self.runs = 0
        self.known = {}
        self.measuring = None
        self.measured = {}
        self.rerun = []
        (self.folder / "corner.inc").write_text(ctx.header)
        (self.folder / "cells.inc").write_text(copies)

    def lanes(self, run, band, vctrl, settle, stop, step):
        """Run the deck once; the path of its lanes.txt."""
        self.runs += 1
        values = {"band": band, "vctrl": vctrl, "settle": settle, "stop": stop, "step": step}
        deck = set_params(self.deck, values)
        (self.folder / f"{run}.sp").write_text(deck)
        path = self.folder / "lanes.txt"
        path.unlink(missing_ok=True)
        try:
            spice.run(f"{run}.sp", self.folder)
        except spice.SimulationError:
            # KLU once failed the operating point of two mismatched seeds at ff (-40 C), where
            # the default solver held. On seed s04's measured run at tt the two solvers took the
            # same time points and gave the same spacings within 1e-6 ps. A run that stalls
            # after its operating point still fails.
            default = without_klu(deck)
            log = self.folder / f"{run}.log"
            if default == deck or not (log.exists() and
                                       re.search(r"(?i)transient op failed", log.read_text())):
                raise
            self.rerun.append(run)
            (self.folder / f"{run}_default.sp").write_text(default)
            path.unlink(missing_ok=True)
            spice.run(f"{run}_default.sp", self.folder)
        return path

    def frequency(self, band, vctrl, slowest=SLOW):
        """Mean frequency of the eight lanes over the whole periods of a short, coarse run.

        slowest is the share of the target that the run is long enough for. A setting run
        before is not run again, and a run too slow to count stays too slow.
        """
        key = (band, round(vctrl, 9), slowest)
        if key not in self.known:
            try:
                self.known[key] = self._frequency(band, vctrl, slowest)
            except TooSlow as error:
                self.known[key] = error
        if isinstance(self.known[key], TooSlow):
            raise self.known[key]
        return self.known[key]

    def _frequency(self, band, vctrl, slowest):
        what = f"seed {self.name}, band {band} at {vctrl:.4f} V"
        stop = TUNE_SETTLE + TUNE_PERIODS / (slowest * TARGET)
        # the first run on a band starts far from the target (vm after a band move), so it
        # stays short
        measuring = (self.measuring == TUNE_STEP and slowest == SLOW and
                     any(known[0] == band and not isinstance(value, TooSlow)
                         for known, value in self.known.items()))
        end = max(stop, stop_for(TUNED * TARGET)) if measuring else stop
        path = self.lanes(f"tune{self.runs + 1:02d}", band, vctrl, TUNE_SETTLE, end, TUNE_STEP)
        data = measure.read_wrdata(path, [f"lane{k}" for k in range(LANES)])
        spice.reached_end(data["lane0"][0][-1], end, what)
        if measuring:
            # A run too slow for the measured periods misses the tolerance as well. The
            # frequency comes from the tuning periods alone, as in a run stopped after them.
            try:
                self.measured[(band, round(vctrl, 9))] = data_spacings(
                    data, self.ctx.vdd / 2, SETTLE)
            except ValueError:
                pass
            data = {name: (t[t <= stop], v[t <= stop]) for name, (t, v) in data.items()}
        return frequency(data, self.ctx.vdd / 2, what)

    def untuned(self, band, vctrl):
        """The frequency at one band and vctrl, from a longer run when the short one is too
        slow to count; None when even that one is."""
        for slowest in (SLOW, SPREAD_SLOWEST):
            try:
                return self.frequency(band, vctrl, slowest)
            except TooSlow:
                continue
        return None

    def spacings(self, band, vctrl, step, slowest):
        """Mean spacing of each pair over the measured periods, and the frequency.

        A tuning run at this band and vctrl that was measured serves; otherwise one run is made.
        """
        values = self.measured.get((band, round(vctrl, 9)))
        if values is None:
            stop = stop_for(slowest)
            path = self.lanes("spacing", band, vctrl, SETTLE, stop, step)
            values, t_last = lane_spacings(path, self.ctx.vdd / 2, SETTLE)
            spice.reached_end(t_last, stop, f"seed {self.name}")
        return values, 1 / values.sum()


def tune(oscillator, calibration, vdd):
    """Band and vctrl that put one seed's oscillator at the target, as the loop would.

    The search starts at the band and vctrl of the oscillator without mismatch and moves
    vctrl by secant steps. When a step would leave WINDOW it moves to the band that the
    nominal bands' frequencies at vm, scaled by this seed's own frequency, put nearest the
    target, and starts again at vm.
    """
    low, high, middle = WINDOW[0] * vdd, WINDOW[1] * vdd, 0.5 * vdd
    nominal = nominal_bands(calibration, middle)
    band, vctrl, slope = calibration.band, calibration.vctrl, calibration.kvco
    found = []
    for _ in range(TUNE_RUNS):
        try:
            f = oscillator.frequency(band, vctrl)
        except TooSlow as error:
            # too slow to count here, so the fastest band at vm is tried once
            fastest = 0 if nominal[0] > nominal[-1] else 31
            if band == fastest:
                raise Unreachable(str(error)) from None
            band, vctrl, slope = fastest, middle, calibration.kvco
            continue
        found.append((band, vctrl, f))
        if abs(f / calibration.f_target - 1) < TOLERANCE and low <= vctrl <= high:
            return band, vctrl, found
        same = [(v, g) for b, v, g in found[:-1] if b == band and v != vctrl]
        if same:
            v_last, f_last = same[-1]
            if (f - f_last) / (vctrl - v_last) > 0:
                slope = (f - f_last) / (vctrl - v_last)
        target_v = vctrl + (calibration.f_target - f) / slope
        if low <= target_v <= high:
            vctrl = target_v
            continue
        # another band, from the nominal bands scaled to where this seed runs now
        scale = f / (nominal[band] + calibration.kvco * (vctrl - middle))
        moved = int(np.argmin(np.abs(np.log(scale * nominal / calibration.f_target))))
        if moved == band:
            faster = 1 if nominal[-1] > nominal[0] else -1
            moved = band + (faster if target_v > high else -faster)
        if not 0 <= moved <= 31:
            break
        band, vctrl, slope = moved, middle, calibration.kvco
    raise Unreachable(f"seed {oscillator.name}: no band and vctrl within {TOLERANCE:.1%} of "
                      f"{calibration.f_target / 1e9:.3f} GHz in {TUNE_RUNS} runs, tried " +
                      ", ".join(f"band {b} at {v:.4f} V {g / 1e9:.4f} GHz"
                                for b, v, g in found))


def nominal_bands(calibration, vm):
    """Frequency of every band at vm without mismatch, interpolated from the calibration's runs."""
    known = sorted({band: f for band, vctrl, f in calibration.log if abs(vctrl - vm) < 1e-9}.items())
    if len(known) < 2:
        raise ValueError("the calibration holds fewer than two bands at vm")
    codes, values = zip(*known)
    return np.exp(np.interp(np.arange(32), codes, np.log(values)))


def run_seed(ctx, name, seed, calibration, step=STEP, blocks=BLOCKS, held=False, select=None):
    """One seed's mean pair spacings and frequency, and the band and vctrl it ran at.

    Each result holds the seed's frequency untuned, at the calibration's band and vctrl
    (None when too slow to count). A seed that cannot be tuned to the target gives its
    tuning runs and no spacings.
    """
    oscillator = Oscillator(ctx, name, seed, blocks, select)
    untuned = oscillator.untuned(calibration.band, calibration.vctrl)
    oscillator.measuring = step
    if held:
        band, vctrl, found = calibration.band, calibration.vctrl, []
    else:
        try:
            band, vctrl, found = tune(oscillator, calibration, ctx.vdd)
        except Unreachable as error:
            return {"unreachable": str(error), "untuned": untuned,
                    "offsets": oscillator.offsets, "rerun": oscillator.rerun,
                    "runs": oscillator.runs}
    slowest = TUNED * found[-1][2] if found else HELD * TARGET
    values, frequency = oscillator.spacings(band, vctrl, step, slowest)
    return {"spacings": values, "frequency": frequency, "band": band, "vctrl": vctrl,
            "tuning": found, "untuned": untuned, "offsets": oscillator.offsets,
            "rerun": oscillator.rerun, "runs": oscillator.runs}


def run_seeds(ctx, seeds, calibration, step=STEP, blocks=BLOCKS, held=False,
              workers=spice.WORKERS):
    """Each seed's results, the seeds split into chains that run side by side."""
    names = list(seeds)
    chains = [names[index::workers] for index in range(min(workers, len(names)))]

    def chain(part):
        return {name: run_seed(ctx, name, seeds[name], calibration, step, blocks, held)
                for name in part}

    found = {}
    for result in spice.parallel(*[lambda part=part: chain(part) for part in chains]):
        found.update(result)
    return {name: found[name] for name in names}


def sigma_in(header):
    """vt_sigma from the corner header, or from signoff's parameter variable."""
    if re.search(r"(?im)^\.param\b.*\bvt_sigma\s*=", header):
        return header
    value = os.environ.get("SIGNOFF_VT_SIGMA")
    if value is None:
        raise ValueError("the corner header sets no vt_sigma")
    return header + f".param vt_sigma={float(value)}\n"


def print_spread(calibration, nominal, found, results):
    print("# untuned frequency by seed, share of nominal: " + ", ".join(
        f"{name} {result['untuned'] / nominal:.3f}" if result["untuned"] else f"{name} slow"
        for name, result in results.items()))
    low, high = found["lowest"], found["highest"]
    print(f"# untuned, band {calibration.band} at {calibration.vctrl:.4f} V: nominal "
          f"{nominal / 1e9:.4f} GHz without mismatch; over {found['counted']} seeds lowest "
          f"{low[1]:.3f} ({low[0]}), highest {high[1]:.3f} ({high[0]}), mean {found['mean']:.3f} "
          f"of it, rms departure {100 * found['rms']:.1f} %")
    if found["slow"]:
        print(f"# untuned under {SPREAD_SLOWEST * TARGET / 1e9:.1f} GHz, not counted: "
              f"{', '.join(found['slow'])}")


def diagnose(ctx, name, calibration, step, workers):
    """One seed tuned and measured with the offsets of each group alone; the printed table."""
    groups = list(GROUPS)
    cells = split_cells(ctx.netlist)
    if any(group_of(cell, line.split()) == OTHER for cell in BLOCKS
           for line in cells.get(cell, "").splitlines() if DEVICE.match(line)):
        groups.append(OTHER)

    def chain(part):
        return {group: run_seed(ctx, f"{name}_{group.replace(' ', '_')}", SEEDS[name],
                                calibration, step, select=in_group(group)) for group in part}

    results = {}
    parts = [groups[index::workers] for index in range(min(workers, len(groups)))]
    for found in spice.parallel(*[lambda part=part: chain(part) for part in parts]):
        results.update(found)
    table = group_table(results)
    print(f"# seed {name} at {ctx.corner}, offsets on one group at a time, each tuned to "
          f"{TARGET / 1e9:.1f} GHz (schematic)")
    print("# group                      devices  band  vctrl (V)  f (GHz)  worst (ps)  rms (ps)")
    for group in groups:
        result = results[group]
        if table[group] is None:
            print(f"# {group:26s} {result['offsets']:7d}  no band reaches the target")
            continue
        worst, rms = table[group]
        print(f"# {group:26s} {result['offsets']:7d}  {result['band']:4d}  {result['vctrl']:.4f}"
              f"     {result['frequency'] / 1e9:.4f}  {worst * 1e12:10.3f}  {rms * 1e12:8.3f}")
    print(f"# cpu {spice.cpu_seconds():.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", nargs="+", choices=list(SEEDS), help="a subset of the seeds")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step in s")
    parser.add_argument("--blocks", nargs="*", choices=BLOCKS, default=list(BLOCKS),
                        help="the blocks whose transistors keep their offsets (none for a "
                             "run without mismatch)")
    parser.add_argument("--held", action="store_true",
                        help="hold the band and vctrl of the oscillator without mismatch")
    parser.add_argument("--workers", type=int, default=spice.WORKERS)
    parser.add_argument("--diagnose", choices=list(SEEDS), metavar="SEED",
                        help="outside sign-off: the seed's errors with each group's offsets "
                             "alone")
    args = parser.parse_args(argv)

    ctx = spice.Context("spacing", args.corner, blocks=CELLS)
    seeds = {name: SEEDS[name] for name in (args.seeds or SEEDS)}
    try:
        ctx.header = sigma_in(ctx.header)
        missing = [cell for cell in CELLS if cell not in split_cells(ctx.netlist)]
        if missing:
            raise ValueError(f"cells missing from the netlist: {', '.join(missing)}")
        calibration = find(ctx, target=TARGET)
        if args.diagnose:
            diagnose(ctx, args.diagnose, calibration, args.step, max(1, args.workers))
            return 0
        nominal = Oscillator(ctx, "nominal", 0, blocks=()).untuned(calibration.band,
                                                                    calibration.vctrl)
        if nominal is None:
            raise TooSlow("the oscillator without mismatch is too slow to count at the "
                          "calibration's band and vctrl")
        results = run_seeds(ctx, seeds, calibration, args.step, args.blocks, args.held,
                            max(1, args.workers))
        untuned = spread({name: result["untuned"] for name, result in results.items()}, nominal)
        measured = {name: result for name, result in results.items() if "spacings" in result}
        figures = summary({name: result["spacings"] for name, result in measured.items()}) \
            if measured else None
    except (spice.SimulationError, ValueError, RuntimeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# band {calibration.band}, vctrl {calibration.vctrl:.4f} V, "
          f"f at vm {calibration.f_mid / 1e9:.4f} GHz, Kvco {calibration.kvco / 1e9:.3f} GHz/V, "
          f"calibration cpu {calibration.cpu_s:.1f} s")
    print(f"# step {args.step * 1e12:g} ps, offsets on {', '.join(args.blocks) or 'nothing'}")
    print("# seed  band  vctrl (V)  tuning runs  f (GHz)  spacing of lane k to k+1 (ps), k = 0..7")
    for name, result in measured.items():
        row = " ".join(f"{value * 1e12:6.2f}" for value in result["spacings"])
        print(f"# {name}  {result['band']:2d}  {result['vctrl']:.4f}  {len(result['tuning'])}  "
              f"{result['frequency'] / 1e9:.4f}  {row}")
    print(f"# {sum(result['runs'] for result in results.values())} runs over the seeds")
    rerun = [f"{name} {run}" for name, result in results.items() for run in result["rerun"]]
    if rerun:
        print(f"# run again on the default solver after KLU failed: {', '.join(rerun)}")
    print_spread(calibration, nominal, untuned, results)
    low, high = (share * ctx.vdd for share in SEARCH)
    outside = [name for name, result in measured.items() if not low <= result["vctrl"] <= high]
    if outside:
        print(f"# vctrl outside the search window ({low:.3f} to {high:.3f} V): "
              f"{', '.join(outside)}")

    # A seed that no band brings to the target has no spacing at the target, so the bench
    # fails and prints what the other seeds gave only as comments.
    missed = {name: result["unreachable"] for name, result in results.items()
              if "unreachable" in result}
    if missed:
        for message in missed.values():
            print(f"# {message}")
        if figures:
            pair = figures["pair"]
            print(f"# over the {len(measured)} tuned seeds: error {figures['error'] * 1e12:.3f} ps, "
                  f"mean {figures['mean'] * 1e12:.3f} ps, sigma {figures['sigma'] * 1e12:.3f} ps, "
                  f"worst seed {figures['seed']}, lane {pair} to lane {(pair + 1) % LANES}")
        print(f"# cpu {spice.cpu_seconds():.1f} s")
        print(f"error: {len(missed)} of {len(results)} seeds reach "
              f"{TARGET / 1e9:.1f} GHz in no band", file=sys.stderr)
        return 1

    print(f"error_ps = {figures['error'] * 1e12:.3f}")
    print(f"mean_ps = {figures['mean'] * 1e12:.3f}")
    print(f"sigma_ps = {figures['sigma'] * 1e12:.3f}")
    pair = figures["pair"]
    print(f"# worst seed {figures['seed']}, lane {pair} to lane {(pair + 1) % LANES}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
