"""Logic benches: the Icarus reset test and the self-checking cases around the loop model."""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

from . import spice

RTL = spice.ROOT / "rtl"
BENCH = spice.ROOT / "bench" / "logic"
MODEL = spice.ROOT / "model"

FREF = 250e6
COUNT_CYCLES = 1024
WINDOW = (0.3, 0.7)

# Gain trim. The pump's Icp*R is code * vdd * R / (2 * Rref) and the canceller hands
# over gc of the charge; icp * span = TRIM_K, with span the count difference vh - vl.
PUMP_UNIT = 16e3 / (2 * 174e3)
GC = 0.983
TRIM_K = 0.9 * 1e9 * COUNT_CYCLES * (WINDOW[1] - WINDOW[0]) / (18 * FREF) / (GC * PUMP_UNIT)
CODES = (14, 63)
TRIM_K_RTL = 1812        # tyrwake_ctrl's TRIM_K, the integer the logic divides

# one comparator's offset sigma: a pair of devices at 15 mV each
COMPARATOR_SIGMA = 15e-3 * math.sqrt(2)

OUTPUT_FIELDS = ["lock", "cal_fail", "cancel_req", "ring_en", "pump_en", "preset", "band",
                 "icp", "nsel", "bias_en"]

ADDR_CONTROL, ADDR_RATIO, ADDR_BAND, ADDR_ICP, ADDR_STATUS = 0, 1, 2, 3, 4
ADDR_BANDNOW, ADDR_ICPNOW, ADDR_LOW, ADDR_HIGH = 5, 6, 7, 9


# band tables

@dataclasses.dataclass
class Bands:
    """Oscillator bands: f at vl and vh of the nominal supply, shifted by the supply through ks."""
    low: list
    high: list
    vdd: float = 0.7
    ks: float = 4e9

    @classmethod
    def geometric(cls, fastest, step=0.025, span=0.045, vdd=0.7, ks=4e9):
        low = [fastest * (1 - step) ** band for band in range(32)]
        return cls(low, [f * (1 + span) for f in low], vdd, ks)

    def frequency(self, band, vctrl, vdd=None):
        vdd = self.vdd if vdd is None else vdd
        v_low, v_high = WINDOW[0] * self.vdd, WINDOW[1] * self.vdd
        f_low, f_high = self.low[band], self.high[band]
        return (f_low + (f_high - f_low) * (vctrl - v_low) / (v_high - v_low)
                + self.ks * (vdd - self.vdd))

    def count(self, band, level, ratio, vdd=None):
        """fdiv edges over the count window with vctrl preset to a share of the supply."""
        vdd = self.vdd if vdd is None else vdd
        return COUNT_CYCLES * self.frequency(band, level * vdd, vdd) / (ratio * FREF)

    def lock_point(self, band, ratio, vdd=None):
        """Share of the window vl..vh at which the band reaches ratio * fref."""
        low = self.count(band, WINDOW[0], ratio, vdd)
        high = self.count(band, WINDOW[1], ratio, vdd)
        return (COUNT_CYCLES - low) / (high - low)


def expected_code(span, constant=TRIM_K):
    """Gain trim code for a count difference, clipped to the codes in use."""
    if span <= 0:
        raise ValueError(f"the count difference must be positive, got {span}")
    return min(max(math.floor(constant / span + 0.5), CODES[0]), CODES[1])


def code_range(bands, band, ratio, vdd=None, slack=2):
    """Codes the trim may give, each count being within one edge of its true value."""
    span = (bands.count(band, WINDOW[1], ratio, vdd) - bands.count(band, WINDOW[0], ratio, vdd))
    return expected_code(span + slack), expected_code(max(span - slack, 0.5))


def band_fits(bands, band, ratio, vdd=None, slack=2):
    """Why the band is not an acceptable calibration, or None when it is.

    The band must hold the target, and its lock point must lie in the middle half
    of the window unless no band has one nearer the middle. slack is in counts.
    """
    span = bands.count(band, WINDOW[1], ratio, vdd) - bands.count(band, WINDOW[0], ratio, vdd)
    tolerance = slack / span
    x = bands.lock_point(band, ratio, vdd)
    if not -tolerance <= x <= 1 + tolerance:
        return f"band {band} does not hold the target (lock point {x:.3f})"
    if 0.25 - tolerance <= x <= 0.75 + tolerance:
        return None
    best = min(abs(bands.lock_point(other, ratio, vdd) - 0.5) for other in range(32))
    if abs(x - 0.5) > best + tolerance:
        return f"band {band} has its lock point at {x:.3f}, another band is nearer the middle"
    return None


def holding_bands(bands, ratio, vdd=None):
    return [band for band in range(32) if 0 <= bands.lock_point(band, ratio, vdd) <= 1]


# traces

@dataclasses.dataclass
class Trace:
    outputs: list        # (time in ns, dict of OUTPUT_FIELDS)
    reads: list          # (time, address, data)
    writes: list         # (time, address, data)
    measures: list       # (time, ref cycles, ref span ns, fdiv cycles, fdiv span ns)
    anchors: list        # times at which the host saw lock or cal_fail and went on
    triggers: list       # times at which the host started the loop's supply or phase step
    ends: list           # time at which the host ended its script
    inputs: list = dataclasses.field(default_factory=list)   # (time, (in_window, out_high, out_low)) synchronised

    def at(self, time):
        """Outputs in force at a time."""
        state = None
        for when, values in self.outputs:
            if when > time:
                break
            state = values
        if state is None:
            raise ValueError(f"no output is traced at or before {time} ns")
        return state

    def first(self, field, value, after=0.0, before=math.inf):
        """First time from after on, and before before, at which a field has a value."""
        if after >= self.outputs[0][0] and self.at(after)[field] == value:
            return after
        for when, values in self.outputs:
            if after < when < before and values[field] == value:
                return when
        return None

    def ever(self, field, value, after=0.0, before=math.inf):
        return self.first(field, value, after, before) is not None

    def final(self):
        return self.outputs[-1][1]

    # Every traced event but the first output line falls on a ref edge, so times map to
    # edge numbers. A phase step moves the edges by less than half a cycle.
    def origin(self):
        times = [t for t, _ in self.inputs] + [t for t, _ in self.outputs if t > 0]
        times += [t for t, *_ in self.writes] + self.anchors
        if not times:
            raise ValueError("the trace holds no event on a ref edge")
        # a margin of edges before the first event, so that its change can be seen
        return min(times) - 16 * NS

    def edge(self, time):
        return round((time - self._origin) / NS)

    def time(self, edge):
        """Middle of the cycle after an edge."""
        return self._origin + (edge + 0.5) * NS

    def __post_init__(self):
        self._origin = None
        if self.inputs or len(self.outputs) > 1 or self.writes or self.anchors:
            self._origin = self.origin()

    def series(self, field):
        """(edge, value) at every change of an output, the value holding after that edge."""
        changes, last = [], None
        for when, values in self.outputs:
            if values[field] != last:
                changes.append((self.edge(when) if when > 0 else -10**9, values[field]))
                last = values[field]
        return changes

    def value(self, field, edge):
        """An output's value after an edge."""
        result = None
        for when, value in self.series(field):
            if when > edge:
                break
            result = value
        return result

    def sample(self, edge):
        """in_window, out_high and out_low as the sequencer read them at an edge."""
        result = (0, 0, 0)
        for when, values in self.inputs:
            if self.edge(when) > edge:
                break
            result = values
        return result


