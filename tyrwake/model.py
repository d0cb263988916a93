"""Model bench: fit the behavioural PLL to the blocks at a corner, then run it."""

import argparse
import copy
import dataclasses
import math
import re
import shutil
import sys
import threading

import numpy as np

from . import coldstart, linear, measure, spice

MODEL = spice.ROOT / "model"
VERILOG_A = ("tyrwake_osc", "tyrwake_filter", "tyrwake_wincomp", "tyrwake_edge")
CELLS = ["bias", "windelay", "phasegen", "pfd", "pump", "canceller", "filter", "ring", "bandbank",
         "buffer", "tapload", "divider"]

FREF = 250e6
RATIOS = range(16, 21)
BANDS = 32
LOW, MIDDLE, HIGH = 0.3, 0.5, 0.7
MONITOR_LOW, MONITOR_HIGH = 0.2, 0.8
SUPPLY_RANGE = (0.665, 0.735)
TEMPERATURE_RANGE = (-40.0, 125.0)

# gain trim, as the logic runs it: code 28 at N = 18 and 1 GHz/V, g_c = 1 folded in
TRIM_CODE_18 = 28
CODE_MIN, CODE_MAX = 14, 63
GC_DESIGN = 1.0

# filter, before the corner's rscale and cscale
R_FILTER, C1_FILTER, C2_FILTER = 16e3, 7e-12, 0.15e-12

# lock window sampling delay, from the lockwin design
T_WIN = 130e-12

# ring deck: the first point also holds the start from ring_en. The measured part of each dwell
# holds two periods of band 31 at ss (2.1 GHz).
FIRST_DWELL, DWELL, MEASURED = 2.0e-9, 1.5e-9, 1.0e-9
RING_ROUNDS = 3

RIPPLE_PP, RIPPLE_HZ = 5e-3, 100e3
STEP = 100e-12
WAKE_STOP = 1e-6
PRESET_TIME = 20e-9
LOCK_CYCLES = 32


def set_params(text, **values):
    """Set NAME=VALUE on the deck's .param lines; every name must be there."""
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^(\.param\b[^\n]*?\s){re.escape(name)}=\S+")
        if not pattern.search(text):
            raise ValueError(f"the deck has no '.param {name}=' entry")
        shown = f"{value:.9g}" if isinstance(value, (int, float)) else str(value)
        text = pattern.sub(lambda match: f"{match.group(1)}{name}={shown}", text)
    return text


# OSDI files compiled by this process, by model name
_compiled = {}
_compiling = threading.Lock()


def compile_models(folder):
    """Load model/*.va from folder's .spiceinit.

    Each model is compiled once in a process, into the first folder that asks for it, and later
    folders load that file.
    """
    init = folder / ".spiceinit"
    lines = init.read_text().splitlines() if init.exists() else ["set num_threads=1"]
    with _compiling:
        for name in VERILOG_A:
            target = _compiled.get(name)
            if target is None or not target.exists():
                target = (folder / f"{name}.osdi").resolve()
                returncode, output, _ = spice.call(["openvaf", str(MODEL / f"{name}.va"), "-o",
                                                    str(target)], folder)
                if returncode != 0 or not target.exists():
                    raise spice.SimulationError(
                        f"openvaf failed on {name}.va: {output.strip()[-300:]}")
                _compiled[name] = target
            line = f"osdi {target}"
            if line not in lines:
                lines.append(line)
    init.write_text("\n".join(lines) + "\n")


def read_table(path, names):
    """wrdata columns by name, with repeated time points dropped."""
    table = np.loadtxt(path, ndmin=2)
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    clean = path.with_name(path.stem + "_clean.txt")
    np.savetxt(clean, table[keep], fmt="%.15e")
    return measure.read_wrdata(clean, names)


# block decks

class Decks:
    """Runs the fit decks in one folder with the context's header and cells."""

    def __init__(self, ctx):
        self.ctx = ctx
        self.folder = ctx.folder
        (self.folder / "corner.inc").write_text(ctx.header)
        (self.folder / "cells.sp").write_text(ctx.netlist)

    def run(self, name, **params):
        text = set_params((MODEL / f"{name}.sp").read_text(), **params)
        (self.folder / f"{name}.sp").write_text(text)
        return spice.run(f"{name}.sp", self.folder)

    def beside(self, name, files=()):
        """Decks in a folder of their own under this one, with the same header, cells and
        models and copies of the named files, for a run beside this folder's runs."""
        other = copy.copy(self)
        other.folder = spice.prepare(self.folder / name)
        for kept in (".spiceinit", "corner.inc", "cells.sp", *files):
            shutil.copy(self.folder / kept, other.folder / kept)
        return other


def ring_sources(points, vdd):
    """points.inc: supply, control voltage and band bits stepping through the points."""
    times, levels = [], {key: [] for key in ("vdd", "vc", "b0", "b1", "b2", "b3", "b4")}
    start = 0.0
    for index, (band, vctrl, supply) in enumerate(points):
        values = {"vdd": supply, "vc": vctrl}
        values.update({f"b{bit}": vdd * ((band >> bit) & 1) for bit in range(5)})
        times.append(start)
        for key, value in values.items():
            levels[key].append(value)
        start += FIRST_DWELL if index == 0 else DWELL

    lines = ["* sequence of points: band, control voltage, supply"]
    for key, source in (("vdd", "vdd vdd 0"), ("vc", "vvc vc_src 0"),
                        *((f"b{bit}", f"vb{bit} b{bit}_src 0") for bit in range(5))):
        pairs = []
        for index, (time, value) in enumerate(zip(times, levels[key])):
            if index:
                pairs.append(f"{time:.4e} {levels[key][index - 1]:.6g}")
                pairs.append(f"{time + 20e-12:.4e} {value:.6g}")
            else:
                pairs.append(f"0 {value:.6g}")
        lines.append(f"{source} pwl({' '.join(pairs)})")
    return "\n".join(lines) + "\n", start


def ring_frequencies(decks, points, temperature, tolerance):
    """Ring frequency at each (band, vctrl, supply) point, Hz, at a charge tolerance."""
    text, stop = ring_sources(points, decks.ctx.vdd)
    (decks.folder / "points.inc").write_text(text)
    decks.run("fit_ring", tstop=stop, trun=temperature, chgtol=tolerance)
    waves = read_table(decks.folder / "ring.txt", ["lane0"])
    t, v = waves["lane0"]
    spice.reached_end(t[-1], stop, f"{decks.folder.name}/fit_ring.sp")
    return point_frequencies(measure.crossings(t, v, 0.5 * decks.ctx.vdd, "rise"), len(points))


def point_frequencies(edges, count):
    """Frequency from the rising edges in the last MEASURED of each point's dwell."""
    edges = np.asarray(edges, dtype=float)
    found = []
    end = 0.0
    for index in range(count):
        end += FIRST_DWELL if index == 0 else DWELL
        inside = edges[(edges > end - MEASURED) & (edges <= end)]
        if inside.size < 2:
            raise ValueError(f"ring point {index}: {inside.size} edges in its window")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return found


