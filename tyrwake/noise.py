"""Noise bench: random jitter estimated from the ring's sensitivity, device noise and the loop."""

import argparse
import math
import re
import sys
import time

import numpy as np

from . import calibrate, linear, measure, model, spice
from . import noise_budget as budget
from .block import split_cells

CELLS = ["bias", "windelay", "phasegen", "pfd", "pump", "canceller", "filter", "ring", "bandbank",
         "buffer", "tapload"]
BENCH = spice.ROOT / "bench"
RATIO = 20
FREF = 250e6
TARGET = RATIO * FREF

# Kicks: one every three periods, each a 20th of a period later in the cycle than the last.
# Their sign alternates, so that the mean sensitivity does not walk the later kicks' phases
# away from an even spread.
KICKS = 20
KICK_EVERY = 3
# the ring's period has settled to within 0.1 ps by the first kick
FIRST_KICK = 0.6e-9
KICK_WIDTH = 4e-12
STAGE_CHARGE = 1e-15
# The rail carries 800 fF, so its kicks are larger to move the edges well clear of the
# runs' numerical noise.
RAIL_CHARGE = 5e-15
# 2 ps (100 points a period) halves the CPU of 1 ps
STEP = 2e-12
# output edges this many periods after a kick are left out while the amplitude recovers
SETTLE = 1.5

# The rail's gain runs: vctrl this far either side of the calibrated value, the first part of
# each run left out while the rail settles, then whole periods of p0 for the mean current.
# Four periods after 0.5 ns give Kvco within 0.1 % and the rail's gain within 0.02 % of eight
# periods after 1 ns, at tt and ff, for 43 % less of each run.
RAIL_STEP = 0.02
RAIL_SETTLE = 0.5e-9
RAIL_PERIODS = 4

# p0's edges are taken at the middle of its own swing after the start, since it swings to the
# ring's rail (0.32 to 0.38 V), where vdd/2 sits at the top of the edge
SWING_AFTER = 1.0e-9

FROZEN_POINTS = 16
# the frozen point whose rail noise is split by device
PARTS_POINT = 0
PARTS_SHOWN = 6
STAGE_NODES = 8
WAVES = ["lane0", "p0", "p1", "p2", "p3", "p4", "p5", "p6", "p7", "rail"]
HELD = {"p0": "vh0", "p1": "vh1", "p2": "vh2", "p3": "vh3", "p4": "vh4", "p5": "vh5",
        "p6": "vh6", "p7": "vh7", "rail": "vhrail", "rail_ring": "vhring"}
SWEEP = "dec 10 1k 10g"
NOISE_NAMES = {"stage": "a stage node", "rail": "the rail source", "pump": "the pump",
               "filter": "the filter"}
# the white part of SWEEP, on its grid
PARTS_SWEEP = "dec 10 100meg 10g"

# Figures of the architecture's noise and power budget for what is not simulated here: the eight
# phase buffers, and the divider's edge with the reference path (phasegen).
BUFFERS_BUDGET = 0.5e-12
REFERENCE_BUDGET = 0.5e-12


def probe_ring(text, split=False, feed=False):
    """The ring cell as ring_probe, with its internal rail node as a last port.

    With split, the cell is ring_split and has two rail ports: rail for the devices whose drain
    is on the rail (its source), and rail_ring for every device that draws from it. The frozen
    points hold both at one voltage, so that the rail source's noise is read apart from the
    inverters' own. With feed, the cell is ring_feed, whose ports rail_source and rail are the
    same cut the other way round: rail_source for the devices whose drain is on the rail, rail
    for everything else on it, the rail capacitor too, so a 0 V source between them reads the
    rail source's own current.
    """
    header = re.search(r"(?im)^\.subckt\s+ring\s+([^\n]*)$", text)
    if not header:
        raise ValueError("the netlist holds no ring cell")
    body = text[header.end():]
    if not re.search(r"(?im)^[a-z][^\n]*\srail\s", body):
        raise ValueError("the ring cell has no node named rail")
    if split and feed:
        raise ValueError("a ring cell is cut one way at a time")
    name, ports = "ring_probe", "rail"
    if split:
        name, ports = "ring_split", "rail rail_ring"
    if feed:
        name, ports = "ring_feed", "rail_source rail"
    if split or feed:
        lines = []
        for line in body.split("\n"):
            tokens = line.split()
            if tokens and tokens[0][0] in "Nn" and len(tokens) > 4:
                if split and tokens[1] != "rail":
                    tokens[2:5] = ["rail_ring" if node == "rail" else node for node in tokens[2:5]]
                    line = " ".join(tokens)
                elif feed and tokens[1] == "rail":
                    tokens[1] = "rail_source"
                    line = " ".join(tokens)
            lines.append(line)
        body = "\n".join(lines)
    if feed and not re.search(r"(?im)^n\S*\s+rail_source\s", body):
        raise ValueError("no device of the ring cell has its drain on the rail")
    text = text[:header.start()] + f".subckt {name} {header.group(1).strip()} {ports}" + body
    return re.sub(r"(?im)^\.ends\s+ring\s*$", f".ends {name}", text)


