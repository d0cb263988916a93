"""Phase noise budget: impulse sensitivity, device noise and the loop's transfer functions."""

import math
import pathlib

import numpy as np

from . import linear

BAND = (10e3, 100e6)
# points of the integration grid, log-spaced over the band
GRID_POINTS = 2001
# the white floor of a noise current is its lowest value above this frequency
WHITE_ABOVE = 100e6


def _finite(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    if positive and np.any(values <= 0):
        raise ValueError(f"{name} must be positive")
    return values


def _spectrum(f, s):
    f = _finite("the frequency axis", f, positive=True)
    s = _finite("the spectrum", s)
    if f.shape != s.shape[-1:]:
        raise ValueError(f"{f.size} frequencies against {s.shape[-1]} spectrum points")
    if np.any(np.diff(f) <= 0):
        raise ValueError("the frequency axis must rise")
    if np.any(s < 0):
        raise ValueError("a power spectrum cannot be negative")
    return f, s


def resample(f, s, grid):
    """s(f) on grid, interpolated in log-log; the grid must lie inside f."""
    f, s = _spectrum(f, s)
    grid = np.asarray(grid, dtype=float)
    if grid.min() < f[0] * (1 - 1e-9) or grid.max() > f[-1] * (1 + 1e-9):
        raise ValueError(f"the spectrum covers {f[0]:.3g} to {f[-1]:.3g} Hz, "
                         f"not {grid.min():.3g} to {grid.max():.3g} Hz")
    logs = np.log(np.maximum(s, 1e-300))
    if s.ndim == 1:
        return np.exp(np.interp(np.log(grid), np.log(f), logs))
    return np.array([np.exp(np.interp(np.log(grid), np.log(f), row)) for row in logs])


def band_grid(band=BAND, points=GRID_POINTS):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def jitter_rms(f, s_phi, f0, band=BAND):
    """RMS jitter in seconds of a one-sided phase noise spectrum s_phi (rad^2/Hz) over band."""
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"the carrier must be a positive frequency, got {f0}")
    grid = band_grid(band)
    s = resample(f, s_phi, grid)
    return math.sqrt(np.trapezoid(s, grid)) / (2 * math.pi * f0)


def white_floor(f, s, above=WHITE_ABOVE):
    """White level of a noise spectrum: its lowest value above a frequency."""
    f, s = _spectrum(f, s)
    inside = f >= above
    if not inside.any():
        raise ValueError(f"the spectrum stops at {f[-1]:.3g} Hz, below {above:.3g} Hz")
    return float(np.min(s[inside]))


# impulse sensitivity from charge kicks

def shifts_after_kicks(kicks, t_ref, t_kicked, period, settle=2.0):
    """Mean edge shift (s) of the kicked run against the unkicked one after each kick.

    kicks are the kick times; t_ref and t_kicked the same output edges of the two runs. The
    shift after a kick is the mean over the edges from settle periods after it to the next kick
    (or the end); the first entry is the shift before the first kick.
    """
    kicks = _finite("the kick times", kicks)
    t_ref = _finite("the unkicked edges", t_ref)
    t_kicked = _finite("the kicked edges", t_kicked)
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("the kick times must rise")
    count = min(t_ref.size, t_kicked.size)
    if abs(t_ref.size - t_kicked.size) > 1:
        raise ValueError(f"{t_ref.size} unkicked edges against {t_kicked.size} kicked ones")
    difference = t_kicked[:count] - t_ref[:count]
    if np.any(np.abs(difference) > 0.4 * period):
        raise ValueError("a kicked edge moved by more than 0.4 period; the kicks are too large "
                         "or the runs do not start alike")
    times = t_ref[:count]
    ends = np.append(kicks[1:], np.inf)
    windows = [(kicks[0] - settle * period, kicks[0])]
    windows += [(kick + settle * period, end) for kick, end in zip(kicks, ends)]
    shifts = []
    for number, (start, end) in enumerate(windows):
        inside = (times > start) & (times < end)
        if not inside.any():
            raise ValueError(f"no output edge in the window after kick {number - 1}")
        shifts.append(float(np.mean(difference[inside])))
    return np.array(shifts)


