"""Figures from ngspice waveforms: crossings, lock errors, spurs and band coverage."""

import math
import pathlib
import warnings

import numpy as np


def _times(values, label):
    """A finite, strictly increasing 1-D array of times."""
    times = np.asarray(values, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{label} must be one-dimensional")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{label} holds a NaN or infinite value")
    if times.size > 1 and not np.all(np.diff(times) > 0):
        index = int(np.argmin(np.diff(times) > 0))
        raise ValueError(f"{label} is not increasing at index {index + 1} "
                         f"({times[index]:.6g} then {times[index + 1]:.6g})")
    return times


def _series(t, v):
    """Time and value arrays of one waveform, checked."""
    v = np.asarray(v, dtype=float)
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but value has {v.size}")
    if t.size < 2:
        raise ValueError(f"a waveform needs at least 2 points, got {t.size}")
    if not np.all(np.isfinite(v)):
        raise ValueError("value holds a NaN or infinite point")
    return _times(t, "time"), v


def _positive(value, label):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be a positive number, got {value}")
    return value


def _count(value, label):
    if isinstance(value, bool) or int(value) != value or value < 1:
        raise ValueError(f"{label} must be a whole number of at least 1, got {value}")
    return int(value)


def worst(values, sense):
    """The largest (sense "max") or smallest (sense "min") of values."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise ValueError("no values to pick the worst from")
    if not np.all(np.isfinite(array)):
        raise ValueError("a NaN or infinite value among the values")
    return float(array.max() if sense == "max" else array.min())


# ngspice wrdata files

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _first_bad_line(lines, skipped):
    """Describe the first row that np.loadtxt refused, by its line number."""
    width = None
    for number, line in enumerate(lines, start=skipped + 1):
        tokens = line.split()
        if not tokens:
            continue
        for token in tokens:
            if not _is_number(token):
                return f"line {number}: {token!r} is not a number"
        if width is None:
            width = len(tokens)
        elif len(tokens) != width:
            return (f"line {number} has {len(tokens)} columns where earlier lines have "
                    f"{width} (a truncated row?)")
    return "the rows could not be read as numbers"


def read_wrdata(path, names, single_scale=None):
    """Read a file from ngspice `wrdata FILE v(a) v(b) ...` into {name: (t, v)}.

    ngspice writes a time column before every vector ('time a time b'), or
    a single time column under `set wr_singlescale` ('time a b'). With
    single_scale None the layout follows from the column count and is
    confirmed by the time columns. A header row from `set wr_vecnames`
    is skipped.
    """
    path = pathlib.Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names):
        raise ValueError(f"repeated vector names in {names}")
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = path.read_text(errors="replace").splitlines()
    first = next((number for number, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise ValueError(f"{path}: the file is empty")
    tokens = lines[first].split()
    header = None
    skipped = 0
    if tokens[0].lower() == "time" and not any(_is_number(token) for token in tokens):
        header = tokens
        skipped = first + 1
        lines = lines[skipped:]

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(lines, dtype=float, comments=None, ndmin=2)
    except ValueError:
        raise ValueError(f"{path}: {_first_bad_line(lines, skipped)}") from None
    if table.size == 0:
        raise ValueError(f"{path}: the file holds no data rows")
    rows, columns = table.shape
    if header is not None and len(header) != columns:
        raise ValueError(f"{path}: the header names {len(header)} columns "
                         f"but the rows hold {columns}")
    if rows < 2:
        raise ValueError(f"{path}: only {rows} data row")
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise ValueError(f"{path}: NaN or infinite value at data row {row + 1}, "
                         f"column {column + 1}")

    count = len(names)
    if single_scale is None:
        if columns == 2 * count:
            single_scale = False
        elif columns == count + 1:
            single_scale = True
        else:
            raise ValueError(f"{path}: {columns} columns fit neither {count} time/value "
                             f"pairs nor one time column and {count} vectors")
    expected = count + 1 if single_scale else 2 * count
    if columns != expected:
        raise ValueError(f"{path}: {columns} columns, expected {expected} for {count} "
                         f"vectors {'on one time column' if single_scale else 'in pairs'}")

    # confirm the layout by the time columns
    if single_scale:
        time_columns = [0] * count
        value_columns = list(range(1, count + 1))
        for column in value_columns:
            if count > 1 and np.array_equal(table[:, column], table[:, 0]):
                raise ValueError(f"{path}: column {column + 1} repeats the time column, "
                                 f"so the file holds time/value pairs, not {count} vectors")
    else:
        time_columns = list(range(0, 2 * count, 2))
        value_columns = list(range(1, 2 * count, 2))
        for column in time_columns[1:]:
            if not np.array_equal(table[:, column], table[:, 0]):
                raise ValueError(f"{path}: column {column + 1} differs from the time column, "
                                 f"so the file is not {count} time/value pairs")

    result = {}
    for name, time_column, value_column in zip(names, time_columns, value_columns):
        t = table[:, time_column]
        steps = np.diff(t)
        if not np.all(steps > 0):
            row = int(np.argmin(steps > 0)) + 2
            raise ValueError(f"{path}: time of {name} is not increasing at data row {row} "
                             f"({t[row - 2]:.9g} then {t[row - 1]:.9g})")
        result[name] = (t.copy(), table[:, value_column].copy())
    return result


# crossings and lock figures

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, interpolated linearly between points.

    A point exactly at the level counts as above it, so a trace that
    touches the level gives a rise and a fall at the same time.
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    t, v = _series(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")

    above = v >= level
    change = above[1:] != above[:-1]
    if edge == "rise":
        change &= above[1:]
    elif edge == "fall":
        change &= ~above[1:]
    index = np.nonzero(change)[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors_ps(t_ref, t_fdiv, cycles=10):
    """Signed t(fdiv) - t(ref) in ps at each of the last `cycles` reference edges.

    Positive means fdiv lags ref. Each reference edge takes the one fdiv
    edge within half a reference period of it, and no fdiv edge may serve
    two reference edges.
    """
    cycles = _count(cycles, "cycles")
    t_ref = _times(t_ref, "reference edges")
    t_fdiv = _times(t_fdiv, "fdiv edges")
    if t_ref.size < cycles:
        raise ValueError(f"{t_ref.size} reference edges, fewer than the {cycles} cycles asked")
    if t_ref.size < 2:
        raise ValueError("at least 2 reference edges are needed for the reference period")
    period = float(np.median(np.diff(t_ref[-(cycles + 1):])))

    errors = []
    used = set()
    for edge in t_ref[-cycles:]:
        offsets = t_fdiv - edge
        near = np.nonzero(np.abs(offsets) <= period / 2)[0]
        if near.size == 0:
            nearest = float(np.min(np.abs(offsets))) if offsets.size else float("inf")
            raise ValueError(f"no fdiv edge within half a reference period of the reference "
                             f"edge at {edge:.6g} s (nearest {nearest * 1e12:.1f} ps away)")
        if near.size > 1:
            raise ValueError(f"ambiguous pairing: {near.size} fdiv edges within half a "
                             f"reference period of the reference edge at {edge:.6g} s")
        if near[0] in used:
            raise ValueError(f"ambiguous pairing: the fdiv edge at {t_fdiv[near[0]]:.6g} s "
                             f"lies within half a period of two reference edges")
        used.add(near[0])
        errors.append(offsets[near[0]] * 1e12)
    return np.array(errors)


def phase_error_ps(t_ref, t_fdiv, cycles=10):
    """Largest |t(fdiv) - t(ref)| in ps over the last `cycles` reference edges."""
    return worst(np.abs(phase_errors_ps(t_ref, t_fdiv, cycles)), "max")


def freq_error_ppm(t_out, t_ref, ratio, cycles=10):
    """Signed output frequency error in ppm against ratio * f_ref over the last `cycles` cycles."""
    cycles = _count(cycles, "cycles")
    ratio = _positive(ratio, "ratio")
    t_out = _times(t_out, "output crossings")
    t_ref = _times(t_ref, "reference edges")
    if t_ref.size < cycles + 1:
        raise ValueError(f"{t_ref.size} reference edges, but {cycles} cycles need {cycles + 1}")

    start, stop = t_ref[-(cycles + 1)], t_ref[-1]
    f_ref = cycles / (stop - start)
    inside = t_out[(t_out >= start) & (t_out <= stop)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} output crossings inside the last {cycles} reference "
                         f"cycles; at least 2 are needed")
    f_out = (inside.size - 1) / (inside[-1] - inside[0])
    return (f_out / (ratio * f_ref) - 1) * 1e6


def count_errors(t_out, t_div, ratio):
    """Output edges counted between each pair of divider edges, less the ratio.

    An output edge at the same time as the later divider edge counts in
    that interval.
    """
    ratio = _count(ratio, "ratio")
    t_out = _times(t_out, "output crossings")
    t_div = _times(t_div, "divider edges")
    if t_div.size < 2:
        raise ValueError(f"{t_div.size} divider edges, at least 2 are needed for a count")
    if t_out.size == 0 or t_out[0] > t_div[0] or t_out[-1] < t_div[-1]:
        raise ValueError("the output crossings do not span the divider edges")
    passed = np.searchsorted(t_out, t_div, side="right")
    return np.diff(passed) - ratio


def correction_ok(errors_ps, drift_ps):
    """1 when the loop corrects the phase error against the open-loop drift, else 0.

    errors_ps are the phase errors at successive reference edges of a closed-loop run, and
    drift_ps is how far the error moves each cycle with the pump off, at the same preset. What
    the loop itself did by the last edge is the error less where the drift alone would have
    taken it. That correction must oppose the starting error by at least a quarter of it, and the
    error must end smaller than it started. A loop of the wrong sign pushes the error away from
    zero, so its correction has the starting error's sign, whatever the drift.
    """
    errors = np.asarray(errors_ps, dtype=float).ravel()
    if errors.size < 2:
        raise ValueError(f"{errors.size} phase errors, at least 2 are needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a NaN or infinite phase error")
    drift = float(drift_ps)
    if not math.isfinite(drift):
        raise ValueError(f"the drift must be finite, got {drift}")
    start = errors[0]
    correction = errors[-1] - start - drift * (errors.size - 1)
    opposes = start != 0 and -correction * np.sign(start) >= abs(start) / 4
    falling = abs(errors[-1]) < abs(start)
    return int(opposes and falling)


def loop_correction_ps(errors_ps, drift_ps):
    """What the loop moved the phase error by the last edge, net of the open-loop drift."""
    errors = np.asarray(errors_ps, dtype=float).ravel()
    return float(errors[-1] - errors[0] - float(drift_ps) * (errors.size - 1))


# fundamentals and spurs

def _window(first, last, f0, t_start, cycles, overrun=0.0):
    """Start time and count of whole periods of f0 inside [first, last].

    An explicit window may reach `overrun` beyond either end.
    """
    period = 1 / f0
    slack = 1e-9 * period + overrun
    if cycles is not None:
        cycles = _count(cycles, "cycles")
    if t_start is None:
        if cycles is None:
            cycles = int(math.floor((last - first) / period + 1e-9))
        t_start = last - cycles * period
    else:
        t_start = float(t_start)
        if cycles is None:
            cycles = int(math.floor((last - t_start) / period + 1e-9))
    if cycles < 1:
        raise ValueError(f"the span holds less than one whole period of {f0:.6g} Hz")
    if t_start < first - slack or t_start + cycles * period > last + slack:
        raise ValueError(f"{cycles} periods from {t_start:.6g} s run outside the data "
                         f"({first:.6g} to {last:.6g} s)")
    return t_start, cycles


def _cell_means(t, v, bounds):
    """Mean of the piecewise-linear trace over each cell between bounds."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    index = np.clip(np.searchsorted(t, bounds, side="right") - 1, 0, t.size - 2)
    offset = bounds - t[index]
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    integral = area[index] + v[index] * offset + 0.5 * slope * offset ** 2
    return np.diff(integral) / np.diff(bounds)