def lay(ctx, name):
    """A run folder under the bench's, with the corner header, the cells and ring_probe."""
    folder = spice.prepare(ctx.folder / name)
    cells = split_cells(ctx.netlist)
    (folder / "ip").mkdir(exist_ok=True)
    for cell, text in cells.items():
        (folder / "ip" / f"{cell}.sp").write_text(text)
    (folder / "ip" / "ring_probe.sp").write_text(probe_ring(cells["ring"]))
    (folder / "ip" / "ring_split.sp").write_text(probe_ring(cells["ring"], split=True))
    (folder / "ip" / "ring_feed.sp").write_text(probe_ring(cells["ring"], feed=True))
    (folder / "corner.inc").write_text(ctx.header)
    return folder


def kick_source(node, times, charges, width=KICK_WIDTH):
    """A current source of triangular pulses into node, each of its own charge."""
    points = ["0 0"]
    for t, charge in zip(times, np.broadcast_to(charges, np.shape(times))):
        height = 2 * charge / width
        points.append(f"{t - width / 2:.6e} 0 {t:.6e} {height:.6e} {t + width / 2:.6e} 0")
    return f"ikick 0 {node} pwl(\n" + "\n".join(f"+ {line}" for line in points) + ")\n"


def kick_times(frequency):
    period = 1 / frequency
    kicks = FIRST_KICK + np.arange(KICKS) * (KICK_EVERY + 1 / KICKS) * period
    return kicks, kicks[-1] + (KICK_EVERY + 0.5) * period


def kick_charges(charge):
    return charge * (-1.0) ** np.arange(KICKS)


def oscillator_run(folder, band, vctrl, node, charge, frequency):
    """One run of bench/noise_isf.sp; its waveforms by name."""
    kicks, stop = kick_times(frequency)
    (folder / "kick.inc").write_text(kick_source(node, kicks, kick_charges(charge)))
    text = calibrate.set_params((BENCH / "noise_isf.sp").read_text(),
                                {"band": band, "vctrl": vctrl, "stop": stop, "step": STEP})
    (folder / "isf_run.sp").write_text(text)
    spice.run("isf_run.sp", folder)
    waves = model.read_table(folder / "isf.txt", WAVES)
    spice.reached_end(waves["lane0"][0][-1], stop, f"{folder.name}/isf_run.sp")
    return waves


