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


def expected_code(span):
    """Gain trim code for a count difference, clipped to the codes in use."""
    if span <= 0:
        raise ValueError(f"the count difference must be positive, got {span}")
    return min(max(math.floor(TRIM_K / span + 0.5), CODES[0]), CODES[1])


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


def parse_trace(text):
    """Read a trace written by bench/logic/host.sv; a garbled line fails."""
    outputs, reads, writes, measures, anchors, triggers, ends = [], [], [], [], [], [], []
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
    return Trace(outputs, reads, writes, measures, anchors, triggers, ends)


def frequency_error_ppm(measure):
    """fdiv frequency against ref over one measurement, in ppm."""
    _, ref_cycles, ref_span, div_cycles, div_span = measure
    if ref_cycles < 2 or div_cycles < 2 or ref_span <= 0 or div_span <= 0:
        raise ValueError(f"the measurement holds too few edges: {measure}")
    return ((div_cycles / div_span) / (ref_cycles / ref_span) - 1) * 1e6


# cases

NS = 4.0                 # one ref cycle
CALIBRATION = 7500       # ref cycles that a search, two bands' counts and a lock take at most
MEASURE = 250            # ref cycles of a frequency measurement


@dataclasses.dataclass
class Case:
    name: str
    bands: Bands
    ratio: int
    stop: int                                   # ref cycles
    script: list = dataclasses.field(default_factory=list)
    model: dict = dataclasses.field(default_factory=dict)
    check: object = None


def ratio_steps(ratio, cycle=8):
    return [] if ratio == 20 else [(cycle, "w", ADDR_RATIO, ratio - 16)]


def settle(cycle=64):
    """Steps after a lock: a frequency measurement, then the end of the run."""
    return [(cycle, "m", MEASURE, 0), (cycle + MEASURE + 16, "e", 0, 0)]


def trim_code(bands, band, ratio, vdd=None):
    return expected_code(bands.count(band, WINDOW[1], ratio, vdd)
                         - bands.count(band, WINDOW[0], ratio, vdd))


def forced(bands, band, ratio):
    """Register steps that force a band and its trim code, so the loop closes at once."""
    return [(8, "w", ADDR_ICP, 0x80 | trim_code(bands, band, ratio)),
            (10, "w", ADDR_BAND, 0x80 | band)]


def centred(band, ratio=20, **options):
    """A band table whose band holds ratio * fref in the middle of the window."""
    span = options.get("span", 0.045)
    step = options.get("step", 0.025)
    return Bands.geometric(ratio * FREF / (1 + 0.5 * span) / (1 - step) ** band, **options)


def lock_checks(trace, bands, ratio, after, vdd=None, failures=None, label="", band=None,
                code=None):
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
    if not measures:
        failures.append(f"{label}no frequency measurement after lock")
    else:
        error = frequency_error_ppm(measures[0])
        if abs(error) > 100:
            failures.append(f"{label}frequency error {error:.1f} ppm")
        if trace.ever("lock", 0, locked, measures[0][0]):
            failures.append(f"{label}lock lost before or during the frequency measurement")
    return failures, locked


def check_counts(trace, bands, ratio, failures, vdd=None):
    """Registers read back agree with the outputs and the locked band's frequencies."""
    reads = {address: data for _, address, data in trace.reads}
    needed = (ADDR_LOW, ADDR_LOW + 1, ADDR_HIGH, ADDR_HIGH + 1, ADDR_BANDNOW, ADDR_ICPNOW,
              ADDR_STATUS)
    if not all(address in reads for address in needed):
        failures.append("register reads missing from the trace")
        return
    band = reads[ADDR_BANDNOW]
    final = trace.final()
    if band != final["band"] or reads[ADDR_ICPNOW] != final["icp"]:
        failures.append(f"band and icp read {band} and {reads[ADDR_ICPNOW]}, "
                        f"outputs {final['band']} and {final['icp']}")
    if reads[ADDR_STATUS] & 1 != 1:
        failures.append(f"status read {reads[ADDR_STATUS]} shows no lock")
    for address, level in ((ADDR_LOW, WINDOW[0]), (ADDR_HIGH, WINDOW[1])):
        count = reads[address] + 256 * reads[address + 1]
        expected = bands.count(band, level, ratio, vdd)
        if abs(count - expected) > 2:
            failures.append(f"count at {level} vdd read {count}, expected {expected:.1f}")