def parse_trace(text):
    """Read a trace written by bench/logic/host.sv; a garbled line fails."""
    outputs, reads, writes, measures, anchors, triggers, ends, inputs = [], [], [], [], [], [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            kind, time = fields[0], float(fields[1])
            numbers = fields[2:]
            if kind == "o" and len(numbers) == len(OUTPUT_FIELDS):
                outputs.append((time, dict(zip(OUTPUT_FIELDS, map(int, numbers)))))
            elif kind in ("r", "w") and len(numbers) == 2:
                (reads if kind == "r" else writes).append((time, int(numbers[0]), int(numbers[1])))
            elif kind == "m" and len(numbers) == 4:
                measures.append((time, int(numbers[0]), float(numbers[1]), int(numbers[2]),
                                 float(numbers[3])))
            elif kind == "i" and len(numbers) == 3 and set(numbers) <= {"0", "1"}:
                inputs.append((time, tuple(map(int, numbers))))
            elif kind in ("k", "v", "e") and not numbers:
                {"k": anchors, "v": triggers, "e": ends}[kind].append(time)
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"trace line {number} is garbled: {line!r}") from None
        if not math.isfinite(time):
            raise ValueError(f"trace line {number} has no finite time: {line!r}")
    if not outputs:
        raise ValueError("the trace holds no output line")
    times = [when for when, _ in outputs]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the trace's output times go backwards")
    return Trace(outputs, reads, writes, measures, anchors, triggers, ends, inputs)


def frequency_error_ppm(measure):
    """fdiv frequency against ref over one measurement, in ppm."""
    _, ref_cycles, ref_span, div_cycles, div_span = measure
    if ref_cycles < 2 or div_cycles < 2 or ref_span <= 0 or div_span <= 0:
        raise ValueError(f"the measurement holds too few edges: {measure}")
    return ((div_cycles / div_span) / (ref_cycles / ref_span) - 1) * 1e6


# the sequencer's rules, as the cases expect them

LOCK_RUN = 32            # consecutive cycles in the window and inside the monitor taps
LOSS_MISSES = (4, 16)    # cycles out of the window, of the last so many, that drop lock
MONITOR = 256            # cycles of out_high or out_low that rerun the search
ACQ_TIMEOUT = 1024       # cycles of closing without lock that rerun the search
RETRIES = 4              # failed closings in a row that end in cal_fail
T_TRY = 250              # cycles a band trial is closed
T_LEVEL = 16 + COUNT_CYCLES      # cycles at vl or at vh in a band measurement
T_POWERUP = 375          # cycles after reset before the first search, for the pump to balance
RESET_CYCLES = 4         # the host releases rst_n at this ref edge, the first being edge 0
SETTLED = 0.005          # V; a trial's vctrl must settle this far from a comparator's threshold
CANCEL_AUTO, CANCEL_OFF, CANCEL_ON = 0, 1, 2


class SetupError(ValueError):
    """A case whose set-up does not give one certain outcome."""


def trial_reading(bands, band, ratio, vdd, offsets):
    """above, below of a band trial: vctrl settled at the band's lock point, or at a rail."""
    x = bands.lock_point(band, ratio, vdd)
    vctrl = min(max(vdd * (WINDOW[0] + (WINDOW[1] - WINDOW[0]) * x), 0.0), vdd)
    high, low = WINDOW[1] * vdd + offsets[0], WINDOW[0] * vdd + offsets[1]
    if min(abs(vctrl - high), abs(vctrl - low)) < SETTLED:
        raise SetupError(f"band {band} settles {1e3 * vctrl:.1f} mV, too near a threshold")
    return vctrl > high, vctrl < low


def search_plan(bands, ratio, vdd=None, offsets=(0.0, 0.0)):
    """Trial bands of the search, and the band or pair it hands to the measurement."""
    vdd = bands.vdd if vdd is None else vdd
    code, bit, trial, trials = 0, 4, 16, []
    while True:
        trials.append(trial)
        above, below = trial_reading(bands, trial, ratio, vdd, offsets)
        if not above and not below:
            return trials, [trial], False
        kept = trial if below and not above else code
        if len(trials) == 6:
            pair = [trial, trial + 1] if below and not above else [trial - 1, trial]
            pair = [band for band in pair if 0 <= band <= 31]
            return trials, pair, len(pair) == 2
        code = kept
        if bit == 0:
            trial = kept
        else:
            bit -= 1
            trial = kept | (1 << bit)


def lock_point_counts(low, high):
    return (COUNT_CYCLES - low) / (high - low) if high > low else math.nan


def pick_plan(bands, ratio, vdd, first, pair, forced=False):
    """Bands measured and the band taken, from the counts of the set-up.

    Each count may be one edge off, so every decision is made for the counts one
    edge either side as well, and a decision that changes with them is refused.
    """
    def counts(band):
        return bands.count(band, WINDOW[0], ratio, vdd), bands.count(band, WINDOW[1], ratio, vdd)

    def certain(name, decide, *bands_used):
        results = set()
        nominal = [counts(band) for band in bands_used]
        for shifts in ((0, 0), (1, -1), (-1, 1), (1, 1), (-1, -1)):
            for index in range(len(nominal)):
                shifted = list(nominal)
                low, high = nominal[index]
                shifted[index] = (low + shifts[0], high + shifts[1])
                results.add(decide(*shifted))
        if len(results) != 1:
            raise SetupError(f"{name} of bands {bands_used} depends on a count's last edge")
        return results.pop()

    def x_of(c):
        return lock_point_counts(*c)

    a = first[0]
    if forced:
        return [a], a, not (0 <= x_of(counts(a)) <= 1)
    early = certain("x < 0.25", lambda c: x_of(c) < 0.25, a)
    late = certain("x > 0.75", lambda c: x_of(c) > 0.75, a)
    if pair:
        b = first[1]
    elif early and a != 31:
        b = a + 1
    elif late and a != 0:
        b = a - 1
    else:
        return [a], a, not certain("x of the band", lambda c: 0 <= x_of(c) <= 1, a)
    good_a = certain("x of the band", lambda c: 0 <= x_of(c) <= 1, a)
    good_b = certain("x of the band", lambda c: 0 <= x_of(c) <= 1, b)
    nearer = certain("the nearer band", lambda ca, cb: abs(2 * x_of(ca) - 1) <= abs(2 * x_of(cb) - 1),
                     a, b)
    take_a = (not good_b or nearer) if good_a else (not good_b and nearer)
    return [a, b], a if take_a else b, not good_a and not good_b


@dataclasses.dataclass
class Plan:
    trials: list
    measured: list
    band: int
    fail: bool


def calibration_plan(bands, ratio, vdd=None, offsets=(0.0, 0.0), forced=None):
    """What a calibration at these conditions must do: trials, measured bands, result."""
    vdd = bands.vdd if vdd is None else vdd
    if forced is not None:
        measured, band, fail = pick_plan(bands, ratio, vdd, [forced], False, forced=True)
        return Plan([], measured, band, fail)
    trials, first, pair = search_plan(bands, ratio, vdd, offsets)
    measured, band, fail = pick_plan(bands, ratio, vdd, first, pair)
    return Plan(trials, measured, band, fail)


@dataclasses.dataclass
class Closing:
    entry: int           # first edge of the closing, at which pump_en rises
    end: int             # edge at which it ended, or the last edge traced
    locks: list          # edges at which lock rose
    losses: list         # edges at which lock fell back into acquisition
    outcome: str         # "rerun", "fail", "stopped" (standby or a write) or "open" (trace ended)
    cause: str           # "timeout", "monitor", "locked monitor", or ""


@dataclasses.dataclass
class Calibration:
    start: int           # first edge of its first trial or measurement
    trials: list         # band of each trial
    measured: list       # band of each measurement
    trial_lengths: list
    level_lengths: list
    band: int = None     # band at the closing or at cal_fail
    icp: int = None
    fail: bool = False