def run_frequency(waves, vdd):
    edges = measure.crossings(*waves["lane0"], vdd / 2, "rise")
    edges = edges[edges > FIRST_KICK]
    if edges.size < 10:
        raise ValueError(f"the unkicked run gave {edges.size} output edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def rail_run(folder, band, vctrl, vdd):
    """Frequency and the rail source's mean current (A) of one run of bench/noise_rail.sp."""
    stop = RAIL_SETTLE + (RAIL_PERIODS + 2) / TARGET
    text = calibrate.set_params((BENCH / "noise_rail.sp").read_text(),
                                {"band": band, "vctrl": vctrl, "stop": stop, "step": STEP})
    (folder / "rail_run.sp").write_text(text)
    spice.run("rail_run.sp", folder)
    waves = model.read_table(folder / "rail.txt", ["lane0", "p0", "i(vfeed)"])
    spice.reached_end(waves["lane0"][0][-1], stop, f"{folder.name}/rail_run.sp")
    return rail_figures(waves, vdd)


def swing_middle(t, v, after=0.0):
    """Middle of a node's swing after a time: the ring's phases swing to the rail, not to vdd."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    part = v[t > after]
    if part.size < 2 or not np.all(np.isfinite(part)) or part.max() - part.min() <= 0:
        raise ValueError(f"the node has no swing after {after * 1e9:.2f} ns")
    return 0.5 * (part.max() + part.min())


def rail_figures(waves, vdd, settle=RAIL_SETTLE):
    """Frequency of lane0 and the mean of i(vfeed) over whole periods of p0 after settle."""
    edges = measure.crossings(*waves["lane0"], vdd / 2, "rise")
    edges = edges[edges > settle]
    rises = measure.crossings(*waves["p0"], swing_middle(*waves["p0"], settle), "rise")
    rises = rises[rises > settle]
    if edges.size < 4 or rises.size < 4:
        raise ValueError(f"the rail run gave {edges.size} output and {rises.size} p0 edges "
                         f"after {settle * 1e9:.2f} ns")
    t, current = waves["i(vfeed)"]
    start, end = rises[0], rises[-1]
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, current)
    mean = np.trapezoid(values, times) / (end - start)
    if not (math.isfinite(mean) and mean > 0):
        raise ValueError(f"the rail source's mean current is {mean:.4g} A")
    return (edges.size - 1) / (edges[-1] - edges[0]), mean


def rail_gain(folder_low, folder_high, band, vctrl, vdd):
    """Kvco (Hz/V), dI_rail/dvctrl (A/V) and the rail current at vctrl, from two runs."""
    f_low, i_low = rail_run(folder_low, band, vctrl - RAIL_STEP, vdd)
    f_high, i_high = rail_run(folder_high, band, vctrl + RAIL_STEP, vdd)
    return ((f_high - f_low) / (2 * RAIL_STEP), (i_high - i_low) / (2 * RAIL_STEP),
            (i_high + i_low) / 2)


def sensitivity(unkicked, kicked, charge, frequency, vdd):
    """Kick phases (cycles of p0) and the phase change per charge (rad/C) at each."""
    kicks, _ = kick_times(TARGET)
    half = vdd / 2
    middle = swing_middle(*unkicked["p0"], SWING_AFTER)
    return budget.isf_samples(kicks, measure.crossings(*kicked["p0"], middle, "rise"),
                              measure.crossings(*unkicked["lane0"], half, "rise"),
                              measure.crossings(*kicked["lane0"], half, "rise"),
                              kick_charges(charge), frequency, SETTLE)


def frozen_points(waves, vdd, count=FROZEN_POINTS):
    """Phases of the last whole cycle of p0 and every held node's voltage at each."""
    rises = measure.crossings(*waves["p0"], swing_middle(*waves["p0"], SWING_AFTER), "rise")
    if rises.size < 3:
        raise ValueError(f"the unkicked run gave {rises.size} rising edges on p0")
    start, end = rises[-2], rises[-1]
    phases = np.arange(count) / count
    times = start + phases * (end - start)
    voltages = {node: np.interp(times, *waves[node]) for node in HELD if node in waves}
    voltages["rail_ring"] = voltages["rail"]
    return phases, voltages


def freeze_noise(folder, vctrl, phases, voltages):
    """Noise current (A^2/Hz) into p0 and into the rail at each frozen point.

    The last item is the raw file of the rail's noise by device at PARTS_POINT.
    """
    lines = []
    for index in range(phases.size):
        lines += [f"alter {HELD[node]} dc = {voltages[node][index]:.6f}" for node in HELD]
        # each noise analysis makes a spectrum plot and an integrated one
        lines += [f"noise v(s0) vh0 {SWEEP}", f"setplot noise{4 * index + 1}",
                  f"wrdata freeze_p0_{index}.txt onoise_spectrum",
                  f"noise v(srail) vhrail {SWEEP}", f"setplot noise{4 * index + 3}",
                  f"wrdata freeze_rail_{index}.txt onoise_spectrum"]
    # With a summary count, the spectrum plot holds every device's and every noise source's
    # density. The integrated plot's onoise_total_DEVICE entries are not read, because for
    # the OSDI devices they are not the device's noise.
    lines += [f"alter {HELD[node]} dc = {voltages[node][PARTS_POINT]:.6f}" for node in HELD]
    lines += [f"noise v(srail) vhrail {PARTS_SWEEP} 1", f"setplot noise{4 * phases.size + 1}",
              "set filetype=ascii", "write freeze_rail_parts.raw"]
    text = (BENCH / "noise_freeze.sp").read_text().replace("* frozen points\n",
                                                           "\n".join(lines) + "\n")
    text = calibrate.set_params(text, {"vctrl": vctrl})
    (folder / "freeze.sp").write_text(text)
    spice.run("freeze.sp", folder)
    stage, rail = [], []
    for index in range(phases.size):
        f, s = budget.read_spectrum(folder / f"freeze_p0_{index}.txt")
        stage.append(s)
        f_rail, s = budget.read_spectrum(folder / f"freeze_rail_{index}.txt")
        if f_rail.shape != f.shape or not np.allclose(f_rail, f):
            raise ValueError("the frozen points' sweeps differ")
        rail.append(s)
    return f, np.array(stage), np.array(rail), folder / "freeze_rail_parts.raw"


def pump_noise(folder, code, vlock):
    """On-state pump output noise and the filter's own noise current into vctrl, A^2/Hz.

    They run as two decks: at ff (-40 C) the deck with both found no operating point, while
    each alone does.
    """
    for name, values in (("noise_pump", {"code": code, "vlock": vlock}),
                         ("noise_filter", {"vlock": vlock})):
        text = calibrate.set_params((BENCH / f"{name}.sp").read_text(), values)
        (folder / f"{name}.sp").write_text(text)
        spice.run(f"{name}.sp", folder)
    return (budget.read_spectrum(folder / "pump_noise.txt"),
            budget.read_spectrum(folder / "filter_noise.txt"))


def spectra(f, loop, fitted, isf, frozen, pump, filter_noise):
    """Phase noise at the output (rad^2/Hz) by source."""
    (x_stage, h_stage), (x_rail, h_rail) = isf
    phases, f_frozen, s_stage, s_rail = frozen
    high_pass = budget.error_transfer(loop, f)
    found = {
        "ring_stages": budget.oscillator_noise(f, x_stage, h_stage, phases, f_frozen, s_stage,
                                               nodes=STAGE_NODES) * high_pass,
        "ring_rail": budget.oscillator_noise(f, x_rail, h_rail, phases, f_frozen, s_rail)
        * high_pass,
        "pump": fitted.treset * FREF * budget.resample(*pump, f)
        * budget.current_to_phase(loop, f, fitted.gc),
        "filter": budget.resample(*filter_noise, f) * budget.filter_to_phase(loop, f),
        "reference": budget.shaped_for_jitter(REFERENCE_BUDGET, TARGET, f,
                                              budget.reference_transfer(loop, f)),
        "buffers": np.full_like(f, budget.flat_for_jitter(BUFFERS_BUDGET, TARGET)),
    }
    return found


def white_only(f, isf, frozen, s_noise, nodes=1):
    """The free-running phase noise of one source with its flicker left out.

    The white level is taken at the bottom of the white region, because the held rail's
    noise rolls off above 1 GHz, so the lowest value above it (the white floor) would count
    part of the white noise as flicker.
    """
    phases, f_frozen, _, _ = frozen
    floors = np.array([budget.white_level(f_frozen, row) for row in s_noise])
    flat = np.repeat(floors[:, None], f_frozen.size, axis=1)
    return budget.oscillator_noise(f, *isf, phases, f_frozen, flat, nodes=nodes)


def plausibility(h_rail, kvco, di_dv, i_rail, white, icp, r_filter, vdd, temperature_c):
    """A message for each figure that the circuit's own gains and currents rule out.

    white holds the white noise currents (A^2/Hz): stage (mean over the frozen points), rail
    (the same), pump (on state) and filter. Their floors follow from the currents that the
    paths carry: the rail current, an eighth of it for a stage node, Icp in each of the pump's
    two sources, and the filter's series resistor. Returns the messages and each passing
    level's ratio to its floor.
    """
    margins = {}
    checks = [lambda: budget.check_rail(h_rail, kvco, di_dv)]
    floors = {"stage": lambda: budget.thermal_floor(i_rail / STAGE_NODES, vdd, temperature_c),
              "rail": lambda: budget.thermal_floor(i_rail, vdd, temperature_c),
              "pump": lambda: budget.thermal_floor(2 * icp, vdd, temperature_c),
              "filter": lambda: budget.resistor_floor(r_filter, temperature_c)}
    for name, floor in floors.items():
        checks.append(lambda name=name, floor=floor: margins.update(
            {name: budget.check_floor(NOISE_NAMES[name], white.get(name), floor())}))
    messages = []
    for check in checks:
        try:
            check()
        except ValueError as error:
            messages.append(str(error))
    return messages, margins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=spice.WORKERS,
                        help="runs side by side (one core each)")
    args = parser.parse_args(argv)
    spice.WORKERS = max(1, args.workers)

    ctx = spice.Context("noise", args.corner, blocks=CELLS)
    missing = [cell for cell in CELLS
               if not re.search(rf"(?im)^\.subckt\s+{cell}\s", ctx.netlist)]
    if missing:
        print(f"error: cells missing from the netlist: {', '.join(missing)}", file=sys.stderr)
        return 1
    own_start = time.process_time()

    try:
        cal = calibrate.find(ctx, target=TARGET)
        code = calibrate.gain_trim(RATIO, cal.kvco)
        print(f"# corner {ctx.corner}, N = {RATIO}, band {cal.band}, vctrl {cal.vctrl:.4f} V, "
              f"Kvco {cal.kvco / 1e9:.3f} GHz/V, icp code {code}, "
              f"calibration CPU {cal.cpu_s:.0f} s")

        def unkicked_chain():
            waves = oscillator_run(lay(ctx, "unkicked"), cal.band, cal.vctrl, "p0", 0.0, TARGET)
            phases, voltages = frozen_points(waves, ctx.vdd)
            f, s_stage, s_rail, parts = freeze_noise(lay(ctx, "freeze"), cal.vctrl, phases,
                                                     voltages)
            return waves, (phases, f, s_stage, s_rail), parts

        def fit():
            work = ctx.beside("fit")
            return model.fit_step(work, cal.band, code, cal.vctrl, TARGET, cal.kvco)

        (unkicked, frozen, parts), stage, rail, fitted, (pump, filter_noise), gain = \
            spice.parallel(
            unkicked_chain,
            lambda: oscillator_run(lay(ctx, "kick_p0"), cal.band, cal.vctrl, "p0",
                                   STAGE_CHARGE, TARGET),
            lambda: oscillator_run(lay(ctx, "kick_rail"), cal.band, cal.vctrl, "rail",
                                   RAIL_CHARGE, TARGET),
            fit,
            lambda: pump_noise(lay(ctx, "pump"), code, cal.vctrl),
            lambda: rail_gain(lay(ctx, "rail_low"), lay(ctx, "rail_high"), cal.band, cal.vctrl,
                              ctx.vdd))

        frequency = run_frequency(unkicked, ctx.vdd)
        isf = (sensitivity(unkicked, stage, STAGE_CHARGE, frequency, ctx.vdd),
               sensitivity(unkicked, rail, RAIL_CHARGE, frequency, ctx.vdd))
        loop = fitted.loop(RATIO)
        f = budget.band_grid()
        found = spectra(f, loop, fitted, isf, frozen, pump, filter_noise)
        phases, f_frozen, s_stage, s_rail = frozen
        white_rail = white_only(f, isf[1], frozen, s_rail) * budget.error_transfer(loop, f)
        white_stage = white_only(f, isf[0], frozen, s_stage, STAGE_NODES) \
            * budget.error_transfer(loop, f)
        components = budget.noise_components(parts)
        point_level = budget.white_level(f_frozen, s_rail[PARTS_POINT], components[0])
        if abs(components[1] / point_level - 1) > 0.01:
            raise ValueError(f"the rail's noise by device sums to {components[1]:.4g} A^2/Hz "
                             f"at frozen point {PARTS_POINT}, its own run gave "
                             f"{point_level:.4g} A^2/Hz")
        kvco_local, di_dv, i_rail = gain
        white = {"stage": np.mean([budget.white_floor(f_frozen, row) for row in s_stage]),
                 "rail": np.mean([budget.white_floor(f_frozen, row) for row in s_rail]),
                 "pump": budget.white_floor(*pump),
                 "filter": budget.white_floor(*filter_noise)}
        temperature = float(spice.corners()[ctx.corner]["temp"])
        h_rail = budget.isf_stats(*isf[1])[1]
        expected = budget.rail_sensitivity(kvco_local, di_dv)
        white_shares = {}
        for label, part, whole in (("ring_rail", white_rail, found["ring_rail"]),
                                   ("ring_stages", white_stage, found["ring_stages"])):
            whole_rms = budget.jitter_rms(f, whole, TARGET)
            if not whole_rms > 0:
                raise ValueError(f"the {label} term integrates to zero")
            white_shares[label] = (budget.jitter_rms(f, part, TARGET) / whole_rms) ** 2
        failures, margins = plausibility(h_rail, kvco_local, di_dv, i_rail, white,
                                fitted.icpr(code) / loop.r, loop.r, ctx.vdd, temperature)
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    total = sum(found.values())
    rj = budget.jitter_rms(f, total, TARGET)
    shares = {name: budget.jitter_rms(f, s, TARGET) for name, s in found.items()}

    print(f"# oscillator {frequency / 1e9:.4f} GHz unkicked; loop: Icp*R*g_c "
          f"{loop.gain_v:.4f} V, g_c {fitted.gc:.3f}, carry {fitted.carry:.3f}, reset "
          f"{fitted.treset * 1e12:.1f} ps, delay {loop.td * 1e9:.2f} ns, bandwidth "
          f"{linear.bandwidth(loop) / 1e6:.2f} MHz")
    for label, (x, h) in zip(("p0", "rail"), isf):
        rms, mean = budget.isf_stats(x, h)
        print(f"# sensitivity of {label} from {x.size} kicks: rms {rms * 1e-15:.4f} rad/fC, "
              f"mean {mean * 1e-15:.4f} rad/fC, from {h.min() * 1e-15:.4f} to "
              f"{h.max() * 1e-15:.4f} rad/fC")
    phases, f_frozen, s_stage, s_rail = frozen
    for label, s in (("p0", s_stage), ("rail", s_rail)):
        floors = [budget.white_floor(f_frozen, row) for row in s]
        low = budget.resample(f_frozen, s, np.array([10e3]))[:, 0]
        print(f"# noise current into {label} over {phases.size} frozen points: white "
              f"{min(floors):.3g} to {max(floors):.3g} A^2/Hz, at 10 kHz "
              f"{low.min():.3g} to {low.max():.3g} A^2/Hz")
    print(f"# rail source at vctrl {cal.vctrl:.4f} V +- {RAIL_STEP * 1e3:.0f} mV: "
          f"{i_rail * 1e6:.2f} uA, {di_dv * 1e6:.2f} uA/V, Kvco {kvco_local / 1e9:.3f} GHz/V, "
          f"so the rail's sensitivity should be {expected * 1e-15:.4f} rad/fC against "
          f"{h_rail * 1e-15:.4f} rad/fC from the kicks")
    print("# white noise current (A^2/Hz) and its ratio to the floor: " + ", ".join(
        f"{name} {white[name]:.3g}" + (f" ({margins[name]:.3g})" if name in margins else "")
        for name in white))
    for label, share in white_shares.items():
        print(f"# {label} variance in the band: white {100 * share:.1f} %, flicker "
              f"{100 * (1 - share):.1f} %")
    f_parts, s_parts, rows = components
    print(f"# rail noise by device at frozen point {PARTS_POINT} (phase "
          f"{phases[PARTS_POINT]:.3f}), share of its white {s_parts:.3g} A^2/Hz at "
          f"{f_parts / 1e6:.0f} MHz:")
    for family, count, source, share in rows[:PARTS_SHOWN]:
        print(f"#   {family:16s} {count:3d} line{'s' if count > 1 else ' '}  "
              f"{source:8s} {100 * share:5.1f} %")
    free = (found["ring_stages"] + found["ring_rail"]) / budget.error_transfer(loop, f)
    at_1mhz = np.interp(np.log(1e6), np.log(f), free)
    print(f"# free-running ring at 1 MHz offset: {10 * math.log10(at_1mhz / 2):.1f} dBc/Hz")
    print("# source  jitter_ps  share_of_variance_pct  (schematic estimate; buffers and "
          "reference are the noise budget's figures)")
    for name, value in shares.items():
        print(f"# {name:12s} {value * 1e12:.3f}  {100 * value ** 2 / rj ** 2:.1f}")

    header = (f"phase noise at the output by source, rad^2/Hz one-sided, corner {ctx.corner}, "
              f"schematic estimate, N = {RATIO}, {TARGET / 1e9:.1f} GHz\nrj_ps {rj * 1e12:.4f}")
    budget.write_spectra(ctx.folder / "spectra.txt", f, dict(found, total=total), header)

    if failures:
        for message in failures:
            print(f"error: {message}", file=sys.stderr)
        return 1
    print(f"rj_ps = {rj * 1e12:.4f}")
    print(f"cpu_s = {spice.cpu_seconds() + time.process_time() - own_start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