def cold_start(ratio, fastest):
    bands = Bands.geometric(fastest)
    reads = [(330 + 4 * i, "r", address, 0)
             for i, address in enumerate((ADDR_STATUS, ADDR_BANDNOW, ADDR_ICPNOW, ADDR_LOW,
                                          ADDR_LOW + 1, ADDR_HIGH, ADDR_HIGH + 1))]
    script = ratio_steps(ratio) + [(0, "k", 0, 0), (64, "m", MEASURE, 0)] + reads
    script.append((400, "e", 0, 0))

    def check(trace):
        failures, _ = lock_checks(trace, bands, ratio, 0.0)
        check_counts(trace, bands, ratio, failures)
        return failures

    return Case(f"cold_n{ratio}", bands, ratio, CALIBRATION + 400, script, {}, check)


def standby_wake():
    ratio = 20
    bands = centred(16, ratio)
    script = [(0, "k", 0, 0), (64, "m", MEASURE, 0), (330, "w", ADDR_CONTROL, 1),
              (430, "w", ADDR_CONTROL, 0), (446, "k", 0, 0)] + settle()

    def check(trace):
        failures, locked = lock_checks(trace, bands, ratio, 0.0, label="before standby: ")
        if locked is None:
            return failures
        writes = [w for w in trace.writes if w[1] == ADDR_CONTROL]
        if len(writes) != 2:
            failures.append("standby writes missing from the trace")
            return failures
        sleep, wake = writes[0][0], writes[1][0]
        kept = trace.at(sleep - 1)
        asleep = trace.at(sleep + 50 * NS)
        if not kept["lock"]:
            failures.append("not locked when standby was requested")
        if asleep["ring_en"] or asleep["pump_en"] or asleep["lock"] or asleep["cancel_req"]:
            failures.append(f"standby left ring, pump, lock or canceller on: {asleep}")
        if not asleep["bias_en"]:
            failures.append("standby stopped the bias")
        if (asleep["band"], asleep["icp"]) != (kept["band"], kept["icp"]):
            failures.append("standby changed band or icp")
        relocked = trace.first("lock", 1, wake)
        if relocked is None:
            failures.append("no lock after wake")
            return failures
        if relocked - wake > 1000:
            failures.append(f"wake to lock took {relocked - wake:.0f} ns")
        if trace.ever("preset", 1, wake, relocked) or trace.ever("preset", 3, wake, relocked):
            failures.append("wake ran a calibration")
        lock_checks(trace, bands, ratio, wake, failures=failures, label="after wake: ",
                    band=kept["band"], code=kept["icp"])
        return failures

    return Case("standby_wake", bands, ratio, CALIBRATION + 1000 + 450, script, {}, check)


def phase_step():
    ratio = 20
    band = 16
    bands = centred(band, ratio)
    script = forced(bands, band, ratio) + [(0, "k", 0, 0), (250, "v", 0, 0), (1250, "m", MEASURE, 0),
                                           (1520, "w", ADDR_CONTROL, 2), (1540, "w", ADDR_CONTROL, 4),
                                           (1560, "e", 0, 0)]

    def check(trace):
        failures = []
        locked = trace.first("lock", 1)
        if locked is None or not trace.triggers:
            failures.append("no lock, or no phase step")
            return failures
        jump = trace.triggers[0]
        if not trace.at(jump)["lock"] or trace.ever("lock", 0, locked, jump):
            failures.append("lock not held up to the phase step")
        dropped = trace.first("lock", 0, jump)
        if dropped is None or dropped - jump > 40 * NS:
            failures.append(f"lock did not drop within 40 cycles of the step ({dropped})")
            return failures
        if trace.at(dropped)["cancel_req"]:
            failures.append("the canceller stayed on after lock dropped")
        if trace.ever("preset", 1, jump) or trace.ever("preset", 3, jump):
            failures.append("the phase step started a calibration")
        lock_checks(trace, bands, ratio, dropped, failures=failures, label="after the step: ",
                    band=band, code=trim_code(bands, band, ratio))

        # canceller forced off, then on, while locked
        modes = [w[0] for w in trace.writes if w[1] == ADDR_CONTROL]
        if len(modes) != 2:
            failures.append("canceller mode writes missing from the trace")
        else:
            off, on = trace.at(modes[0] + 5 * NS), trace.at(modes[1] + 5 * NS)
            if not off["lock"] or off["cancel_req"]:
                failures.append(f"canceller mode off: {off}")
            if not on["lock"] or not on["cancel_req"]:
                failures.append(f"canceller mode on: {on}")
        return failures

    return Case("phase_step", bands, ratio, 3000, script, {"jump_ns": 1.5}, check)


