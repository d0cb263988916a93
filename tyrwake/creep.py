"""Ring start bench: the open ring's frequency after ring_en, at the calibrated band and vctrl."""

import argparse
import re
import sys

import numpy as np

from . import measure, spice
from .calibrate import CELLS, find, lay_cells, set_params

DECK = spice.ROOT / "bench" / "creep.sp"
STOP = 80e-9
STEP = 2e-12
# periods averaged into each point of the table, about 2 ns at 5 GHz
GROUP = 10
# the reference frequency is the mean over this last stretch of the run
TAIL = 10e-9
# a run counts as settled from the first time after which it stays inside this band
SETTLED_PPM = 20.0
TABLE_NS = (2, 5, 10, 15, 20, 30, 40, 50, 60, 70)


def scaled_bleeders(cell, scale):
    """The band bank cell with every bleeder's resistance times scale."""
    text, count = re.subn(r"(?m)^(Rk\w*\s+\S+\s+\S+\s+)\{([^}]*)\}",
                          lambda match: f"{match.group(1)}{{{scale:g}*{match.group(2)}}}", cell)
    if count == 0:
        raise ValueError("the band bank has no bleeder line (Rk...)")
    return text


def run(ctx, name, band, vctrl, scale):
    """Rising lane0 edges, the waveforms (lane0, p0 and bank 0's plates b0 to b4) and the CPU."""
    lay_cells(ctx)
    if scale != 1:
        bank = ctx.folder / "ip" / "bandbank.sp"
        bank.write_text(scaled_bleeders(bank.read_text(), scale))
    path = ctx.folder / f"{name}.sp"
    path.write_text(set_params(DECK.read_text(), {"band": band, "vctrl": vctrl, "stop": STOP,
                                                  "step": STEP}))
    (ctx.folder / "creep.dat").unlink(missing_ok=True)
    _, cpu = spice.run_timed(path.name, ctx.folder)
    plates = [f"b{bit}" for bit in range(5)]
    waves = measure.read_wrdata(ctx.folder / "creep.dat", ["lane0", "p0"] + plates,
                                single_scale=True)
    (ctx.folder / "creep.dat").replace(ctx.folder / f"{name}.dat")
    spice.reached_end(waves["lane0"][0][-1], STOP, path.name)
    edges = measure.crossings(*waves["lane0"], ctx.vdd / 2, "rise")
    return edges, waves, cpu


def creep(edges):
    """Times (s, mid-group) and ppm of each group of periods against the run's last TAIL."""
    tail = edges[edges >= edges[-1] - TAIL]
    f_end = (tail.size - 1) / (tail[-1] - tail[0])
    starts = np.arange(0, edges.size - GROUP, GROUP)
    times = 0.5 * (edges[starts] + edges[starts + GROUP])
    f = GROUP / (edges[starts + GROUP] - edges[starts])
    return times, 1e6 * (f / f_end - 1), f_end


def settled_at(times, ppm):
    """Time of the first group after which every group is within SETTLED_PPM; NaN if none."""
    outside = np.nonzero(np.abs(ppm) > SETTLED_PPM)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] + 1 == times.size:
        return float("nan")
    return times[outside[-1] + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--scales", default="1",
                        help="bleeder resistances as multiples of the cell's, comma-separated")
    parser.add_argument("--band", type=int, help="band code; by default the calibration's")
    parser.add_argument("--vctrl", type=float, help="vctrl in V; by default the calibration's")
    args = parser.parse_args(argv)

    ctx = spice.Context("creep", args.corner, blocks=CELLS)
    band, vctrl = args.band, args.vctrl
    if band is None or vctrl is None:
        cal = find(ctx)
        band = cal.band if band is None else band
        vctrl = cal.vctrl if vctrl is None else vctrl
        print(f"# calibration: band {cal.band} at {cal.vctrl:.4f} V for 5.0 GHz, "
              f"{cal.cpu_s:.1f} s of CPU")
    scales = [float(item) for item in args.scales.split(",")]

    def one(scale):
        name = f"creep_x{scale:g}"
        return run(ctx.beside(name), name, band, vctrl, scale)

    try:
        results = spice.parallel(*[lambda scale=scale: one(scale) for scale in scales])
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# band {band}, vctrl {vctrl:.4f} V, ring_en at 0.1 ns, ppm against the last "
          f"{TAIL * 1e9:.0f} ns, groups of {GROUP} lane0 periods, plate: bank 0's bit 4 plate "
          f"averaged over the nanosecond before")
    curves = []
    for scale, (edges, waves, cpu) in zip(scales, results):
        times, ppm, f_end = creep(edges)
        label = f"x{scale:g}"
        curves.append((times, ppm, waves["b4"]))
        print(f"# {label}: {f_end / 1e9:.6f} GHz over the last {TAIL * 1e9:.0f} ns, "
              f"{cpu:.1f} s of CPU")
        print(f"creep_settled_ns_{label.replace('.', 'p')} = {settled_at(times, ppm) * 1e9:.1f}")
    print("# ns  " + "  ".join(f"x{scale:g} ppm, plate mV" for scale in scales))
    for at in TABLE_NS:
        row = []
        for times, ppm, (t_plate, plate) in curves:
            inside = (t_plate >= (at - 1) * 1e-9) & (t_plate <= at * 1e-9)
            mean = np.trapezoid(plate[inside], t_plate[inside]) / (t_plate[inside][-1]
                                                                  - t_plate[inside][0])
            row.append(f"{np.interp(at * 1e-9, times, ppm):8.1f} {mean * 1e3:6.1f}")
        print(f"# {at:3d}  " + "  ".join(row))
    print(f"bench_cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