def fundamental(t, v, f0, t_start=None, cycles=None, points_per_period=1024, detrend=False,
                harmonic=1):
    """Peak amplitude of the harmonic * f0 component of v over a whole number of periods of f0.

    The window is `cycles` periods of f0 from t_start. Without t_start it
    ends at the last point, and without cycles it takes every whole period.
    With detrend a straight line is fitted together with the waveform that
    repeats at f0, so a loop that still drifts does not leak its ramp into
    the figure.
    """
    t, v = _series(t, v)
    f0 = _positive(f0, "f0")
    points = _count(points_per_period, "points_per_period")
    harmonic = _count(harmonic, "harmonic")
    if 2 * harmonic >= points:
        raise ValueError(f"harmonic {harmonic} needs more than {points} points a period")
    start, cycles = _window(t[0], t[-1], f0, t_start, cycles)

    # Resample to cell means rather than point values, so a narrow step
    # between grid points still carries its whole area into the DFT.
    total = points * cycles
    bounds = np.linspace(0.0, cycles / f0, total + 1)
    bounds[-1] = min(bounds[-1], t[-1] - start)
    samples = _cell_means(t - start, v - np.mean(v), bounds)
    samples -= samples.mean()

    position = (np.arange(total) + 0.5) / total
    if detrend:
        # Fit the line together with a waveform of any shape repeating at f0,
        # so that only the ramp's part that no such waveform holds sets the
        # slope. A line fitted with one sinusoid would take a share of every
        # other harmonic, and the larger of the 250 and 500 MHz lines would
        # leak into the smaller through it.
        if cycles < 2:
            raise ValueError("detrend needs at least 2 whole periods")
        ramp = position - 0.5
        folded = ramp.reshape(cycles, points)
        apart = (folded - folded.mean(axis=0)).ravel()
        samples = samples - np.dot(samples, apart) / np.dot(apart, apart) * ramp

    bin_phase = 2 * np.pi * harmonic * cycles * position
    real = np.dot(samples, np.cos(bin_phase))
    imaginary = np.dot(samples, np.sin(bin_phase))
    amplitude = 2 * math.hypot(real, imaginary) / total

    # undo the cell average's sinc droop
    shrink = math.pi * harmonic / points
    return amplitude * shrink / math.sin(shrink)


