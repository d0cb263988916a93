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


def white_level(f, s, at=WHITE_ABOVE):
    """White level of a noise spectrum at the bottom of its white region."""
    return float(resample(f, s, np.array([at]))[0])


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


# plausibility of the measured figures

BOLTZMANN = 1.380649e-23
# the rail's measured sensitivity must lie within this factor of what its gain per ampere gives
RAIL_FACTOR = 2.0


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number, got {value:.4g}")
    return value


def rail_sensitivity(kvco, di_dv):
    """Phase change per charge into the rail (rad/C) that the oscillator's gains imply.

    A constant current dI into the rail acts as a move of vctrl by dI/(dI_rail/dvctrl), so
    it moves the frequency by kvco*dI/(dI_rail/dvctrl). The phase grows at 2*pi times that,
    which is the cycle mean of h times dI.
    """
    return 2 * math.pi * _positive("Kvco", kvco) / _positive("dI_rail/dvctrl", di_dv)


def check_rail(h_mean, kvco, di_dv, factor=RAIL_FACTOR):
    """The implied rail sensitivity; ValueError unless h_mean lies within factor of it."""
    expected = rail_sensitivity(kvco, di_dv)
    try:
        h_mean = float(h_mean)
    except (TypeError, ValueError):
        raise ValueError(f"the rail's sensitivity is not a number: {h_mean!r}") from None
    if not math.isfinite(h_mean):
        raise ValueError("the rail's sensitivity is not finite")
    if not expected / factor <= h_mean <= expected * factor:
        raise ValueError(f"the rail's sensitivity from the kicks, {h_mean * 1e-15:.4g} rad/fC, "
                         f"is not within a factor of {factor:g} of {expected * 1e-15:.4g} rad/fC, "
                         f"which Kvco {kvco / 1e9:.4g} GHz/V and the rail's "
                         f"{di_dv * 1e6:.4g} uA/V give")
    return expected


def thermal_floor(current, vdd, temperature_c):
    """Least white noise current (A^2/Hz) of a path carrying current with vdd across it.

    Any device path that carries a current I with at most vdd across it conducts at least
    I/vdd, as a resistor, a triode channel (g_d0 >= I/Vds) or a saturated one (gm >= 2I/Vov)
    does, so its channel or resistor noise is at least 4kT*gamma*I/vdd with gamma >= 2/3. The
    floor takes 2kT*I/vdd, a margin of 4/3 under that.
    """
    current = _positive("the current", current)
    vdd = _positive("vdd", vdd)
    kelvin = _positive("the temperature in K", float(temperature_c) + 273.15)
    return 2 * BOLTZMANN * kelvin * current / vdd


def resistor_floor(resistance, temperature_c):
    """Half a resistor's own noise current, 2kT/R in A^2/Hz."""
    return thermal_floor(1.0 / _positive("the resistance", resistance), 1.0, temperature_c)


def check_floor(name, level, floor):
    """ValueError unless a white noise current level (A^2/Hz) lies at or over its floor."""
    floor = _positive(f"the floor of {name}", floor)
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise ValueError(f"the noise current of {name} is not a number: {level!r}") from None
    if not math.isfinite(level):
        raise ValueError(f"the noise current of {name} is not finite")
    if not level >= floor:
        raise ValueError(f"the white noise current of {name}, {level:.3g} A^2/Hz, is under "
                         f"the floor of {floor:.3g} A^2/Hz that its current allows")
    return level / floor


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


def read_raw(path):
    """Vector names and a points-by-vectors array from an ngspice ASCII raw file of real data."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    head, found, values = text.partition("\nValues:\n")
    if not found or "\nVariables:\n" not in head:
        raise ValueError(f"{path}: not an ASCII raw file")
    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line
                  and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    rows = [line.split() for line in head.split("\nVariables:\n", 1)[1].splitlines()
            if line.strip()]
    names = [row[1] for row in rows]
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, {count} declared")
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if np.any(table[:, 0] != np.arange(points)):
        raise ValueError(f"{path}: the point numbers are out of order")
    return names, _finite(f"{path}: values", table[:, 1:])


def noise_components(path, above=WHITE_ABOVE):
    """Each device family's share of a noise run's white output power, largest first.

    path is an ASCII raw file of the spectrum plot of a .noise analysis run with a summary
    count, which holds a density vector for every device (onoise_DEVICE) and for each of its
    noise sources (onoise_DEVICE_SOURCE), as root densities. The shares are taken at the
    sweep's first point at or above the frequency above, the bottom of the white region. A
    family is the device lines whose names differ only in a trailing number (Nq1 and Nq2), and
    an m=k line counts once. Returns the floor's frequency, the total power there and rows of
    (family, lines, largest source, share).
    """
    names, table = read_raw(path)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise ValueError(f"{path}: no frequency or onoise_spectrum vector")
    f = table[:, names.index("frequency")]
    total = table[:, names.index("onoise_spectrum")] ** 2
    inside = f >= above * (1 - 1e-9)
    if not inside.any():
        raise ValueError(f"{path}: the sweep stops below {above:.3g} Hz")
    point = int(np.flatnonzero(inside)[0])
    vectors = [name[len("onoise_"):] for name in names
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    power = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            power.setdefault(name[len("onoise_"):], []).append(table[point, index] ** 2)
    # a device's total vector is the name that others extend by _SOURCE
    devices = sorted({name for name in vectors if any(other.startswith(name + "_")
                                                      for other in vectors)})
    families = {}
    for device in devices:
        sources = {}
        for name, values in power.items():
            if name.startswith(device + "_") and not any(
                    longer != device and longer.startswith(device + "_")
                    and name.startswith(longer + "_") for longer in devices):
                sources[name[len(device) + 1:]] = sources.get(name[len(device) + 1:], 0.0) \
                    + sum(values)
        family = device.split(".", 1)[-1].rstrip("0123456789")
        entry = families.setdefault(family, {"power": 0.0, "devices": 0, "sources": {}})
        entry["power"] += sum(power[device])
        entry["devices"] += 1
        for source, value in sources.items():
            entry["sources"][source] = entry["sources"].get(source, 0.0) + value
    counted = sum(entry["power"] for entry in families.values())
    if not total[point] > 0 or abs(counted / total[point] - 1) > 0.01:
        raise ValueError(f"{path}: the devices sum to {counted:.4g}, the total is "
                         f"{total[point]:.4g}")
    rows = [(family, entry["devices"],
             max(entry["sources"], key=entry["sources"].get) if entry["sources"] else "",
             entry["power"] / total[point]) for family, entry in families.items()]
    return float(f[point]), float(total[point]), sorted(rows, key=lambda row: -row[3])