class Audit:
    """The trace edge by edge, with the sequencer's closing rules replayed on its own inputs."""

    def __init__(self, trace):
        self.trace = trace
        last = max([trace.edge(t) for t, _ in trace.outputs if t > 0]
                   + [trace.edge(t) for t, _ in trace.inputs] + [trace.edge(t) for t in trace.ends]
                   + [trace.edge(t) for t, *_ in trace.writes] + [0])
        self.last = last
        self.out = {field: [0] * (last + 2) for field in OUTPUT_FIELDS}
        for field in OUTPUT_FIELDS:
            values = self.out[field]
            changes = trace.series(field)
            for index, (edge, value) in enumerate(changes):
                stop = changes[index + 1][0] if index + 1 < len(changes) else last + 2
                for k in range(max(edge, 0), min(stop, last + 2)):
                    values[k] = value
        self.inputs = [(0, 0, 0)] * (last + 2)
        changes = [(trace.edge(t), v) for t, v in trace.inputs]
        for index, (edge, value) in enumerate(changes):
            stop = changes[index + 1][0] if index + 1 < len(changes) else last + 2
            for k in range(max(edge, 0), min(stop, last + 2)):
                self.inputs[k] = value
        # register writes take effect in the sequencer two edges after the host's
        self.writes = [(trace.edge(t) + 2, address, data) for t, address, data in trace.writes]
        self.closings, self.calibrations, self.failures = [], [], []
        self._walk()

    def seen(self, edge):
        """Window and monitor inputs as the sequencer reads them at an edge (the host traces
        the synchronisers' outputs)."""
        return self.inputs[edge] if edge >= 0 else (0, 0, 0)

    def mode(self, edge):
        """Canceller mode and band force in force at an edge."""
        mode, forced = CANCEL_AUTO, False
        for when, address, data in self.writes:
            if when > edge:
                break
            if address == ADDR_CONTROL:
                mode = (data >> 1) & 3
            elif address == ADDR_BAND:
                forced = bool(data & 0x80)
        return mode, forced

    def interrupted(self, start, stop):
        """First edge in [start, stop) at which a standby, N or band write takes the sequencer."""
        for when, address, data in self.writes:
            if start <= when < stop and (address in (ADDR_RATIO, ADDR_BAND)
                                         or (address == ADDR_CONTROL and data & 1)):
                return when
        return None

    def _open(self, calibration, k):
        """The calibration in progress, or a new one from edge k."""
        if calibration is None:
            calibration = Calibration(k, [], [], [], [])
            self.calibrations.append(calibration)
        return calibration

    def _walk(self):
        pump, preset, lock = self.out["pump_en"], self.out["preset"], self.out["lock"]
        retries = 0
        k = 1
        calibration = None
        while k <= self.last:
            if pump[k] and not pump[k - 1] and preset[k] == 0:
                stop = k
                while stop <= self.last and pump[stop]:
                    stop += 1
                length = stop - k
                cut = (length < T_TRY and self.interrupted(k, stop + 1) is not None
                       and not any(lock[k:stop])
                       and (calibration is None or not calibration.measured))
                if cut or (length == T_TRY and not any(lock[k:stop]) and stop <= self.last):
                    calibration = self._open(calibration, k)
                    calibration.trials.append(self.out["band"][k])
                    calibration.trial_lengths.append(T_TRY)
                    # a trial cut short by a write ends its search
                    calibration = None if cut else calibration
                    k = stop
                    continue
                if calibration is not None:
                    calibration.band, calibration.icp = self.out["band"][k], self.out["icp"][k]
                    calibration = None
                closing, retries = self._replay(k, retries)
                self.closings.append(closing)
                k = max(closing.end, k + 1)
                continue
            if preset[k] == 1 and preset[k - 1] != 1:
                stop = k
                while stop <= self.last and preset[stop] == 1:
                    stop += 1
                high = stop
                while high <= self.last and preset[high] == 3:
                    high += 1
                calibration = self._open(calibration, k)
                calibration.measured.append(self.out["band"][k])
                calibration.level_lengths += [stop - k, high - stop]
                k = high
                continue
            if self.out["cal_fail"][k] and not self.out["cal_fail"][k - 1] and calibration is not None:
                calibration.band, calibration.fail = self.out["band"][k], True
                calibration = None
            if self.interrupted(k, k + 1) is not None:
                if any(address in (ADDR_RATIO, ADDR_BAND) for when, address, _ in self.writes
                       if when == k):
                    retries = 0
            k += 1

    def _replay(self, entry, retries):
        """Closing from its first edge: the states the rules give, checked against the outputs."""
        state, run, waited, outside, history = "ACQUIRE", 0, 0, 0, 0
        locks, losses, outcome, cause = [], [], "open", ""
        k = entry
        while k <= self.last:
            if self.interrupted(k, k + 1) is not None:
                outcome = "stopped"
                break
            window, high, low = self.seen(k)
            good = window and not high and not low
            monitor = high or low
            mode, forced = self.mode(k)
            expected_cancel = state == "LOCKED" or (mode == CANCEL_ON and state == "ACQUIRE" and good)
            if mode in (CANCEL_OFF, 3):
                expected_cancel = False
            # outputs after edge k follow the state at edge k
            for field, want in (("lock", state == "LOCKED"), ("pump_en", True), ("preset", 0),
                                ("cancel_req", expected_cancel), ("cal_fail", False)):
                if self.out[field][k] != int(want):
                    self.failures.append(f"edge {k}: {field} {self.out[field][k]} where the rules "
                                         f"give {int(want)} ({state} since edge {entry})")
                    return Closing(entry, k, locks, losses, "diverged", ""), retries
            following = state
            if state == "ACQUIRE":
                if good and run == LOCK_RUN - 1:
                    following, history, outside, retries = "LOCKED", 0, 0, 0
                    locks.append(k + 1)
                elif waited == ACQ_TIMEOUT - 1 or (monitor and outside == MONITOR - 1):
                    cause = "timeout" if waited == ACQ_TIMEOUT - 1 else "monitor"
                    retries = min(retries + 1, RETRIES)
                    outcome = "fail" if forced or retries >= RETRIES else "rerun"
                    k += 1
                    break
                else:
                    run = run + 1 if good else 0
                    waited += 1
                    outside = outside + 1 if monitor else 0
            else:
                misses = bin(history).count("1") + (not window)
                if monitor and outside == MONITOR - 1:
                    outcome, cause = ("fail" if forced else "rerun"), "locked monitor"
                    k += 1
                    break
                if misses >= LOSS_MISSES[0]:
                    following, run, waited, outside = "ACQUIRE", 0, 0, 0
                    losses.append(k + 1)
                else:
                    history = ((history << 1) | (not window)) & ((1 << (LOSS_MISSES[1] - 1)) - 1)
                    outside = outside + 1 if monitor else 0
            state = following
            k += 1
        if outcome in ("rerun", "fail") and k <= self.last:
            after = {field: self.out[field][k] for field in ("pump_en", "preset", "cal_fail", "lock")}
            want = ({"pump_en": 0, "preset": 2, "cal_fail": 0, "lock": 0} if outcome == "rerun"
                    else {"pump_en": 0, "preset": 2, "cal_fail": 1, "lock": 0})
            if after != want:
                self.failures.append(f"edge {k}: after the {cause} the outputs are {after}, "
                                     f"the rules give {want}")
        return Closing(entry, k, locks, losses, outcome, cause), retries

    def calibration_after(self, edge):
        for calibration in self.calibrations:
            if calibration.start >= edge:
                return calibration
        return None

    def closing_after(self, edge):
        for closing in self.closings:
            if closing.entry >= edge:
                return closing
        return None