def _decibels(ratio, label, frequency="the reference frequency"):
    if ratio <= 0:
        raise ValueError(f"{label} has no component at {frequency}")
    return 20 * math.log10(ratio)


def spur_dbc(t, vctrl, kvco_hz_per_v, fref, t_start=None, cycles=None, detrend=False,
             harmonic=1):
    """Sideband at harmonic * fref in dBc from vctrl's line at that frequency.

    The window is counted in periods of fref whatever the harmonic.
    """
    kvco = abs(float(kvco_hz_per_v))
    if not math.isfinite(kvco) or kvco == 0:
        raise ValueError(f"kvco_hz_per_v must be a nonzero number, got {kvco_hz_per_v}")
    fref = _positive(fref, "fref")
    harmonic = _count(harmonic, "harmonic")
    ripple = fundamental(t, vctrl, fref, t_start, cycles, detrend=detrend, harmonic=harmonic)
    frequency = "the reference frequency" if harmonic == 1 else f"{harmonic} times fref"
    return _decibels(kvco * ripple / (2 * harmonic * fref), "vctrl", frequency)


def spur_from_crossings_dbc(t_out, fref, f_out=None, t_start=None, cycles=None, detrend=False):
    """Reference sideband in dBc from the phase modulation of output crossings.

    With detrend the fit also takes a steady change of frequency (a square
    term in time), the counterpart of a ramp on vctrl.
    """
    fref = _positive(fref, "fref")
    t_out = _times(t_out, "output crossings")
    if t_out.size < 3:
        raise ValueError(f"{t_out.size} output crossings, at least 3 are needed")
    # The trace runs up to one output period past its outer crossings, so
    # a window set from the trace's own span may pass them by that much.
    spacing = float(np.median(np.diff(t_out)))
    start, cycles = _window(t_out[0], t_out[-1], fref, t_start, cycles, overrun=spacing)
    stop = start + cycles / fref
    slack = 1e-9 / fref
    edges = t_out[(t_out >= start - slack) & (t_out < stop - slack)]
    if edges.size < 4:
        raise ValueError(f"{edges.size} output crossings in {cycles} reference cycles, "
                         f"too few for a fit")

    intervals = np.diff(edges)
    typical = np.median(intervals)
    if np.any(intervals < 0.5 * typical) or np.any(intervals > 1.5 * typical):
        raise ValueError("output crossing intervals vary by more than half a period, "
                         "so a crossing is missing or doubled")

    # Fit the line and the fref sinusoid together, because a line fitted
    # first takes part of the sinusoid with it over a short window.
    index = np.arange(edges.size, dtype=float)
    elapsed = edges - edges[0]
    angle = 2 * np.pi * fref * (edges - start)
    sinusoid = [np.cos(angle), np.sin(angle)]
    drift = [(index / index[-1]) ** 2] if detrend else []
    if f_out is None:
        design = np.column_stack([np.ones_like(index), index] + drift + sinusoid)
        solution = np.linalg.lstsq(design, elapsed, rcond=None)[0]
        f_out = 1 / solution[1]
    else:
        f_out = _positive(f_out, "f_out")
        design = np.column_stack([np.ones_like(index)] + drift + sinusoid)
        solution = np.linalg.lstsq(design, elapsed - index / f_out, rcond=None)[0]
    deviation = solution[-2:]
    phase = 2 * np.pi * f_out * math.hypot(*deviation)
    return _decibels(phase / 2, "the output phase")