def isf_samples(kicks, t_node, t_ref, t_kicked, charge, frequency, settle=2.0):
    """Phase of each kick in the node's cycle and the phase change per charge (rad/C) at it.

    charge is one value or one for each kick. t_node are the kicked node's rising edges in
    the kicked run; a kick's phase is its time after the last of them, as a share of the
    period. A later output edge is a phase lag, so it gives a negative sensitivity.
    """
    kicks = _finite("the kick times", kicks)
    charge = np.broadcast_to(_finite("the kick charge", charge), kicks.shape)
    if np.any(charge == 0):
        raise ValueError("a kick charge of zero gives no sensitivity")
    period = 1 / frequency
    shifts = shifts_after_kicks(kicks, t_ref, t_kicked, period, settle)
    steps = np.diff(shifts)
    t_node = _finite("the node's edges", t_node)
    phases = []
    for kick in kicks:
        before = t_node[t_node <= kick]
        if before.size == 0:
            raise ValueError(f"no edge of the kicked node before the kick at {kick:.4g} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases), -2 * math.pi * frequency * steps / charge


def on_cycle(x, y, points=512):
    """Periodic samples y(x), x in cycles, on an even grid of one cycle (y's rows are phases)."""
    x = _finite("the phases", x) % 1.0
    y = _finite("the samples", y)
    if x.size != y.shape[0]:
        raise ValueError(f"{x.size} phases against {y.shape[0]} samples")
    if x.size < 4:
        raise ValueError("at least four phases of the cycle are needed")
    grid = (np.arange(points) + 0.5) / points
    order = np.argsort(x)
    if y.ndim == 1:
        return grid, np.interp(grid, x[order], y[order], period=1.0)
    return grid, np.array([np.interp(grid, x[order], row[order], period=1.0) for row in y.T]).T


def isf_stats(x, h):
    """RMS and mean of a periodic sensitivity over its cycle."""
    _, values = on_cycle(x, h)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def oscillator_noise(f, x_isf, h, x_noise, f_noise, s_noise, nodes=1):
    """Free-running phase noise (rad^2/Hz, one-sided) of nodes alike.

    h (rad/C) is the node's sensitivity at phases x_isf; s_noise[j] the noise current
    (A^2/Hz) into the node, frozen at phase x_noise[j], on f_noise. The white part
    integrates h^2 times the white floor over the cycle; the flicker part takes the square
    of the cycle mean of h times the flicker amplitude, which is how the DC part of the
    sensitivity turns 1/f current into 1/f^3 phase noise.
    """
    f = _finite("the offset frequencies", f, positive=True)
    s_noise = np.atleast_2d(_finite("the noise currents", s_noise))
    x_noise = _finite("the noise phases", x_noise)
    if s_noise.shape[0] != x_noise.size:
        raise ValueError(f"{s_noise.shape[0]} noise spectra against {x_noise.size} phases")
    floors = np.array([white_floor(f_noise, row) for row in s_noise])
    flicker = np.maximum(resample(f_noise, s_noise, f) - floors[:, None], 0.0)

    grid, h_grid = on_cycle(x_isf, h)
    _, floor_grid = on_cycle(x_noise, floors)
    _, amplitude_grid = on_cycle(x_noise, np.sqrt(flicker))
    white = np.mean(h_grid ** 2 * floor_grid)
    upconverted = np.mean(h_grid[:, None] * amplitude_grid, axis=0) ** 2
    return nodes * (white + upconverted) / (2 * math.pi * f) ** 2


# loop transfer functions

def error_transfer(loop, f):
    """|1/(1+G)|^2: the oscillator's own phase noise at the output, high-passed."""
    return np.abs(1 / (1 + linear.open_loop(loop, f))) ** 2


def reference_transfer(loop, f):
    """|G/(1+G)|^2: phase noise at the detector's input, low-passed, per N^2."""
    g = linear.open_loop(loop, f)
    return np.abs(g / (1 + g)) ** 2


def current_to_phase(loop, f, gc=1.0):
    """|phase out / current noise at the pump's output|^2 in rad^2/A^2.

    A noise current at the pump output reaches the filter like the pump's own charge, a share
    g_c and the canceller's carry, and the filter's voltage moves the oscillator, so the
    loop high-passes it as it does the oscillator's noise.
    """
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    held = (1 - loop.carry) / (1 - loop.carry * np.exp(-s / loop.fref))
    vco = np.abs(gc * held * linear.filter_impedance(loop, f)) * loop.kvco / f
    return vco ** 2 * error_transfer(loop, f)


def filter_to_phase(loop, f):
    """The same for a noise current into vctrl behind the canceller (the filter's own)."""
    f = np.asarray(f, dtype=float)
    return (np.abs(linear.filter_impedance(loop, f)) * loop.kvco / f) ** 2 * error_transfer(loop, f)


def flat_for_jitter(jitter, f0, band=BAND):
    """A white phase noise level that integrates to jitter (s) over band."""
    return (2 * math.pi * f0 * jitter) ** 2 / (band[1] - band[0])


def shaped_for_jitter(jitter, f0, f, shape, band=BAND):
    """shape scaled so that it integrates to jitter over band."""
    unit = jitter_rms(f, shape, f0, band)
    if not unit > 0:
        raise ValueError("the shape integrates to zero")
    return np.asarray(shape) * (jitter / unit) ** 2


# files

def read_spectrum(path):
    """A noise spectrum from `wrdata FILE onoise_spectrum`: frequency and A^2/Hz (or V^2/Hz).

    ngspice writes the root spectral density, so it is squared here.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError(f"{path}: expected two columns and at least two rows")
    f, density = table[:, 0], table[:, -1]
    _finite(f"{path}: frequency", f, positive=True)
    _finite(f"{path}: density", density)
    if np.any(density < 0):
        raise ValueError(f"{path}: a negative root spectral density")
    return _spectrum(f, density ** 2)


def write_spectra(path, f, spectra, header=""):
    """Phase noise by source, one column each, for the plot."""
    names = list(spectra)
    table = np.column_stack([f] + [spectra[name] for name in names])
    lines = [f"# {line}" for line in header.splitlines()] if header else []
    lines.append("# f_hz " + " ".join(names))
    lines += [" ".join(f"{value:.6e}" for value in row) for row in table]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_spectra(path):
    """{source: (f, s_phi)} from write_spectra's file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    names = None
    for line in path.read_text().splitlines():
        if line.startswith("# f_hz "):
            names = line.split()[2:]
    if not names:
        raise ValueError(f"{path}: no column header")
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != len(names) + 1 or table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(names)} sources")
    f = table[:, 0]
    return {name: _spectrum(f, table[:, index + 1]) for index, name in enumerate(names)}