def interpolate_bands(measured):
    """A 32-band table from measured {band: f}, linear in period between measured bands."""
    known = sorted(measured)
    if known[0] != 0 or known[-1] != BANDS - 1:
        raise ValueError("the band table needs bands 0 and 31 measured")
    periods = np.interp(np.arange(BANDS), known, [1 / measured[band] for band in known])
    return 1 / periods


def lock_point(f_low, f_high, n):
    """Where N*fref lies between f(vl) and f(vh), as a share of the window."""
    return (n * FREF - f_low) / (f_high - f_low)


def pick_band(f_low, f_high, n):
    """The band whose lock point is nearest the middle of the window, as the search ends."""
    points = [lock_point(low, high, n) for low, high in zip(f_low, f_high)]
    return int(np.argmin([abs(x - 0.5) for x in points]))


def band_frequency(f_low, f_high, f_mid, x):
    """f at x across the window (0 at vl, 1 at vh): the parabola through the three points, or
    the line through the ends without f_mid, as tyrwake_osc has it."""
    if f_mid is None:
        return f_low + (f_high - f_low) * x
    return f_low * (1 - x) * (1 - 2 * x) + 4 * f_mid * x * (1 - x) + f_high * x * (2 * x - 1)


def curve_point(f_low, f_mid, f_high, f, guess):
    """Where the parabola through the three points reaches f, the root nearest the guess."""
    a = 2 * f_low - 4 * f_mid + 2 * f_high
    b = -3 * f_low + 4 * f_mid - f_high
    c = f_low - f
    if abs(a) < 1e-9 * abs(f_high - f_low):
        return -c / b
    roots = np.roots([a, b, c])
    real = roots[np.abs(roots.imag) < 1e-12].real
    if real.size == 0:
        raise ValueError(f"the band's parabola never reaches {f / 1e9:.4f} GHz")
    return float(real[np.argmin(np.abs(real - guess))])


def trim_code(n, kvco):
    """The logic's gain trim: icp in proportion to N/Kvco, codes 14 to 63."""
    code = round(TRIM_CODE_18 * n / 18 * 1e9 / kvco)
    return int(min(max(code, CODE_MIN), CODE_MAX))


@dataclasses.dataclass
class Fit:
    corner: str
    vdd: float
    temperature: float
    rscale: float
    cscale: float
    f_low: list
    f_high: list
    measured_bands: list
    ks: float
    tc: float
    drift: dict
    icpr_bits: list
    icpr_codes: dict
    efficiency: float
    gc: float
    carry: float
    share2: float
    treset: float
    tpre: float
    tdiv: float
    offset: float
    cpu: dict
    dn_scale: float = 1.0
    ioffset: float = 0.0
    pump_start: float = 0.0
    # the pump from power-up (coldstart.fit_powerup); None where the fit did not run it
    powerup: dict | None = None
    # f at vm for each band; without it each band is the line through its two ends
    f_mid: list | None = None

    @property
    def vl(self):
        return LOW * self.vdd

    @property
    def vh(self):
        return HIGH * self.vdd

    def kvco(self, band):
        return (self.f_high[band] - self.f_low[band]) / (self.vh - self.vl)

    def band(self, n):
        return pick_band(self.f_low, self.f_high, n)

    def code(self, n):
        return trim_code(n, self.kvco(self.band(n)))

    def icpr(self, code):
        """Icp*R that the loop sees at a code: measured where run, else by bits."""
        if code in self.icpr_codes:
            static = self.icpr_codes[code]
        else:
            static = self.icpr_bits[0] + sum(self.icpr_bits[bit + 1] for bit in range(6)
                                             if (code >> bit) & 1)
        return static * self.efficiency

    def frequency(self, band, vctrl):
        """The model's ring at a band and control voltage, before Ks and drift."""
        return band_frequency(self.f_low[band], self.f_high[band],
                              None if self.f_mid is None else self.f_mid[band],
                              (vctrl - self.vl) / (self.vh - self.vl))

    def v_lock(self, n, band=None):
        band = self.band(n) if band is None else band
        x = lock_point(self.f_low[band], self.f_high[band], n)
        if self.f_mid is not None:
            x = curve_point(self.f_low[band], self.f_mid[band], self.f_high[band], n * FREF, x)
        return self.vl + x * (self.vh - self.vl)

    @property
    def td(self):
        """Pump pulse to the middle of the hand-over."""
        return self.share2 * (1.5e-9 - self.tpre) + (1 - self.share2) * (3.5e-9 - self.tpre)

    def loop(self, n, cancel=True):
        band = self.band(n)
        code = self.code(n)
        if cancel:
            gain = self.gc * self.icpr(code)
            td, carry = self.td, self.carry
        else:
            gain = self.icpr(round(code * GC_DESIGN))
            td, carry = 0.0, 0.0
        return linear.Loop(r=R_FILTER * self.rscale, c1=C1_FILTER * self.cscale,
                           c2=C2_FILTER * self.cscale, gain_v=gain, n=n,
                           kvco=self.kvco(band), td=td, carry=carry)

    def drift_at(self, temperature):
        """Relative change of the ring's frequency from the fit's temperature: measured at
        the ends of the range, linear in between."""
        for end, change in self.drift.items():
            if abs(temperature - end) < 0.5:
                return change
        return self.tc * (temperature - self.temperature)

    def params(self, n, code=None, phase0=0.0, vinit=None, tc=None):
        """Instance parameters of tyrwake_model for a run at ratio n."""
        code = self.code(n) if code is None else code
        bits = self.icpr_bits
        # The bit weights are scaled so that the run's own code gives its measured Icp*R.
        by_bits = bits[0] + sum(bits[bit + 1] for bit in range(6) if (code >> bit) & 1)
        scale = self.icpr(code) / by_bits if by_bits > 0 else self.efficiency
        values = {"vddn": self.vdd, "vl": self.vl, "vh": self.vh, "ks": self.ks,
                  "tc": self.tc if tc is None else tc, "tcal": self.temperature,
                  "phase0": phase0, "icpr_zero": bits[0] * scale,
                  "gc": self.gc, "share2": self.share2, "carry": self.carry,
                  "r": R_FILTER * self.rscale, "cap1": C1_FILTER * self.cscale,
                  "cap2": C2_FILTER * self.cscale,
                  "vinit": self.v_lock(n) if vinit is None else vinit,
                  "tpre": self.tpre, "treset": self.treset, "twin": T_WIN, "tdiv": self.tdiv,
                  "dn_scale": self.dn_scale, "ioffset": self.ioffset,
                  "tstart": self.pump_start}
        values.update({f"icpr_bit{bit}": bits[bit + 1] * scale for bit in range(6)})
        values.update({f"fl{band}": f for band, f in enumerate(self.f_low)})
        values.update({f"fh{band}": f for band, f in enumerate(self.f_high)})
        values.update({f"fm{band}": 0.0 if self.f_mid is None else self.f_mid[band]
                       for band in range(BANDS)})
        return values