def check_calibration(audit, plan, after, failures, label="", reads=None, vdd=None, bands=None,
                      ratio=None):
    """The calibration after an edge against its plan; the trim against the counts read back."""
    calibration = audit.calibration_after(after)
    if calibration is None:
        failures.append(f"{label}no calibration after edge {after}")
        return None
    got = (calibration.trials, calibration.measured, calibration.band, calibration.fail)
    want = (plan.trials, plan.measured, plan.band, plan.fail)
    if got != want:
        failures.append(f"{label}trials, measured bands, band and cal_fail {got}, the set-up gives {want}")
    if any(length != T_TRY for length in calibration.trial_lengths):
        failures.append(f"{label}trial lengths {calibration.trial_lengths}")
    if any(length != T_LEVEL for length in calibration.level_lengths):
        failures.append(f"{label}measurement lengths {calibration.level_lengths}")
    if reads is not None and bands is not None and not plan.fail:
        low = reads.get(ADDR_LOW, 0) + 256 * reads.get(ADDR_LOW + 1, 0)
        high = reads.get(ADDR_HIGH, 0) + 256 * reads.get(ADDR_HIGH + 1, 0)
        for name, count, level in (("vl", low, WINDOW[0]), ("vh", high, WINDOW[1])):
            expected = bands.count(plan.band, level, ratio, vdd)
            if abs(count - expected) > 1:
                failures.append(f"{label}count at {name} read {count}, the set-up gives {expected:.2f}")
        if high > low:
            code = expected_code(high - low, TRIM_K_RTL)
            if calibration.icp != code:
                failures.append(f"{label}icp {calibration.icp}, the counts read ({low}, {high}) "
                                f"give {code}")
        else:
            failures.append(f"{label}counts read ({low}, {high}) give no span")
    return calibration


# cases

NS = 4.0                 # one ref cycle
CALIBRATION = 7500       # ref cycles that a search, two bands' counts and a lock take at most
MEASURE = 250            # ref cycles of a frequency measurement


@dataclasses.dataclass
class Case:
    name: str
    bands: Bands
    ratio: int
    stop: int                                   # ref cycles after the wait that follows reset
    script: list = dataclasses.field(default_factory=list)
    model: dict = dataclasses.field(default_factory=dict)
    check: object = None


def ratio_steps(ratio, cycle=8):
    return [] if ratio == 20 else [(cycle, "w", ADDR_RATIO, ratio - 16)]


def settle(cycle=64):
    """Steps after a lock: register reads, a frequency measurement, then the end of the run."""
    return readback(cycle - 40) + [(cycle, "m", MEASURE, 0), (cycle + MEASURE + 16, "e", 0, 0)]


def readback(cycle):
    addresses = (ADDR_STATUS, ADDR_BANDNOW, ADDR_ICPNOW, ADDR_LOW, ADDR_LOW + 1, ADDR_HIGH,
                 ADDR_HIGH + 1)
    return [(cycle + 4 * i, "r", address, 0) for i, address in enumerate(addresses)]


def trim_code(bands, band, ratio, vdd=None):
    return expected_code(bands.count(band, WINDOW[1], ratio, vdd)
                         - bands.count(band, WINDOW[0], ratio, vdd))


def forced(bands, band, ratio, cycle=8):
    """Register steps that force a band and its trim code, so the loop closes at once."""
    return [(cycle, "w", ADDR_ICP, 0x80 | trim_code(bands, band, ratio)),
            (cycle + 2, "w", ADDR_BAND, 0x80 | band)]


def centred(band, ratio=20, **options):
    """A band table whose band holds ratio * fref in the middle of the window."""
    span = options.get("span", 0.045)
    step = options.get("step", 0.025)
    return Bands.geometric(ratio * FREF / (1 + 0.5 * span) / (1 - step) ** band, **options)


def lock_checks(trace, bands, ratio, after, vdd=None, failures=None, label="", band=None,
                code=None, frequency=True):
    """Checks of the first lock after a time: band, code and frequency error."""
    failures = [] if failures is None else failures
    locked = trace.first("lock", 1, after)
    if locked is None:
        failures.append(f"{label}no lock after {after:.0f} ns")
        return failures, None
    state = trace.at(locked)
    if state["cal_fail"]:
        failures.append(f"{label}cal_fail with lock")
    if band is None:
        reason = band_fits(bands, state["band"], ratio, vdd)
        if reason:
            failures.append(label + reason)
    elif state["band"] != band:
        failures.append(f"{label}band {state['band']} in place of {band}")
    if code is None:
        low, high = code_range(bands, state["band"], ratio, vdd)
        if not low <= state["icp"] <= high:
            failures.append(f"{label}icp {state['icp']}, expected {low} to {high}")
    elif state["icp"] != code:
        failures.append(f"{label}icp {state['icp']} in place of {code}")
    if state["nsel"] != ratio - 16:
        failures.append(f"{label}nsel {state['nsel']} for N = {ratio}")
    measures = [m for m in trace.measures if m[0] - m[2] > locked]
    if not frequency:
        pass
    elif not measures:
        failures.append(f"{label}no frequency measurement after lock")
    else:
        error = frequency_error_ppm(measures[0])
        if abs(error) > 100:
            failures.append(f"{label}frequency error {error:.1f} ppm")
        if trace.ever("lock", 0, locked, measures[0][0]):
            failures.append(f"{label}lock lost before or during the frequency measurement")
    return failures, locked


def check_reads(trace, after, failures):
    """Registers read after a time agree with the outputs; returns the reads."""
    reads = {address: data for when, address, data in trace.reads if when > after}
    needed = (ADDR_LOW, ADDR_LOW + 1, ADDR_HIGH, ADDR_HIGH + 1, ADDR_BANDNOW, ADDR_ICPNOW,
              ADDR_STATUS)
    if not all(address in reads for address in needed):
        failures.append("register reads missing from the trace")
        return None
    final = trace.final()
    if reads[ADDR_BANDNOW] != final["band"] or reads[ADDR_ICPNOW] != final["icp"]:
        failures.append(f"band and icp read {reads[ADDR_BANDNOW]} and {reads[ADDR_ICPNOW]}, "
                        f"outputs {final['band']} and {final['icp']}")
    if reads[ADDR_STATUS] & 7 != 5:
        failures.append(f"status read {reads[ADDR_STATUS]}, where lock and cancel_req with no cal_fail give 5")
    return reads


def audited(trace):
    """The audit of a trace, and its failures so far."""
    audit = Audit(trace)
    return audit, list(audit.failures)


def calibrated_lock(trace, audit, bands, ratio, after, failures, label="", vdd=None,
                    offsets=(0.0, 0.0), reads_after=None, frequency=True):
    """A calibration after an edge as its set-up gives it, then a lock in its band and code."""
    try:
        plan = calibration_plan(bands, ratio, vdd, offsets)
    except SetupError as error:
        failures.append(f"{label}case set up wrongly: {error}")
        return None
    reads = None
    if reads_after is not None:
        reads = check_reads(trace, reads_after, failures)
    calibration = check_calibration(audit, plan, after, failures, label, reads, vdd, bands, ratio)
    if calibration is None:
        return None
    closing = audit.closing_after(calibration.start)
    if closing is None or not closing.locks:
        failures.append(f"{label}no lock after the calibration")
        return None
    lock_checks(trace, bands, ratio, trace.time(closing.entry), vdd, failures, label,
                band=plan.band, code=calibration.icp, frequency=frequency)
    return closing