def out_of_range():
    bands = Bands.geometric(4.7e9)       # band 0 tops out under 5.0 GHz
    ratio = 20

    def check(trace):
        failures = []
        if holding_bands(bands, ratio):
            failures.append("case set up wrongly: a band holds the target")
        if trace.ever("lock", 1):
            failures.append("lock asserted with no band holding the target")
        final = trace.final()
        if not final["cal_fail"]:
            failures.append("no cal_fail")
        nearest = min(range(32), key=lambda band: abs(bands.lock_point(band, ratio) - 0.5))
        if final["band"] != nearest:
            failures.append(f"left in band {final['band']}, nearest is {nearest}")
        if final["preset"] != 2 or final["pump_en"] or not final["ring_en"]:
            failures.append(f"not open at vm with the ring on: {final}")
        return failures

    return Case("out_of_range", bands, ratio, CALIBRATION, [(0, "k", 1, 0), (64, "e", 0, 0)], {},
                check)


def ratio_written():
    bands = centred(16, 20)
    script = [(0, "k", 0, 0), (64, "m", MEASURE, 0), (330, "w", ADDR_RATIO, 2),
              (346, "k", 0, 0)] + settle()

    def check(trace):
        failures = []
        written = [w for w in trace.writes if w[1] == ADDR_RATIO]
        if not written:
            failures.append("the write is missing from the trace")
            return failures
        time = written[0][0]
        before = trace.at(time - 1)
        if not before["lock"]:
            failures.append("not locked at N = 20 before the write")
        dropped = trace.first("lock", 0, time)
        canceller = trace.first("cancel_req", 0, time)
        moved = [when for when, values in trace.outputs
                 if when > time and values["band"] != before["band"]]
        # three cycles: register, sequencer state, output flop; the bridges add a few ps
        if dropped is None or dropped - time > 3 * NS + 0.5:
            failures.append(f"lock did not drop within three cycles of the write ({dropped})")
        elif canceller is None or canceller > dropped:
            failures.append("the canceller did not drop with lock")
        elif moved and moved[0] <= dropped:
            failures.append("the band moved before lock dropped")
        if not (trace.ever("preset", 1, time) and trace.ever("preset", 3, time)):
            failures.append("the write did not rerun the calibration")
        if dropped is not None:
            lock_checks(trace, bands, 18, dropped, failures=failures, label="at N = 18: ")
        return failures

    return Case("ratio_written", bands, 20, 2 * CALIBRATION + 700, script, {}, check)


def only_band(band, ratio):
    """A target that one band alone, at an end of the bank, holds."""
    if band == 0:
        bands = Bands.geometric(4.90e9 * ratio / 20)       # band 0 spans 4.90 to 5.12 GHz at N = 20
    else:
        bands = Bands.geometric(ratio * FREF * 0.99 / 0.975 ** 31)
    script = ratio_steps(ratio) + [(0, "k", 0, 0)] + settle()

    def check(trace):
        failures = []
        if holding_bands(bands, ratio) != [band]:
            failures.append(f"case set up wrongly: bands {holding_bands(bands, ratio)} hold the target")
        lock_checks(trace, bands, ratio, 0.0, failures=failures, band=band)
        return failures

    return Case(f"only_band{band}_n{ratio}", bands, ratio, CALIBRATION + 400, script, {}, check)


def offsets_between():
    """Comparator offsets of 2 sigma that shrink the window between two bands.

    With a 4 % step and a 4.5 % span, the target sits near the top of one band and
    the bottom of the next faster one, so the shrunken window reads one band too
    slow and the other too fast.
    """
    ratio = 20
    step = 0.04
    offset = 2 * COMPARATOR_SIGMA
    fastest = ratio * FREF / (1 + 0.9 * 0.045) / (1 - step) ** 10      # x = 0.9 in band 10
    bands = Bands.geometric(fastest, step=step)
    script = [(0, "k", 0, 0)] + settle()

    def check(trace):
        failures = []
        v_slow = bands.vdd * (WINDOW[0] + 0.4 * bands.lock_point(10, ratio))
        v_fast = bands.vdd * (WINDOW[0] + 0.4 * bands.lock_point(9, ratio))
        if not (v_slow > WINDOW[1] * bands.vdd - offset and v_fast < WINDOW[0] * bands.vdd + offset):
            failures.append("case set up wrongly: the offsets do not put the target between bands")
        lock_checks(trace, bands, ratio, 0.0, failures=failures)
        if trace.ever("cal_fail", 1):
            failures.append("cal_fail at a legal N")
        return failures

    return Case("offsets_between", bands, ratio, CALIBRATION + 400, script,
                {"offset_above": -offset, "offset_below": offset}, check)