# oscillator bands

def band_figures(f_low, f_high, lo=4.0e9, hi=5.0e9):
    """(fmin, fmax, overlap_pct) of bands indexed by code, each given at vl and vh.

    overlap_pct is the least overlap of codes k and k+1, as a percentage
    of the narrower band, over pairs where either band reaches [lo, hi].
    A gap gives a negative percentage.
    """
    if len(f_low) != len(f_high):
        raise ValueError(f"{len(f_low)} frequencies at vl but {len(f_high)} at vh")
    if len(f_low) < 2:
        raise ValueError("at least 2 bands are needed")
    ends = []
    for code, pair in enumerate(zip(f_low, f_high)):
        for value in pair:
            if value is None or not math.isfinite(float(value)) or float(value) <= 0:
                raise ValueError(f"band {code} has a missing or non-positive frequency {value}")
        low, high = sorted(float(value) for value in pair)
        if high == low:
            raise ValueError(f"band {code} has zero width at {low:.6g} Hz")
        ends.append((low, high))

    overlaps = []
    for code in range(len(ends) - 1):
        (low_a, high_a), (low_b, high_b) = ends[code], ends[code + 1]
        if not any(low <= hi and high >= lo for low, high in ends[code:code + 2]):
            continue
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps.append(100 * shared / narrower)
    if not overlaps:
        raise ValueError(f"no band reaches {lo:.6g} to {hi:.6g} Hz")

    fmin = worst([low for low, _ in ends], "min")
    fmax = worst([high for _, high in ends], "max")
    return fmin, fmax, worst(overlaps, "min")