def run_limit(bands, ratio, tail=400, **conditions):
    """Ref cycles for a cold start's calibration, a closing up to its timeout, and a tail.

    A case ends with its script, so the limit only bounds a run that goes wrong, such as
    the planted search fault's.
    """
    plan = calibration_plan(bands, ratio, **conditions)
    search = len(plan.trials) * (5 + T_TRY) + len(plan.measured) * 2 * T_LEVEL
    return 16 + search + 128 + ACQ_TIMEOUT + tail


def cold_start(ratio, fastest, span=0.045):
    bands = Bands.geometric(fastest, span=span)
    script = ratio_steps(ratio) + [(0, "k", 0, 0)] + settle()

    def check(trace):
        audit, failures = audited(trace)
        calibrated_lock(trace, audit, bands, ratio, 0, failures, reads_after=0.0)
        first_on = next((when for when, out in trace.outputs if out["pump_en"]), None)
        if first_on is not None and first_on < (RESET_CYCLES + T_POWERUP) * NS:
            failures.append(f"pump enabled at {first_on:.0f} ns, inside the wait after reset")
        return failures

    return Case(f"cold_n{ratio}", bands, ratio, run_limit(bands, ratio), script, {}, check)


WAKE_CLOSE = 13          # edges from a wake write to the closing
WAKE_SEARCH = 22         # edges from a wake write to the first trial, when the trim was dropped
STANDBY_OFF = 3          # edges from a standby write to ring, pump and lock off


def standby_wake():
    ratio = 20
    bands = centred(16, ratio)
    script = [(0, "k", 0, 0), (64, "w", ADDR_CONTROL, 1), (164, "w", ADDR_CONTROL, 0),
              (180, "k", 0, 0)] + settle()

    def check(trace):
        audit, failures = audited(trace)
        first = calibrated_lock(trace, audit, bands, ratio, 0, failures, "before standby: ",
                                frequency=False)
        writes = [trace.edge(w[0]) for w in trace.writes if w[1] == ADDR_CONTROL]
        if first is None or len(writes) != 2:
            return failures + ["standby writes missing from the trace"] * (len(writes) != 2)
        sleep, wake = writes
        kept = {field: audit.out[field][sleep] for field in ("band", "icp", "lock")}
        asleep = {field: audit.out[field][sleep + STANDBY_OFF]
                  for field in ("ring_en", "pump_en", "lock", "cancel_req", "bias_en", "band", "icp")}
        if not kept["lock"]:
            failures.append("not locked when standby was requested")
        want = {"ring_en": 0, "pump_en": 0, "lock": 0, "cancel_req": 0, "bias_en": 1,
                "band": kept["band"], "icp": kept["icp"]}
        if asleep != want or audit.out["ring_en"][sleep + STANDBY_OFF - 1] != 1:
            failures.append(f"{STANDBY_OFF} edges after standby: {asleep}, expected {want}")
        closing = audit.closing_after(wake)
        if audit.calibration_after(wake) is not None:
            failures.append("wake ran a calibration")
        if closing is None or closing.entry != wake + WAKE_CLOSE or not closing.locks:
            failures.append(f"wake at edge {wake}: closing {closing}, expected at edge {wake + WAKE_CLOSE}")
            return failures
        lock_checks(trace, bands, ratio, trace.time(wake), failures=failures, label="after wake: ",
                    band=kept["band"], code=kept["icp"])
        if closing.locks[0] - wake > 250:
            failures.append(f"wake to lock took {closing.locks[0] - wake} cycles")
        return failures

    return Case("standby_wake", bands, ratio, CALIBRATION + 700, script, {}, check)


def phase_step():
    ratio = 20
    band = 16
    bands = centred(band, ratio)
    script = forced(bands, band, ratio) + [(0, "k", 0, 0), (64, "v", 0, 0), (500, "m", MEASURE, 0),
                                           (770, "w", ADDR_CONTROL, 2), (790, "w", ADDR_CONTROL, 4),
                                           (810, "e", 0, 0)]

    def check(trace):
        audit, failures = audited(trace)
        if not trace.triggers or len(audit.closings) != 1:
            failures.append(f"no phase step, or closings {audit.closings}")
            return failures
        closing = audit.closings[0]
        jump = trace.edge(trace.triggers[0])
        if not closing.losses or not closing.locks or closing.locks[0] > jump:
            failures.append(f"lock {closing.locks} and losses {closing.losses} around the step at {jump}")
            return failures
        if closing.losses[0] - jump > 40:
            failures.append(f"lock dropped {closing.losses[0] - jump} cycles after the step")
        lock_checks(trace, bands, ratio, trace.time(closing.losses[0]), failures=failures,
                    label="after the step: ", band=band, code=trim_code(bands, band, ratio))
        modes = [trace.edge(w[0]) for w in trace.writes if w[1] == ADDR_CONTROL]
        if len(modes) != 2:
            failures.append("canceller mode writes missing from the trace")
        else:
            off, on = (audit.out["cancel_req"][edge + 2] for edge in modes)
            if off or not on or not all(audit.out["lock"][edge + 2] for edge in modes):
                failures.append(f"canceller off {off} and on {on} while locked")
        return failures

    return Case("phase_step", bands, ratio, 1300, script, {"jump_ns": 1.5}, check)


def out_of_range():
    bands = Bands.geometric(4.7e9)       # band 0 tops out under 5.0 GHz
    ratio = 20

    def check(trace):
        audit, failures = audited(trace)
        if holding_bands(bands, ratio):
            failures.append("case set up wrongly: a band holds the target")
        try:
            plan = calibration_plan(bands, ratio)
        except SetupError as error:
            return failures + [f"case set up wrongly: {error}"]
        if not plan.fail:
            failures.append("case set up wrongly: the plan finds a band")
        check_calibration(audit, plan, 0, failures)
        if trace.ever("lock", 1) or audit.closings:
            failures.append("the loop closed with no band holding the target")
        final = trace.final()
        if not final["cal_fail"] or final["preset"] != 2 or final["pump_en"] or not final["ring_en"]:
            failures.append(f"not failed and open at vm with the ring on: {final}")
        return failures

    return Case("out_of_range", bands, ratio, CALIBRATION, [(0, "k", 1, 0), (16, "e", 0, 0)], {},
                check)


WRITE_DROP = 3           # edges from a write of N or band to lock and the canceller off


def ratio_written():
    bands = centred(16, 20)
    script = [(0, "k", 0, 0), (64, "w", ADDR_RATIO, 2), (80, "k", 0, 0)] + settle()

    def check(trace):
        audit, failures = audited(trace)
        first = calibrated_lock(trace, audit, bands, 20, 0, failures, "at N = 20: ", frequency=False)
        written = [trace.edge(w[0]) for w in trace.writes if w[1] == ADDR_RATIO]
        if first is None or not written:
            return failures + ["the write is missing from the trace"] * (not written)
        write = written[0]
        for field in ("lock", "cancel_req"):
            if audit.out[field][write + WRITE_DROP - 1] != 1 or audit.out[field][write + WRITE_DROP] != 0:
                failures.append(f"{field} did not drop exactly {WRITE_DROP} edges after the write")
        moved = [k for k in range(write, audit.last) if audit.out["band"][k] != audit.out["band"][write]]
        if moved and moved[0] <= write + WRITE_DROP:
            failures.append("the band moved before lock dropped")
        calibrated_lock(trace, audit, bands, 18, write, failures, "at N = 18: ",
                        reads_after=trace.time(write))
        return failures

    return Case("ratio_written", bands, 20, 2 * CALIBRATION, script, {}, check)