def cpu_seconds():
    """CPU of the runs that this thread has made, in seconds."""
    return spice.cpu_seconds()


def fit_ring(decks, vdd, temperature, bands=(), band_tolerance=None):
    """Band table, Ks and temperature drift from the ring deck; bands are measured as well as
    those that the ratios pick.

    The decks run at the corner's charge tolerance. band_tolerance, when given, sets it for the
    band table alone, and the Ks and drift points then go in a deck of their own.
    """
    vl, vm, vh = LOW * vdd, MIDDLE * vdd, HIGH * vdd
    tight = CHARGE_TOLERANCE.get(decks.ctx.corner, DEFAULT_TOLERANCE)
    loose = tight if band_tolerance is None else band_tolerance
    low, middle, high = {}, {}, {}

    # The tuning curve bends (about 3 MHz off the line through its ends at tt, 70 % across the
    # window), so each band is measured at vm too.
    def pairs(bands):
        return [point for band in bands
                for point in ((band, vl, vdd), (band, vm, vdd), (band, vh, vdd))]

    def keep(bands, found):
        for index, band in enumerate(bands):
            low[band], middle[band], high[band] = found[3 * index:3 * index + 3]

    # the two end bands, which set where the wanted bands lie
    keep([0, BANDS - 1], ring_frequencies(decks, pairs([0, BANDS - 1]), temperature, loose))
    f_low, f_high = interpolate_bands(low), interpolate_bands(high)
    band_20 = pick_band(f_low, f_high, 20)
    band_18 = pick_band(f_low, f_high, 18)
    extra = [(band_20, vh, vdd), (band_20, vh, vdd + 0.01), (band_18, vm, vdd)]
    others = [other for other in TEMPERATURE_RANGE if abs(other - temperature) > 1]

    # Side by side, each deck in its own folder: the bands that the ratios pick, in two decks,
    # one with the Ks and drift points (or a third deck with them); and the drift band at the
    # other end or ends of the temperature range.
    wanted = sorted(({pick_band(f_low, f_high, n) for n in RATIOS} | set(bands)) - set(low))
    first, second = wanted[:len(wanted) // 2], wanted[len(wanted) // 2:]
    apart = loose != tight
    if apart:
        sets = [(pairs(first), temperature, loose), (pairs(second), temperature, loose),
                (extra, temperature, tight)]
    else:
        sets = [(pairs(first), temperature, tight), (pairs(second) + extra, temperature, tight)]
    sets += [([(band_18, vm, vdd)], other, tight) for other in others]
    sets = [(points, at, tolerance) for points, at, tolerance in sets if points]
    found = spice.parallel(*(
        lambda index=index, points=points, at=at, tolerance=tolerance: ring_frequencies(
            decks.beside(f"ring{index}"), points, at, tolerance)
        for index, (points, at, tolerance) in enumerate(sets)))
    if first:
        keep(first, found.pop(0))
    if apart:
        if second:
            keep(second, found.pop(0))
        extra_found = found.pop(0)
    else:
        second_found = found.pop(0)
        keep(second, second_found)
        extra_found = second_found[3 * len(second):]
    at_others = [point[0] for point in found]

    # a later round where the interpolation now picks a band not yet measured
    for _ in range(RING_ROUNDS - 1):
        f_low, f_high = interpolate_bands(low), interpolate_bands(high)
        wanted = sorted({pick_band(f_low, f_high, n) for n in RATIOS} - set(low))
        if not wanted:
            break
        keep(wanted, ring_frequencies(decks, pairs(wanted), temperature, loose))
    f_low, f_high = interpolate_bands(low), interpolate_bands(high)
    f_mid = interpolate_bands(middle)
    ks = (extra_found[1] - extra_found[0]) / 0.01

    # the same band at vm at the other end, or both ends, of the temperature range
    drift = {other: f_other / extra_found[2] - 1 for other, f_other in zip(others, at_others)}
    slopes = [change / (other - temperature) for other, change in drift.items()]
    tc = float(np.mean(slopes))
    return list(f_low), list(f_high), list(f_mid), sorted(low), ks, tc, drift


def fit_pump(decks, codes):
    """Static Icp*R of code 0 (taken as 0), each bit, and the listed codes."""
    wanted = sorted({1, 2, 4, 8, 16, 32} | set(codes))
    text = (MODEL / "fit_pump.sp").read_text()
    text = re.sub(r"(?m)^foreach code .*$", "foreach code " + " ".join(map(str, wanted)), text)
    (decks.folder / "fit_pump.sp").write_text(text)
    found = spice.figures(spice.run("fit_pump.sp", decks.folder))
    values = {}
    for code in wanted:
        key = f"icpr_code{code}"
        if key not in found:
            raise ValueError(f"the pump deck gave no {key}")
        values[code] = found[key]
    bits = [0.0] + [values[1 << bit] for bit in range(6)]
    return bits, values


def start_lag(start_up, start_dn):
    """Time constant of a first-order rise that comes within 1 % of the pump's current when the
    slower of its two sides does, from each side's time to within 1 % after pump_en."""
    for name, value in (("up", start_up), ("dn", start_dn)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"the wake deck gave a start of {value} s for {name}")
    return max(start_up, start_dn) / math.log(100)


def fit_wake(decks, code):
    """The pump's start after a standby at a code, as the time constant of its gain."""
    found = spice.figures(decks.run("fit_wake", code=code))
    missing = [name for name in ("start_up_s", "start_dn_s") if name not in found]
    if missing:
        raise ValueError(f"the wake deck gave no {', '.join(missing)}")
    return start_lag(found["start_up_s"], found["start_dn_s"])


def slot_burst(t, i, starts, width=0.5e-9):
    """Charge in the first half of each slot less the charge just before it."""
    total = 0.0
    for start in starts:
        inside = (t >= start) & (t <= start + width)
        before = (t >= start - width) & (t < start)
        total += np.trapezoid(i[inside], t[inside]) - np.trapezoid(i[before], t[before])
    return total


def share_and_carry(delivered, bypass):
    """g_c and the carried share from the charge reaching the filter in successive cycles.

    The held-back share reaches the filter in later cycles, so with the same pulse every
    cycle the delivered charge grows geometrically to its final value, and the carry is
    the ratio of successive steps. g_c is that final value over the bypass charge.
    """
    delivered = np.asarray(delivered, dtype=float)
    if delivered.size < 3 or not np.all(np.isfinite(delivered)):
        raise ValueError("at least three finite cycles of delivered charge are needed")
    if not (math.isfinite(bypass) and bypass > 0):
        raise ValueError(f"the bypass charge must be positive, got {bypass}")
    steps = np.diff(delivered)
    carry = 0.0
    if np.all(steps > 0.02 * bypass):
        carry = float(np.clip(np.exp(np.mean(np.log(steps[1:] / steps[:-1]))), 0.0, 0.95))
    final = delivered[-1] + (steps[-1] * carry / (1 - carry) if carry > 0 else 0.0)
    return final / bypass, carry


def regular_edges(edges, period, tolerance=0.1):
    """The edges from the first one after which every interval is the period, within tolerance.

    From its uic start the phase generator can give a short first reference pulse or two before
    the halving flop runs regularly, and those edges belong to no whole cycle.
    """
    edges = np.asarray(edges, dtype=float)
    regular = np.abs(np.diff(edges) - period) <= tolerance * period
    first = len(edges) - 1
    while first > 0 and regular[first - 1]:
        first -= 1
    return edges[first:]


def pump_fit(late, zero, early):
    """Charge per second of phase error, dn over up gain and the charge at zero error.

    Each argument is (charge per cycle in C, fdiv lag at the detector in s) of one bypass run:
    fdiv late, the inputs about level, and fdiv early. The up gain is the slope from the level
    run to the late one and the dn gain the slope from the early run to the level one, so the
    charge that reset pulses move at zero error does not enter either gain.
    """
    (q_late, e_late), (q_zero, e_zero), (q_early, e_early) = late, zero, early
    for name, value in (("late", e_late), ("level", e_zero), ("early", e_early)):
        if not math.isfinite(value):
            raise ValueError(f"the {name} run gave no fdiv lag")
    if not e_early < e_zero < e_late:
        raise ValueError(f"fdiv lags of {e_early * 1e12:.1f}, {e_zero * 1e12:.1f} and "
                         f"{e_late * 1e12:.1f} ps are not early, level and late in that order")
    up = (q_late - q_zero) / (e_late - e_zero)
    dn = (q_zero - q_early) / (e_zero - e_early)
    if not (up > 0 and dn > 0):
        raise ValueError(f"the charge path gave a gain of {up:.3g} C/s up and {dn:.3g} C/s dn")
    q0 = q_zero - (up if e_zero > 0 else dn) * e_zero
    return up, dn / up, q0


# Charge tolerance of the charge-path deck. At ff its 4 ps runs stopped on clk500 under the default
# (the ff stop of the loop decks, whose fix this is); 1e-17 keeps the fit within 0.4 % of 2 ps runs.
# The runs now go through at the default, but the charge at zero error then comes out three times
# larger (-0.066 against -0.022 fC), which 24 s of CPU does not pay for (failure note "Settling
# deck at ff at the default charge tolerance").
# The ring deck's Ks and drift points take it too: the ring runs 0.11 % faster at 1e-17 than at
# the default at ff, and Ks, a 0.2 % change of frequency, came out a fifth low at the default.
CHARGE_TOLERANCE = {"ff": 1e-17}
DEFAULT_TOLERANCE = spice.DEFAULT_CHARGE_TOLERANCE

# The model bench's own band table runs at the default tolerance at ff, where 1e-17 triples the
# ring deck's CPU; Kvco, which sets the bandwidth rows, moves by 0.5 % at most. The loop bench's
# agreement fit gives its band table the transistor check's tolerance (the default at every
# corner), so that the 0.11 % does not show as drift between the model and the check.
BAND_TOLERANCE = {"ff": DEFAULT_TOLERANCE}


def fit_charge(decks, code):
    """Reset delay, pump gains, g_c, carry and hand-over split from the charge path."""
    start = decks.run("fit_start", code=code)
    lines = [f".ic v({name})={value:.9g}" for name, value in spice.figures(start).items()
             if "#" not in name and not name.startswith("@")]
    (decks.folder / "start.ic").write_text("\n".join(lines) + "\n")

    names = ["ref", "refp", "fdiv", "up", "dn", "s1", "s2", "s4", "i"]
    half = 0.5 * decks.ctx.vdd

    # Four runs from the same start, each in its own folder, side by side: fdiv late in bypass
    # and with the canceller (which needs five cycles for its carried share, where bypass
    # settles in one), then fdiv about level and fdiv early in bypass.
    settings = {"late": dict(cancel=0, tstop=15e-9), "cancel": dict(cancel=1, tstop=26e-9),
                "zero": dict(cancel=0, tstop=15e-9, rlate=1, rref=1),
                "early": dict(cancel=0, tstop=15e-9, rlate=1, rref=10e3)}

    def charge_run(name, values):
        side = decks.beside(f"charge_{name}", ["start.ic"])
        side.run("fit_charge", code=code,
                 chgtol=CHARGE_TOLERANCE.get(decks.ctx.corner, DEFAULT_TOLERANCE), **values)
        waves = read_table(side.folder / "charge.txt", names)
        spice.reached_end(waves["i"][0][-1], values["tstop"], f"charge_{name}/fit_charge.sp")
        return waves

    waves_of = dict(zip(settings, spice.parallel(
        *(lambda name=name, values=values: charge_run(name, values)
          for name, values in settings.items()))))

    charges, runs = {}, {}
    for cancel, name in ((0, "late"), (1, "cancel")):
        waves = waves_of[name]
        t, i = waves["i"]
        t_ref = regular_edges(measure.crossings(*waves["ref"], half, "rise"), 1 / FREF)
        if t_ref.size < 3:
            raise ValueError(f"the charge deck gave {t_ref.size} reference edges")
        charges[cancel] = np.array([
            np.trapezoid(i[(t >= a - 0.2e-9) & (t < b - 0.2e-9)],
                         t[(t >= a - 0.2e-9) & (t < b - 0.2e-9)])
            for a, b in zip(t_ref[:-1], t_ref[1:])])
        runs[cancel] = (waves, t_ref, t, i)

    waves, t_ref, t, i = runs[0]
    t_fdiv = measure.crossings(*waves["fdiv"], half, "rise")
    t_refp = regular_edges(measure.crossings(*waves["refp"], half, "rise"), 1 / FREF)
    # a reference edge near the end of the run may have its fdiv edge after the end
    offsets = [t_fdiv[np.argmin(abs(t_fdiv - edge))] - edge for edge in t_refp[1:]
               if (abs(t_fdiv - edge) < 0.5 / FREF).any()]
    if not offsets:
        raise ValueError("the charge deck gave no fdiv edge near a reference edge")
    offset = float(np.mean(offsets))
    if not 20e-12 < offset < 400e-12:
        raise ValueError(f"fdiv lags ref by {offset * 1e12:.1f} ps in the charge deck")
    dn_rise = measure.crossings(*waves["dn"], half, "rise")
    dn_fall = measure.crossings(*waves["dn"], half, "fall")
    widths = [dn_fall[dn_fall > edge][0] - edge for edge in dn_rise[1:-1] if (dn_fall > edge).any()]
    treset = float(np.median(widths))
    bypass = float(np.mean(charges[0][1:]))

    waves, t_ref, t, i = runs[1]
    s1 = measure.crossings(*waves["s1"], half, "rise")
    tpre = float(np.median([edge - s1[s1 < edge][-1] for edge in t_ref[1:] if (s1 < edge).any()]))
    settled = t_ref[1] - 0.5e-9
    s2 = measure.crossings(*waves["s2"], half, "rise")
    s4 = measure.crossings(*waves["s4"], half, "rise")
    burst2 = max(slot_burst(t, i, s2[s2 > settled][:-1]), 0.0)
    burst4 = max(slot_burst(t, i, s4[s4 > settled][:-1]), 0.0)
    share2 = burst2 / (burst2 + burst4) if burst2 + burst4 > 0 else 0.0

    gc, carry = share_and_carry(charges[1][1:], bypass)

    # bypass runs with the detector's inputs level and with fdiv leading
    sides = {}
    for side in ("zero", "early"):
        side_waves = waves_of[side]
        t_side, i_side = side_waves["i"]
        refs = regular_edges(measure.crossings(*side_waves["ref"], half, "rise"), 1 / FREF)
        per_cycle = [np.trapezoid(i_side[(t_side >= a - 0.2e-9) & (t_side < b - 0.2e-9)],
                                  t_side[(t_side >= a - 0.2e-9) & (t_side < b - 0.2e-9)])
                     for a, b in zip(refs[:-1], refs[1:])]
        t_refp = measure.crossings(*side_waves["refp"], half, "rise")
        t_fd = measure.crossings(*side_waves["fdiv"], half, "rise")
        lags = [t_fd[np.argmin(abs(t_fd - edge))] - edge for edge in t_refp[1:]
                if (abs(t_fd - edge) < 0.5 / FREF).any()]
        if len(per_cycle) < 2 or not lags:
            raise ValueError(f"the {side} charge run gave {len(per_cycle)} cycles and "
                             f"{len(lags)} fdiv edges near a reference edge")
        sides[side] = (float(np.mean(per_cycle[1:])), float(np.mean(lags)))
    slope, dn_scale, q0 = pump_fit((bypass, offset), sides["zero"], sides["early"])
    return {"offset": offset, "treset": treset, "bypass": bypass, "tpre": tpre, "gc": gc,
            "carry": carry, "share2": share2, "slope": slope, "dn_scale": dn_scale, "q0": q0}


def fit_divider(decks):
    found = spice.figures(decks.run("fit_divider"))
    if "tdiv" not in found:
        raise ValueError("the divider deck gave no tdiv")
    return found["tdiv"]


def fit(ctx, bands=(), code=None, band_tolerance=None):
    """Measure the blocks at the context's corner and fit the model.

    bands are measured in the ring's table beside those that the ratios pick, and the charge
    path runs at code, by default the trim code at N = 20. band_tolerance is the charge tolerance
    of the ring's band table (see fit_ring), by default the corner's.
    """
    decks = Decks(ctx)
    corner = spice.corners()[ctx.corner]
    temperature = float(corner["temp"])
    cpu = {}

    def timed(task, *args):
        before = cpu_seconds()
        return task(*args), cpu_seconds() - before

    # the ring's band table beside the divider, then the pump's codes beside the charge path,
    # each side in its own folder
    (ring, cpu["ring"]), (tdiv, cpu["divider"]) = spice.parallel(
        lambda: timed(fit_ring, decks, ctx.vdd, temperature, bands, band_tolerance),
        lambda: timed(fit_divider, decks.beside("divider")))
    f_low, f_high, f_mid, measured, ks, tc, drift = ring

    kvcos = {n: (f_high[pick_band(f_low, f_high, n)] - f_low[pick_band(f_low, f_high, n)])
             / ((HIGH - LOW) * ctx.vdd) for n in RATIOS}
    codes = {n: trim_code(n, kvcos[n]) for n in RATIOS}
    bypass_codes = {round(value * GC_DESIGN) for value in codes.values()}
    charge_code = codes[20] if code is None else code

    # the pump's start after a standby follows its static codes in the same folder
    def pump_decks(side):
        wanted = set(codes.values()) | bypass_codes | {charge_code}
        return fit_pump(side, wanted), fit_wake(side, codes[20]), coldstart.fit_powerup(side)

    (((bits, code_values), pump_start, powerup), cpu["pump"]), (charge, cpu["charge"]) = spice.parallel(
        lambda: timed(pump_decks, decks.beside("pump")),
        lambda: timed(fit_charge, decks, charge_code))

    static = code_values[charge_code]
    efficiency = charge["slope"] * R_FILTER * ctx.params["rscale"] / static
    return Fit(corner=ctx.corner, vdd=ctx.vdd, temperature=temperature,
               rscale=ctx.params["rscale"], cscale=ctx.params["cscale"],
               f_low=f_low, f_high=f_high, measured_bands=measured, ks=ks, tc=tc, drift=drift,
               icpr_bits=bits, icpr_codes=code_values, efficiency=efficiency,
               gc=charge["gc"], carry=charge["carry"], share2=charge["share2"],
               treset=charge["treset"], tpre=charge["tpre"], tdiv=tdiv,
               offset=charge["offset"], cpu=cpu, dn_scale=charge["dn_scale"],
               ioffset=charge["q0"] * FREF, pump_start=pump_start, f_mid=f_mid,
               powerup=powerup)


# The calibrated oscillator stands for ring and divider together, so its divider takes the least
# delay of the model's digital buffer.
BEHAVIOURAL_TDIV = 1e-12


def fit_step(ctx, band, code, vctrl, f_lock, kvco):
    """A fit for one band and trim code, for the noise bench's loop at its calibrated point.

    The oscillator comes from the bench's own calibration and only the charge-path decks run.
    Ring gain away from the band, the band table, Ks and drift are not measured.
    """
    decks = Decks(ctx)
    before = cpu_seconds()
    charge = fit_charge(decks, code)
    cpu = cpu_seconds() - before
    temperature = float(spice.corners()[ctx.corner]["temp"])
    return calibrated_fit(ctx.corner, ctx.vdd, temperature, ctx.params, band, code, vctrl,
                          f_lock, kvco, charge, {"charge": cpu})


def calibrated_fit(corner, vdd, temperature, params, band, code, vctrl, f_lock, kvco, charge,
                   cpu=None):
    """A Fit whose oscillator is a line of slope kvco through f_lock at vctrl in every band.

    That is the behavioural oscillator of the loop bench's settling run. The pump's Icp*R at the
    code is the charge-path deck's up gain (the slope from its level run to its late one) times
    R, which is what short pulses deliver, so the pulse efficiency is 1 and the bits share it in
    binary weight.
    """
    if not (kvco > 0 and f_lock > 0 and code > 0):
        raise ValueError(f"kvco {kvco}, f_lock {f_lock} and code {code} must be positive")
    if not (charge["offset"] > 0 and charge["bypass"] > 0):
        raise ValueError(f"the charge path gave offset {charge['offset']} and bypass "
                         f"charge {charge['bypass']}")
    vl, vh = LOW * vdd, HIGH * vdd
    f_low = [f_lock - kvco * (vctrl - vl)] * BANDS
    f_high = [f_lock + kvco * (vh - vctrl)] * BANDS
    r = R_FILTER * params["rscale"]
    icpr = charge["slope"] * r
    bits = [0.0] + [icpr * (1 << bit) / code for bit in range(6)]
    return Fit(corner=corner, vdd=vdd, temperature=temperature,
               rscale=params["rscale"], cscale=params["cscale"],
               f_low=f_low, f_high=f_high, measured_bands=[band], ks=0.0, tc=0.0, drift={},
               icpr_bits=bits, icpr_codes={code: icpr}, efficiency=1.0,
               gc=charge["gc"], carry=charge["carry"], share2=charge["share2"],
               treset=charge["treset"], tpre=charge["tpre"], tdiv=BEHAVIOURAL_TDIV,
               offset=charge["offset"], cpu=cpu or {}, dn_scale=charge["dn_scale"],
               ioffset=charge["q0"] * FREF)


# runs of the model

def model_line(values):
    """The tyrwake_model instance line of the run decks, with its parameters."""
    ports = ("clk500 cancel_req bias_en ring_en pump_en preset0 preset1 band0 band1 band2 band3 "
             "band4 icp0 icp1 icp2 icp3 icp4 icp5 n0 n1 n2 n3 lane0 lane1 lane2 lane3 lane4 "
             "lane5 lane6 lane7 ref fdiv vctrl in_window above below out_high out_low cancel_on "
             "vdd 0")
    pairs = [f"{name}={value:.9g}" for name, value in values.items()]
    lines = [f"xpll {ports} tyrwake_model"]
    lines += ["+ " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "\n".join(lines) + "\n"


def level_source(name, level, vdd, change=None):
    """A control input through 1 kOhm; change=(time, level) adds one 20 ps edge."""
    if change is None:
        shape = f"{level * vdd:.6g}"
    else:
        time, after = change
        shape = (f"pwl(0 {level * vdd:.6g} {time:.6e} {level * vdd:.6g} "
                 f"{time + 20e-12:.6e} {after * vdd:.6g})")
    return f"v{name} {name}_src 0 {shape}\nr{name} {name}_src {name} 1k\n"


def run_model(fit, folder, n, code, band, t_stop, phase0, vinit, cancel_at=0.0, wake=False,
              supply=None, temperature=None, ripple=False):
    """One run of tyrwake_model; returns ref and fdiv edges, in_window and vctrl."""
    folder = spice.prepare(folder)
    compile_models(folder)
    shutil.copy(MODEL / "tyrwake_model.sp", folder / "tyrwake_model.sp")
    vdd = fit.vdd
    lines = [f"tyrwake model run, N = {n}", ".include tyrwake_model.sp",
             f".temp {fit.temperature if temperature is None else temperature:.6g}", "",
             "* supply and clk500 through 1 kOhm with 20 ps edges",
             f"vdd vdd 0 {vdd if supply is None else supply:.6g}" + (
                 f" sin({vdd:.6g} {RIPPLE_PP / 2:.6g} {RIPPLE_HZ:.6g})" if ripple else ""),
             f"vclk clk_src 0 pulse(0 {vdd:.6g} 0.2n 20p 20p 0.98n 2n)",
             "rclk clk_src clk500 1k", ""]
    lines.append("* controls")
    controls = ""
    if wake:
        controls += level_source("bias_en", 1, vdd)
        controls += level_source("ring_en", 0, vdd, (PRESET_TIME, 1))
        controls += level_source("pump_en", 0, vdd, (PRESET_TIME, 1))
        controls += level_source("preset0", 0, vdd)
        controls += level_source("preset1", 1, vdd, (PRESET_TIME, 0))
    else:
        for name in ("bias_en", "ring_en", "pump_en"):
            controls += level_source(name, 1, vdd)
        controls += level_source("preset0", 0, vdd) + level_source("preset1", 0, vdd)
    if cancel_at is None:
        controls += level_source("cancel_req", 0, vdd)
    elif cancel_at > 0:
        controls += level_source("cancel_req", 0, vdd, (cancel_at, 1))
    else:
        controls += level_source("cancel_req", 1, vdd)
    for bit in range(5):
        controls += level_source(f"band{bit}", (band >> bit) & 1, vdd)
    for bit in range(6):
        controls += level_source(f"icp{bit}", (code >> bit) & 1, vdd)
    for bit in range(4):
        controls += level_source(f"n{bit}", ((n - 16) >> bit) & 1, vdd)
    lines.append(controls)
    tc = None
    if temperature is not None and abs(temperature - fit.temperature) > 0.5:
        tc = fit.drift_at(temperature) / (temperature - fit.temperature)
    values = fit.params(n, code=code, phase0=phase0, vinit=vinit, tc=tc)
    lines.append(model_line(values))
    lines += [".control", f"tran 1p {t_stop:.6e} 0 50p",
              "wrdata run.txt v(ref) v(fdiv) v(in_window) v(vctrl)",
              "echo run_complete", ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    spice.run("run.sp", folder)
    waves = read_table(folder / "run.txt", ["ref", "fdiv", "in_window", "vctrl"])
    spice.reached_end(waves["ref"][0][-1], t_stop, f"{folder.name}/run.sp")
    half = 0.5 * vdd
    t_ref = measure.crossings(*waves["ref"], half, "rise")
    t_fdiv = measure.crossings(*waves["fdiv"], half, "rise")
    return t_ref, t_fdiv, waves["in_window"], waves["vctrl"]


def first_ref_edge(fit):
    """Time of the first ref edge at the port: clk500's 0.55 vdd crossing, the bridges and t_pre."""
    return 0.2e-9 + 0.55 * 20e-12 + 3e-12 + fit.tpre + 10e-12


def step_phase0(fit, step):
    """Divided phase at time 0 that puts the first fdiv edge step after the first ref edge."""
    return 1 - FREF * (first_ref_edge(fit) + step - fit.tdiv - 11e-12)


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


def step_sequence(fit, folder, n=20, step=STEP, cycles=60, band=None, code=None, cancel=True,
                  vinit=None, cancel_after=None):
    """The model's phase error (ps) over the first cycles after a phase step.

    The loop starts from vinit (by default the band's lock voltage) on vctrl and C1, with
    fdiv step late at the first reference edge, as the transistor loop deck starts. With
    cancel_after, the loop starts in bypass and cancel_req rises that long after the first
    reference edge.
    """
    band = fit.band(n) if band is None else band
    code = fit.code(n) if code is None else code
    vinit = fit.v_lock(n, band) if vinit is None else vinit
    t_stop = (cycles + 2) / FREF
    if cancel_after is not None:
        cancel_at = first_ref_edge(fit) + cancel_after
    else:
        cancel_at = 0.0 if cancel else None
    t_ref, t_fdiv, _, _ = run_model(fit, folder, n, code, band, t_stop, step_phase0(fit, step),
                                    vinit, cancel_at=cancel_at)
    errors = phase_error_sequence(t_ref, t_fdiv)
    if errors.size < cycles:
        raise ValueError(f"the model run gave {errors.size} cycles, fewer than {cycles}")
    return errors[:cycles]


def agreement_pct(model_ps, transistor_ps, cycles=60):
    """RMS difference of the two phase error sequences over the first cycles, as a share
    of the transistor sequence's RMS."""
    model_ps = np.asarray(model_ps, dtype=float)
    transistor_ps = np.asarray(transistor_ps, dtype=float)
    if model_ps.ndim != 1 or transistor_ps.ndim != 1:
        raise ValueError("phase error sequences must be one-dimensional")
    if model_ps.size < cycles or transistor_ps.size < cycles:
        raise ValueError(f"each sequence needs {cycles} cycles, got {model_ps.size} and "
                         f"{transistor_ps.size}")
    model_ps, transistor_ps = model_ps[:cycles], transistor_ps[:cycles]
    if not (np.all(np.isfinite(model_ps)) and np.all(np.isfinite(transistor_ps))):
        raise ValueError("a phase error sequence holds a NaN or infinite value")
    scale = np.sqrt(np.mean(transistor_ps ** 2))
    if scale == 0:
        raise ValueError("the transistor sequence is zero, so no share can be taken")
    return 100 * np.sqrt(np.mean((model_ps - transistor_ps) ** 2)) / scale


def lock_time(t_ref, in_window, cycles=LOCK_CYCLES, after=0.0):
    """The reference edge at which in_window has been high for cycles edges in a row."""
    t, v = in_window
    high = 0.5 * float(np.max(v))
    run = 0
    for edge in t_ref[t_ref > after]:
        if np.interp(edge, t, v) > high:
            run += 1
            if run == cycles:
                return float(edge)
        else:
            run = 0
    return float("nan")


def wake(fit, folder, n, phase, supply=None, temperature=None, cancel_at=None):
    """Wake at ratio n with the kept codes, the ring's divided phase at `phase` cycles.

    The loop closes in bypass after the 20 ns preset. cancel_at, when given, asks for the
    canceller then, as the logic does one cycle after lock. Returns the lock time and the
    frequency error over the last ten cycles before 1 us.
    """
    band, code = fit.band(n), fit.code(n)
    bypass_code = round(code * GC_DESIGN)
    t_ref, t_fdiv, window, vctrl = run_model(fit, folder, n, bypass_code, band, WAKE_STOP, phase,
                                             MIDDLE * fit.vdd, cancel_at=cancel_at, wake=True,
                                             supply=supply, temperature=temperature)
    locked = lock_time(t_ref, window, after=PRESET_TIME)
    ppm = measure.freq_error_ppm(t_fdiv, t_ref[t_ref < WAKE_STOP - 1e-9], 1)
    return locked, ppm, float(vctrl[1][-1])


def supply_transient_pp_ps(fit, folder, n, periods=1.1):
    """Peak-to-peak phase error over the last ripple period of a locked run with the
    supply ripple on, canceller on."""
    # The start's error dies within about 0.5 us (125 reference cycles at ff), so the run
    # leaves it a tenth of a period (1 us) before the measured period.
    band, code = fit.band(n), fit.code(n)
    t_stop = periods / RIPPLE_HZ
    t_ref, t_fdiv, _, _ = run_model(fit, folder, n, code, band, t_stop, step_phase0(fit, 0.0),
                                    fit.v_lock(n, band), ripple=True)
    errors = phase_error_sequence(t_ref, t_fdiv)
    last = int(FREF / RIPPLE_HZ)
    if errors.size < last:
        raise ValueError("the ripple run is shorter than one ripple period")
    return float(np.ptp(errors[-last:]))


# figures

def supply_pp_ps(loop, ks, ripple_pp=RIPPLE_PP, f_ripple=RIPPLE_HZ):
    """Peak-to-peak output jitter from supply ripple through Ks, closed loop."""
    amplitude = ripple_pp / 2
    free = abs(ks) * amplitude / f_ripple             # open-loop phase, rad
    closed = free / abs(1 + linear.open_loop(loop, f_ripple))
    return 2 * closed / (2 * np.pi * loop.n * loop.fref) * 1e12


def linear_figures(fit):
    rows = {}
    for n in RATIOS:
        loop = fit.loop(n)
        rows[n] = {"bw": linear.bandwidth(loop), "peaking": linear.peaking_db(loop),
                   "margin": linear.phase_margin(loop),
                   "bypass_margin": linear.phase_margin(fit.loop(n, cancel=False)),
                   "supply": supply_pp_ps(loop, fit.ks)}
    return rows


def drift_cases(fit):
    """Design review finding 9: lock point of each kept band at the other ends of supply
    and temperature, against the monitor taps there."""
    cases = {}
    supplies = [v for v in SUPPLY_RANGE if abs(v - fit.vdd) > 1e-3]
    temperatures = [t for t in TEMPERATURE_RANGE if abs(t - fit.temperature) > 1]
    for supply in supplies + [fit.vdd]:
        for temperature in temperatures + [fit.temperature]:
            if supply == fit.vdd and temperature == fit.temperature:
                continue
            worst = None
            for n in RATIOS:
                band = fit.band(n)
                f = n * FREF
                change = fit.ks * (supply - fit.vdd) + f * fit.drift_at(temperature)
                vctrl = fit.v_lock(n) - change / fit.kvco(band)
                margin = min(vctrl - MONITOR_LOW * supply, MONITOR_HIGH * supply - vctrl)
                if worst is None or margin < worst[0]:
                    worst = (margin, n, change)
            cases[(supply, temperature)] = worst
    return cases


def tolerance_pct(fit):
    """The least drift of the ring, up or down, that a kept band holds before a monitor tap."""
    least = float("inf")
    for n in RATIOS:
        kvco = fit.kvco(fit.band(n))
        v = fit.v_lock(n)
        room = min(v - MONITOR_LOW * fit.vdd, MONITOR_HIGH * fit.vdd - v)
        least = min(least, 100 * kvco * room / (n * FREF))
    return least


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n", type=int, default=20, help="ratio of the step confirmation")
    args = parser.parse_args(argv)

    ctx = spice.Context("model", args.corner, blocks=CELLS)
    for cell in CELLS:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", ctx.netlist):
            print(f"error: cell {cell} is missing", file=sys.stderr)
            return 1

    start = cpu_seconds()
    try:
        compile_models(ctx.folder)
        fitted = fit(ctx, band_tolerance=BAND_TOLERANCE.get(ctx.corner))
        print_fit(fitted)
        rows = linear_figures(fitted)
        runs = ctx.folder / "runs"
        before = cpu_seconds()

        # The model runs below are independent of each other and go side by side, each in a
        # folder of its own: the step confirmation of the linear figures; wake with the kept
        # codes in bypass at two ratios and two starting phases; supply ripple at the ratio
        # with the largest linear figure; finding 9, the worst drift case, woken there; and the
        # logic's cold starts from power-up around the Verilog loop (tyrwake/coldstart.py).
        n = args.n
        worst_supply_n = max(rows, key=lambda ratio: rows[ratio]["supply"])
        cases = drift_cases(fitted)
        (drift_supply, drift_temperature), (margin, drift_n, _) = min(
            cases.items(), key=lambda item: item[1][0])
        starts = [(ratio, phase) for ratio in (16, 20) for phase in (0.0, 0.5)]
        sequence, supply_transient, drift_run, cold, *wake_runs = spice.parallel(
            lambda: step_sequence(fitted, runs / "step", n),
            lambda: supply_transient_pp_ps(fitted, runs / "supply", worst_supply_n),
            lambda: wake(fitted, runs / "drift", drift_n, 0.5, drift_supply, drift_temperature),
            lambda: coldstart.run(fitted, runs / "cold"),
            *(lambda ratio=ratio, phase=phase: wake(fitted, runs / f"wake_{ratio}_{phase}",
                                                    ratio, phase)
              for ratio, phase in starts))
        t, error = linear.phase_step(fitted.loop(n), STEP, t_stop=(len(sequence) + 2) / FREF)
        reference = linear.cycle_samples(fitted.loop(n), t, error)[1][:len(sequence)] * 1e12
        step_difference = agreement_pct(sequence, reference)

        wakes = [(ratio, phase) + found[:2] for (ratio, phase), found in zip(starts, wake_runs)]
        if any(math.isnan(locked) for *_, locked, _ in wakes):
            raise ValueError("a wake run never locked")
        # the slowest wake again, with the canceller asked for one cycle after its lock
        ratio, phase, slowest, _ = max(wakes, key=lambda row: row[2])
        _, wake_ppm, _ = wake(fitted, runs / "wake_canceller", ratio, phase,
                              cancel_at=slowest + 1 / FREF)
        drift_lock, _, drift_vctrl = drift_run
        # The logic drops lock after 256 cycles beyond a monitor tap, which this run has not.
        drift_held = (not math.isnan(drift_lock)
                      and MONITOR_LOW * drift_supply < drift_vctrl < MONITOR_HIGH * drift_supply)
        model_cpu = cpu_seconds() - before
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("# ratio  band  code  kvco GHz/V  bw MHz  peaking dB  margin deg  bypass margin deg"
          "  supply ps")
    for ratio, row in rows.items():
        print(f"# {ratio}  {fitted.band(ratio):2d}  {fitted.code(ratio):2d}  "
              f"{fitted.kvco(fitted.band(ratio)) / 1e9:.3f}  {row['bw'] / 1e6:.2f}  "
              f"{row['peaking']:.2f}  {row['margin']:.1f}  {row['bypass_margin']:.1f}  "
              f"{row['supply']:.2f}")
    for ratio, phase, locked, ppm in wakes:
        print(f"# wake N = {ratio}, phase {phase}, bypass: lock at {locked * 1e9:.1f} ns, "
              f"{ppm:.2f} ppm at 1 us")
    print(f"# slowest wake again with the canceller from lock: {wake_ppm:.2f} ppm at 1 us")
    for (supply, temperature), (case_margin, case_n, change) in sorted(cases.items()):
        print(f"# drift to {supply:.3f} V, {temperature:.0f} C: ring moves {change / 1e6:+.1f} MHz, "
              f"least room to a monitor tap {case_margin * 1e3:+.1f} mV (N = {case_n})")
    print(f"# drift wake at {drift_supply:.3f} V, {drift_temperature:.0f} C, N = {drift_n}: "
          f"in_window lock at {drift_lock * 1e9:.1f} ns, vctrl {drift_vctrl:.3f} V at 1 us "
          f"against monitor taps {MONITOR_LOW * drift_supply:.3f} and "
          f"{MONITOR_HIGH * drift_supply:.3f} V")

    for line in coldstart.report(cold, fitted.powerup):
        print(line)

    locks = [locked for _, _, locked, _ in wakes]
    print(f"bw_min_mhz = {min(row['bw'] for row in rows.values()) / 1e6:.4g}")
    print(f"bw_max_mhz = {max(row['bw'] for row in rows.values()) / 1e6:.4g}")
    print(f"peaking_db = {max(row['peaking'] for row in rows.values()):.4g}")
    print(f"margin_min_deg = {min(row['margin'] for row in rows.values()):.4g}")
    print(f"bypass_margin_min_deg = {min(row['bypass_margin'] for row in rows.values()):.4g}")
    print(f"step_difference_pct = {step_difference:.4g}")
    print(f"wake_ns = {max(locks) * 1e9:.4g}")
    print(f"wake_ppm = {abs(wake_ppm):.4g}")
    print(f"supply_pp_ps = {max(row['supply'] for row in rows.values()):.4g}")
    print(f"supply_transient_pp_ps = {supply_transient:.4g}")
    print(f"drift_tolerance_pct = {tolerance_pct(fitted):.4g}")
    print(f"drift_room_mv = {margin * 1e3:.4g}")
    print(f"drift_wake_held = {int(drift_held)}")
    print(f"cpu_fit_s = {sum(fitted.cpu.values()):.4g}")
    print(f"cpu_model_s = {model_cpu:.4g}")
    print(f"cpu_s = {cpu_seconds() - start:.4g}")
    return 0


def print_fit(fitted):
    print(f"# fit at {fitted.corner}: measured bands {fitted.measured_bands}")
    print(f"# ks {fitted.ks / 1e9:.3f} GHz/V, tc {fitted.tc * 1e6:.1f} ppm/K, drift "
          + ", ".join(f"{100 * change:+.2f} % at {t:.0f} C" for t, change in fitted.drift.items()))
    print(f"# Icp*R bits " + " ".join(f"{value:.4f}" for value in fitted.icpr_bits[1:])
          + ", codes " + " ".join(f"{code}:{value:.4f}" for code, value in
                                  sorted(fitted.icpr_codes.items())))
    print(f"# pulse efficiency {fitted.efficiency:.3f} at {fitted.offset * 1e12:.1f} ps, "
          f"dn over up {fitted.dn_scale:.3f}, charge at zero error "
          f"{fitted.ioffset / FREF * 1e15:.3f} fC, g_c {fitted.gc:.3f}, carry {fitted.carry:.3f}, "
          f"share in S2 {fitted.share2:.3f}, pump start {fitted.pump_start * 1e9:.3f} ns")
    print(f"# reset {fitted.treset * 1e12:.1f} ps, t_pre {fitted.tpre * 1e12:.1f} ps, "
          f"divider delay {fitted.tdiv * 1e12:.1f} ps, transfer delay {fitted.td * 1e9:.2f} ns")
    for name, seconds in fitted.cpu.items():
        print(f"# cpu {name} {seconds:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