def wake_drifted():
    """Calibrated at 0.735 V; the supply falls to 0.665 V in standby."""
    ratio = 20
    bands = centred(16, ratio, vdd=0.735)
    drop = -0.07
    script = [(0, "k", 0, 0), (64, "m", MEASURE, 0), (330, "w", ADDR_CONTROL, 1),
              (340, "v", 0, 0), (430, "w", ADDR_CONTROL, 0), (446, "k", 0, 0)] + settle()

    def check(trace):
        failures, locked = lock_checks(trace, bands, ratio, 0.0, label="before standby: ")
        if locked is None:
            return failures
        writes = [w for w in trace.writes if w[1] == ADDR_CONTROL]
        if len(writes) != 2 or not trace.triggers:
            failures.append("standby writes or the supply step missing from the trace")
            return failures
        kept = trace.at(writes[0][0] - 1)
        vdd = bands.vdd + drop
        if not kept["lock"]:
            failures.append("not locked before standby")
        if 0 <= bands.lock_point(kept["band"], ratio, vdd) <= 1:
            failures.append("case set up wrongly: the kept band still holds the target")
        if trace.ever("cal_fail", 1):
            failures.append("cal_fail after the supply moved")
        moved = [when for when, values in trace.outputs
                 if when > writes[1][0] and values["band"] != kept["band"]]
        if not moved:
            failures.append("no new search after the wake")
            return failures
        if trace.ever("lock", 1, writes[1][0], moved[0]):
            failures.append("lock asserted in the kept band that no longer holds the target")
        lock_checks(trace, bands, ratio, moved[0], vdd, failures, "after wake: ")
        return failures

    return Case("wake_drifted", bands, ratio, 2 * CALIBRATION + 2000, script,
                {"supply_step": drop}, check)


def edge_ripple():
    """Lock point 5 mV inside vl in a forced band, with 5 mV of supply ripple."""
    ratio = 20
    band = 12
    span = 0.045
    x = 0.005 / (0.4 * 0.7)
    bands = Bands.geometric(ratio * FREF / (1 + x * span) / 0.975 ** band, span=span)
    hold = 2500                          # ref cycles, ten ripple periods
    script = forced(bands, band, ratio) + [(0, "k", 0, 0), (64, "m", MEASURE, 0),
                                           (hold, "e", 0, 0)]

    def check(trace):
        failures = []
        vctrl = bands.vdd * (WINDOW[0] + 0.4 * bands.lock_point(band, ratio))
        if abs(vctrl - WINDOW[0] * bands.vdd - 0.005) > 1e-4:
            failures.append(f"case set up wrongly: lock point at {vctrl:.4f} V")
        _, locked = lock_checks(trace, bands, ratio, 0.0, failures=failures, band=band,
                                code=trim_code(bands, band, ratio))
        if locked is None:
            return failures
        if not trace.ends or trace.ends[0] - locked < (hold - 10) * NS:
            failures.append("the run ended before the hold time")
        if trace.first("lock", 0, locked) is not None:
            failures.append(f"lock dropped at {trace.first('lock', 0, locked):.0f} ns with the ripple")
        if trace.ever("cal_fail", 1):
            failures.append("cal_fail in the forced band")
        return failures

    return Case("edge_ripple", bands, ratio, hold + 1000, script,
                {"ripple": 0.005, "ripple_hz": 1e6}, check)


CASES = [lambda: cold_start(20, 5.4e9), lambda: cold_start(16, 4.4e9), standby_wake, phase_step,
         out_of_range, ratio_written, lambda: only_band(0, 20), lambda: only_band(31, 16),
         offsets_between, wake_drifted, edge_ripple]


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
        options = {"stop_ns": case.stop * NS, "vdd": case.bands.vdd, "ks": case.bands.ks,
                   "gc": GC, **case.model}
        command = ["vvp", "-n", str(self.program)] + [f"+{k}={v}" for k, v in options.items()]
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / "run.log").write_text(output)
        if result.returncode != 0 or "run_complete" not in output:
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
                  "tstop": case.stop * NS * 1e-9}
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
    """Run each case and return its failures, by name; cpu, if given, gets each run's CPU seconds."""
    known = [make().name for make in CASES]
    unknown = set(names or []) - set(known)
    if unknown:
        raise ValueError(f"no case named {', '.join(sorted(unknown))}; the cases are {', '.join(known)}")
    results = {}
    for make in CASES:
        case = make()
        if names and case.name not in names:
            continue
        before = child_cpu()
        trace = engine.run(case)
        if cpu is not None:
            cpu[case.name] = child_cpu() - before
        try:
            results[case.name] = case.check(trace)
        except ValueError as error:
            results[case.name] = [f"trace unreadable: {error}"]
        if not trace.ends:
            results[case.name].append("the run stopped before the script's end")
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