def only_band(band, ratio):
    """A target that one band alone, at an end of the bank, holds."""
    if band == 0:
        bands = Bands.geometric(4.90e9 * ratio / 20)       # band 0 spans 4.90 to 5.12 GHz at N = 20
    else:
        bands = Bands.geometric(ratio * FREF * 0.99 / 0.975 ** 31)
    script = ratio_steps(ratio) + [(0, "k", 0, 0)] + settle()

    def check(trace):
        audit, failures = audited(trace)
        if holding_bands(bands, ratio) != [band]:
            failures.append(f"case set up wrongly: bands {holding_bands(bands, ratio)} hold the target")
        calibrated_lock(trace, audit, bands, ratio, 0, failures, reads_after=0.0)
        return failures

    return Case(f"only_band{band}_n{ratio}", bands, ratio, run_limit(bands, ratio), script, {},
                check)


def offsets_between():
    """Comparator offsets of 2 sigma that shrink the window between two bands.

    With a 4 % step and a 4.5 % span, the target sits near the top of one band and
    the bottom of the next faster one, so the shrunken window reads one band too
    slow and the other too fast, and the sixth step hands a pair to the measurement.
    """
    ratio = 20
    step = 0.04
    offset = 2 * COMPARATOR_SIGMA
    fastest = ratio * FREF / (1 + 0.9 * 0.045) / (1 - step) ** 10      # x = 0.9 in band 10
    bands = Bands.geometric(fastest, step=step)
    script = [(0, "k", 0, 0)] + settle()

    def check(trace):
        audit, failures = audited(trace)
        plan = calibration_plan(bands, ratio, offsets=(-offset, offset))
        if len(plan.trials) != 6 or len(plan.measured) != 2:
            failures.append(f"case set up wrongly: the plan {plan} measures no pair at the sixth step")
        calibrated_lock(trace, audit, bands, ratio, 0, failures, offsets=(-offset, offset),
                        reads_after=0.0)
        if trace.ever("cal_fail", 1):
            failures.append("cal_fail at a legal N")
        return failures

    return Case("offsets_between", bands, ratio, CALIBRATION + 400, script,
                {"offset_above": -offset, "offset_below": offset}, check)


def offsets_wide():
    """Comparator offsets of 4 sigma (85 mV), so the window reads x from 0.30 to 0.70 only.

    Band 10 settles at x = 0.28: it reads too fast, yet lies in the middle half of the window.
    The search ends on it at the sixth step, and only the pair that the sixth step hands
    over, not the neighbour rule, has band 11 measured as well.
    """
    ratio = 20
    step, span = 0.04, 0.08
    offset = 4 * COMPARATOR_SIGMA
    bands = Bands.geometric(ratio * FREF / (1 + 0.28 * span) / (1 - step) ** 10, step=step, span=span)
    script = [(0, "k", 0, 0)] + settle()

    def check(trace):
        audit, failures = audited(trace)
        plan = calibration_plan(bands, ratio, offsets=(-offset, offset))
        x = bands.lock_point(10, ratio)
        if len(plan.trials) != 6 or plan.measured != [10, 11] or not 0.25 < x < 0.75:
            failures.append(f"case set up wrongly: the plan {plan} with x = {x:.2f} in band 10")
        calibrated_lock(trace, audit, bands, ratio, 0, failures, offsets=(-offset, offset),
                        reads_after=0.0)
        return failures

    return Case("offsets_wide", bands, ratio, run_limit(bands, ratio, offsets=(-offset, offset)),
                script, {"offset_above": -offset, "offset_below": offset}, check)


def wake_drifted():
    """Calibrated at 0.735 V; the supply falls by 60 mV in standby."""
    ratio = 20
    bands = centred(16, ratio, vdd=0.735)
    drop = -0.06
    script = [(0, "k", 0, 0), (64, "w", ADDR_CONTROL, 1), (74, "v", 0, 0), (164, "w", ADDR_CONTROL, 0),
              (180, "k", 0, 0)] + settle()

    def check(trace):
        audit, failures = audited(trace)
        vdd = bands.vdd + drop
        first = calibrated_lock(trace, audit, bands, ratio, 0, failures, "before standby: ",
                                frequency=False)
        writes = [trace.edge(w[0]) for w in trace.writes if w[1] == ADDR_CONTROL]
        if first is None or len(writes) != 2 or not trace.triggers:
            return failures + ["standby writes or the supply step missing from the trace"]
        wake = writes[1]
        kept = audit.out["band"][writes[0]]
        if 0 <= bands.lock_point(kept, ratio, vdd) <= 1:
            failures.append("case set up wrongly: the kept band still holds the target")
        closing = audit.closing_after(wake)
        if closing is None or closing.entry != wake + WAKE_CLOSE or closing.outcome != "rerun":
            failures.append(f"the wake's closing in the kept band: {closing}")
            return failures
        if closing.locks:
            failures.append("lock asserted in the kept band that no longer holds the target")
        calibrated_lock(trace, audit, bands, ratio, closing.end, failures, "after wake: ", vdd,
                        reads_after=trace.time(closing.end))
        return failures

    return Case("wake_drifted", bands, ratio, 2 * CALIBRATION + 1500, script,
                {"supply_step": drop}, check)


def edge_ripple():
    """Lock point 5 mV inside vl in a forced band, with 5 mV of supply ripple."""
    ratio = 20
    band = 12
    span = 0.045
    x = 0.005 / (0.4 * 0.7)
    bands = Bands.geometric(ratio * FREF / (1 + x * span) / 0.975 ** band, span=span)
    hold = 2500                          # ref cycles, ten ripple periods
    script = forced(bands, band, ratio) + [(0, "k", 0, 0), (64, "m", MEASURE, 0), (hold, "e", 0, 0)]

    def check(trace):
        audit, failures = audited(trace)
        vctrl = bands.vdd * (WINDOW[0] + 0.4 * bands.lock_point(band, ratio))
        if abs(vctrl - WINDOW[0] * bands.vdd - 0.005) > 1e-4:
            failures.append(f"case set up wrongly: lock point at {vctrl:.4f} V")
        _, locked = lock_checks(trace, bands, ratio, 0.0, failures=failures, band=band,
                                code=trim_code(bands, band, ratio))
        if locked is None:
            return failures
        if not trace.ends or trace.ends[0] - locked < (hold - 10) * NS:
            failures.append("the run ended before the hold time")
        if len(audit.closings) != 1 or audit.closings[0].losses:
            failures.append(f"lock dropped with the ripple: {audit.closings}")
        if trace.ever("cal_fail", 1):
            failures.append("cal_fail in the forced band")
        return failures

    return Case("edge_ripple", bands, ratio, hold + 400, script,
                {"ripple": 0.005, "ripple_hz": 1e6}, check)


def retry_timeout():
    """The pump forced to code 0, so no closing ever reaches 32 cycles in the window.

    With the lock point at x = 0.4 and vctrl held at vm, the divided phase slips by about
    18 ps a cycle and crosses the window in under 16 cycles, while vctrl stays at vm,
    inside the taps. Four closings time out and the fourth ends in cal_fail.
    """
    ratio = 20
    span = 0.045
    bands = Bands.geometric(ratio * FREF / (1 + 0.4 * span) / 0.975 ** 16, span=span)
    script = [(8, "w", ADDR_ICP, 0x80), (0, "k", 1, 0), (16, "e", 0, 0)]

    def check(trace):
        audit, failures = audited(trace)
        plan = calibration_plan(bands, ratio)
        starts = [c.start for c in audit.calibrations] + [audit.last + 1] * RETRIES
        for index in range(RETRIES):
            check_calibration(audit, plan, starts[index], failures, f"calibration {index + 1}: ")
        got = [(c.end - c.entry, c.cause, c.outcome, len(c.locks)) for c in audit.closings]
        want = [(ACQ_TIMEOUT, "timeout", "rerun", 0)] * (RETRIES - 1) + [(ACQ_TIMEOUT, "timeout", "fail", 0)]
        if got != want:
            failures.append(f"closings (cycles, cause, outcome, locks) {got}, expected {want}")
        if any(audit.seen(k)[1] or audit.seen(k)[2] for c in audit.closings for k in range(c.entry, c.end)):
            failures.append("case set up wrongly: vctrl left the monitor taps")
        final = trace.final()
        if not final["cal_fail"] or final["lock"] or final["preset"] != 2 or final["band"] != plan.band:
            failures.append(f"not failed and open at vm in band {plan.band}: {final}")
        return failures

    return Case("retry_timeout", bands, ratio, RETRIES * 3600, script, {}, check)


def drift_standby():
    """Supply drift while locked takes vctrl past the 0.8 tap; standby during the rerun search.

    The supply eases down by 42 mV with a 2 us time constant, slowly enough for lock
    to hold while vctrl climbs past out_high's tap, so the in-lock monitor reruns the
    search. Standby comes in the rerun's first trial, and the wake must search again.
    """
    ratio = 20
    bands = centred(16, ratio)
    drop = -0.042
    script = [(0, "k", 0, 0), (16, "v", 0, 0), (0, "k", 2, 0), (100, "w", ADDR_CONTROL, 1),
              (200, "w", ADDR_CONTROL, 0), (216, "k", 0, 0)] + settle()

    def check(trace):
        audit, failures = audited(trace)
        vdd = bands.vdd + drop
        first = calibrated_lock(trace, audit, bands, ratio, 0, failures, "before the drift: ",
                                frequency=False)
        writes = [trace.edge(w[0]) for w in trace.writes if w[1] == ADDR_CONTROL]
        if first is None or len(writes) != 2:
            return failures + ["standby writes missing from the trace"] * (len(writes) != 2)
        if first.cause != "locked monitor" or first.outcome != "rerun" or first.losses:
            failures.append(f"the drift ended the lock by {first.cause or first.outcome}, "
                            f"not by the in-lock monitor")
        rerun = audit.calibration_after(first.end)
        if rerun is None or rerun.start > writes[0] or rerun.trials[:1] != [16]:
            failures.append(f"no search under way at the standby: {rerun}")
        wake = writes[1]
        closing = audit.closing_after(wake)
        search = audit.calibration_after(wake)
        if search is None or closing is None or closing.entry < search.start:
            failures.append("the wake closed the loop before a new search")
            return failures
        if search.start != wake + WAKE_SEARCH:
            failures.append(f"the search after the wake started at edge {search.start}, "
                            f"expected {wake + WAKE_SEARCH}")
        calibrated_lock(trace, audit, bands, ratio, wake, failures, "after wake: ", vdd,
                        reads_after=trace.time(wake))
        return failures

    return Case("drift_standby", bands, ratio, 2 * CALIBRATION + 1500, script,
                {"supply_step": drop, "ease_ns": 2000}, check)


def monitor_taps():
    """Forced bands whose lock points lie past the monitor taps, then a drift past a tap in lock.

    Bands 12 and 9 settle at 0.86 and 0.14 of vdd: the loop sits in the window with out_high
    (then out_low) set, so lock must never come, and the monitor ends each closing in cal_fail
    after 256 cycles. Band 10 then locks near 0.39 of vdd, and the supply eases 40 mV up with a
    2 us time constant, which takes vctrl under the 0.2 tap while locked, so the in-lock monitor
    ends in cal_fail as well (the band is forced).
    """
    ratio = 20
    high_band, low_band, drift_band = 12, 9, 10
    step, span = 0.025, 0.045
    x_high = (0.86 - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    bands = Bands.geometric(ratio * FREF / (1 + x_high * span) / (1 - step) ** high_band)
    rise = 0.04
    script = forced(bands, high_band, ratio) + [
        (0, "k", 1, 0), (8, "w", ADDR_BAND, 0x80 | low_band), (24, "k", 1, 0)]
    script += forced(bands, drift_band, ratio) + [(24, "k", 0, 0), (16, "v", 0, 0), (0, "k", 1, 0),
                                                  (16, "e", 0, 0)]

    def check(trace):
        audit, failures = audited(trace)
        vdd = bands.vdd
        for band, tap, supply in ((high_band, 0.8, vdd), (low_band, 0.2, vdd),
                                  (drift_band, 0.2, vdd + rise)):
            vctrl = supply * (WINDOW[0] + 0.4 * bands.lock_point(band, ratio, supply))
            if abs(vctrl - tap * supply) < 0.01 or not 0.06 < vctrl < supply - 0.06:
                failures.append(f"case set up wrongly: band {band} locks at {vctrl:.3f} V")
        x = bands.lock_point(drift_band, ratio)
        if not 0 < x < 1:
            failures.append(f"case set up wrongly: band {drift_band} locks at x = {x:.2f}")
        got = [(c.cause, c.outcome, len(c.locks)) for c in audit.closings]
        want = [("monitor", "fail", 0)] * 2 + [("locked monitor", "fail", 1)]
        if got != want:
            failures.append(f"closings (cause, outcome, locks) {got}, expected {want}")
            return failures
        for closing, tap in zip(audit.closings, (1, 2)):
            run = longest = 0
            for k in range(closing.entry, closing.end):
                seen = audit.seen(k)
                run = run + 1 if seen[0] and seen[tap] else 0
                longest = max(longest, run)
            if longest < LOCK_RUN:
                failures.append(f"case set up wrongly: the loop was in the window past the "
                                f"{'high' if tap == 1 else 'low'} tap for {longest} cycles at most")
        drift = audit.closings[2]
        if audit.seen(drift.end - 2) != (1, 0, 1):
            failures.append(f"the drift's monitor ended with inputs {audit.seen(drift.end - 2)}, "
                            f"not in the window under the low tap")
        return failures

    return Case("monitor_taps", bands, ratio, 3000, script, {"supply_step": rise, "ease_ns": 2000},
                check)


def canceller_forced():
    """Canceller forced on: it still waits for the lock window, after the close and after a wake."""
    ratio = 20
    band = 16
    bands = centred(band, ratio)
    script = [(6, "w", ADDR_CONTROL, 4)] + forced(bands, band, ratio) + [
        (0, "k", 0, 0), (40, "w", ADDR_CONTROL, 5), (140, "w", ADDR_CONTROL, 4), (156, "k", 0, 0),
        (8, "m", MEASURE, 0), (8 + MEASURE + 16, "e", 0, 0)]

    def check(trace):
        audit, failures = audited(trace)
        closings = [c for c in audit.closings if c.locks]
        if len(closings) != 2:
            failures.append(f"closings {audit.closings}, expected a lock after the close and after the wake")
            return failures
        for closing in closings:
            rise = next((k for k in range(closing.entry, closing.end) if audit.out["cancel_req"][k]), None)
            window = next((k for k in range(closing.entry, closing.end)
                           if audit.seen(k) == (1, 0, 0)), None)
            if rise is None or window is None or rise != window or rise >= closing.locks[0]:
                failures.append(f"closing at edge {closing.entry}: cancel_req rose at {rise}, the window "
                                f"was seen at {window}, lock at {closing.locks[0]}")
        lock_checks(trace, bands, ratio, trace.time(closings[1].entry), failures=failures,
                    label="after wake: ", band=band, code=trim_code(bands, band, ratio))
        return failures

    return Case("canceller_forced", bands, ratio, 1000, script, {}, check)


CASES = [lambda: cold_start(20, 5.3e9, span=0.1253), lambda: cold_start(16, 4.4e9, span=0.16), standby_wake,
         phase_step, out_of_range, ratio_written, lambda: only_band(0, 20), lambda: only_band(31, 16),
         offsets_between, offsets_wide, wake_drifted, edge_ripple, retry_timeout, drift_standby,
         monitor_taps, canceller_forced]


# engines

def compile_verilog(output, sources, folder):
    output = pathlib.Path(output).resolve()
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(s) for s in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def rtl_sources(rtl=RTL):
    sources = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not any(s.name == "tyrwake_ctrl.sv" for s in sources):
        raise FileNotFoundError(f"no tyrwake_ctrl.sv under {rtl}")
    return sources


def write_script(folder, case):
    """The host's script, with any trace of an earlier run removed."""
    (folder / "trace.txt").unlink(missing_ok=True)
    lines = [f"{cycle} {operation} {first} {second}"
             for cycle, operation, first, second in case.script]
    (folder / "script.txt").write_text("\n".join(lines) + "\n" if lines else "")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Icarus:
    """The logic around the Verilog loop of bench/logic/loop_model.sv."""

    name = "icarus"

    def __init__(self, folder, rtl=RTL):
        self.folder = folder
        self.program = compile_verilog(
            folder / "logic_tb.vvp",
            [BENCH / "logic_tb.sv", BENCH / "loop_model.sv", BENCH / "host.sv"] + rtl_sources(rtl),
            folder)

    def run(self, case):
        folder = self.folder / case.name
        folder.mkdir(parents=True, exist_ok=True)
        write_script(folder, case)
        rows = [f"{low:.6e} {high:.6e}" for low, high in zip(case.bands.low, case.bands.high)]
        (folder / "bands.txt").write_text("\n".join(rows) + "\n")
        options = {"stop_ns": (T_POWERUP + case.stop) * NS, "vdd": case.bands.vdd, "ks": case.bands.ks,
                   "gc": GC, **case.model}
        command = ["vvp", "-n", str(self.program)] + [f"+{k}={v}" for k, v in options.items()]
        returncode, output, _ = spice.call(command, folder)
        (folder / "run.log").write_text(output)
        if returncode != 0 or "run_complete" not in output:
            raise RuntimeError(f"{case.name}: the Icarus run did not complete")
        return parse_trace((folder / "trace.txt").read_text())


def set_params(text, values):
    """Replace the value of each '.param NAME=...' line named in values."""
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^\.param {name}=.*$")
        if not pattern.search(text):
            raise ValueError(f"the deck has no '.param {name}=' line")
        text = pattern.sub(f".param {name}={value:.9g}", text)
    return text


class Cosim:
    """The logic in model/tyrwake_model.sp through d_cosim, deck bench/logic/cosim.sp."""

    name = "cosim"

    def __init__(self, folder, rtl=RTL):
        self.folder = folder
        self.program = compile_verilog(
            folder / "logic.vvp", [BENCH / "cosim_top.sv", BENCH / "host.sv"] + rtl_sources(rtl),
            folder)
        self.osdi = []
        (folder / "osdi").mkdir(exist_ok=True)
        for source in sorted(MODEL.glob("tyrwake_*.va")):
            target = folder / "osdi" / (source.stem + ".osdi")
            result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                    capture_output=True, text=True)
            if result.returncode != 0:
                raise RuntimeError(f"openvaf failed on {source.name}:\n{result.stderr}")
            self.osdi.append(target)

    def run(self, case):
        folder = self.folder / case.name
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1"] + [f"osdi {path}" for path in self.osdi]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        shutil.copy(MODEL / "tyrwake_model.sp", folder / "tyrwake_model.sp")
        shutil.copy(self.program, folder / "logic.vvp")
        write_script(folder, case)
        bands = [f".param fl{b}={f:.6e}" for b, f in enumerate(case.bands.low)]
        bands += [f".param fh{b}={f:.6e}" for b, f in enumerate(case.bands.high)]
        (folder / "bands.inc").write_text("\n".join(bands) + "\n")
        values = {"vddn": case.bands.vdd, "ks": case.bands.ks, "gc": GC,
                  "tstop": (T_POWERUP + case.stop) * NS * 1e-9}
        values.update(case.model)
        deck = set_params((BENCH / "cosim.sp").read_text(), values)
        (folder / "cosim.sp").write_text(deck)
        spice.run("cosim.sp", folder)
        return parse_trace((folder / "trace.txt").read_text())


def reset_test(folder, rtl=RTL):
    """Unknown output bits after reset, from bench/logic/reset_tb.sv in Icarus."""
    program = compile_verilog(folder / "reset_tb.vvp", [BENCH / "reset_tb.sv"] + rtl_sources(rtl),
                              folder)
    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "reset.log").write_text(output)
    found = re.search(r"(?m)^reset_unknowns = (\d+)$", output)
    if result.returncode != 0 or not found or "run_complete" not in output:
        raise RuntimeError("the reset test did not complete")
    return int(found.group(1))


def run_cases(engine, names=None, cpu=None):
    """Run each case and return its failures, by name in the cases' order; cpu, if given, gets
    each run's CPU seconds.

    The cases run side by side, each in its own folder (see spice.parallel: the runs beside the
    first wait for a free core), the longest limits first, so that on a machine with idle cores
    the bench does not end long after the others.
    """
    known = [make().name for make in CASES]
    unknown = set(names or []) - set(known)
    if unknown:
        raise ValueError(f"no case named {', '.join(sorted(unknown))}; the cases are {', '.join(known)}")
    cases = [case for case in (make() for make in CASES) if not names or case.name in names]

    def one(case):
        before = spice.cpu_seconds()
        trace = engine.run(case)
        seconds = spice.cpu_seconds() - before
        try:
            found = case.check(trace)
        except ValueError as error:
            found = [f"trace unreadable: {error}"]
        if not trace.ends:
            found.append("the run stopped before the script's end")
        return found, seconds

    longest = sorted(cases, key=lambda case: -case.stop)
    outcomes = dict(zip((case.name for case in longest),
                        spice.parallel(*(lambda case=case: one(case) for case in longest))))
    results = {}
    for case in cases:
        results[case.name], seconds = outcomes[case.name]
        if cpu is not None:
            cpu[case.name] = seconds
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--engine", choices=["cosim", "icarus"], default="cosim",
                        help="cosim: the model in ngspice with the logic through d_cosim; "
                             "icarus: the Verilog loop, for work on the logic alone")
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the logic's sources")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a check fails")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = spice.ROOT / "build" / "logic" / args.engine
    # The decks name their OSDI files from their own run folders, so the path must be absolute.
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = pathlib.Path(args.rtl)

    try:
        unknowns = reset_test(folder, rtl)
        engine = Icarus(folder, rtl) if args.engine == "icarus" else Cosim(folder, rtl)
        cpu = {}
        results = run_cases(engine, args.case, cpu)
    except (RuntimeError, OSError, ValueError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failures = 0
    for name, found in results.items():
        print(f"case {name}: {'pass' if not found else 'FAIL'}, {cpu[name]:.1f} s of CPU")
        for line in found:
            print(f"  {line}")
        failures += len(found)
    print(f"simulation CPU: {child_cpu():.1f} s")
    print(f"reset_unknowns = {unknowns}")
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    return 1 if args.strict and (failures or unknowns) else 0


if __name__ == "__main__":
    sys.exit(main())
