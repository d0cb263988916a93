"""Ring supply gain split into the parts of the rail current that carry it."""

import argparse
import concurrent.futures
import math
import re
import sys

from . import calibrate, spice
from .block import split_cells

CELLS = ["bias", "ring", "bandbank", "buffer", "tapload"]
DECK = spice.ROOT / "bench" / "ring_supply.sp"
BAND = 8
STEP = 4e-12
STOP = 4e-9
SUPPLY_STEP = 0.03
CONTROL_STEP = 0.05
JOBS = 2

# run name: supply and vctrl, both as fractions of the nominal supply
RUNS = {
    "nominal": (1.0, 0.5),
    "supply_low": (1 - SUPPLY_STEP, 0.5),
    "supply_high": (1 + SUPPLY_STEP, 0.5),
    "control_low": (1.0, 0.5 - CONTROL_STEP),
    "control_high": (1.0, 0.5 + CONTROL_STEP),
}
READINGS = ["f_hz", "i_fixed", "i_control", "i_widlar"]

# meters put into the ring's copy: name, node read, node the parts move to
METERS = [("vfixed", "rail_fixed", "rail"), ("vcontrol", "rail_control", "rail"),
          ("vwidlar", "ws", "ws_meter")]


def meter_ring(text):
    """The ring cell as ring_terms, with 0 V sources in the rail's two feeds and under Rw.

    vfixed carries the drains of Nrc* into the rail, vcontrol those of Nco*, and vwidlar the
    current from ws into Rw. Each reads positive when the current flows the designed way.
    """
    header = re.search(r"(?im)^\.subckt\s+ring\s+([^\n]*)$", text)
    end = re.search(r"(?im)^\.ends\s+ring\s*$", text)
    if not header or not end or end.start() < header.end():
        raise ValueError("the netlist holds no ring cell")
    moved = {"fixed": 0, "control": 0, "widlar": 0}
    lines = []
    for line in text[header.end():end.start()].split("\n"):
        tokens = line.split()
        name = tokens[0].lower() if tokens else ""
        if re.fullmatch(r"nrc\w*", name) and len(tokens) > 4 and tokens[1] == "rail":
            tokens[1] = "rail_fixed"
            moved["fixed"] += 1
            line = " ".join(tokens)
        elif re.fullmatch(r"nco\w*", name) and len(tokens) > 4 and tokens[1] == "rail":
            tokens[1] = "rail_control"
            moved["control"] += 1
            line = " ".join(tokens)
        elif name == "rw" and len(tokens) > 3 and "ws" in tokens[1:3]:
            tokens[tokens.index("ws", 1)] = "ws_meter"
            moved["widlar"] += 1
            line = " ".join(tokens)
        elif (name.startswith("n") and len(tokens) > 5 and tokens[1] == "rail"
              and tokens[5].lower().startswith("pmos")):
            # a pMOS feed the split does not know would fall into ks_rest unseen
            raise ValueError(f"the rail has a pMOS feed outside Nrc and Nco: {tokens[0]}")
        lines.append(line)
    if not (moved["fixed"] and moved["control"]) or moved["widlar"] != 1:
        raise ValueError(f"the ring cell does not have the expected feeds: {moved}")
    meters = "".join(f"{name} {node} {other} 0\n" for name, node, other in METERS)
    return (f".subckt ring_terms {header.group(1).strip()}" + "\n".join(lines)
            + "* meters\n" + meters + ".ends ring_terms\n")


def readings(output, stop=STOP, what="run"):
    """f_hz and the three currents of one run's log; a missing or non-positive one fails."""
    found = spice.figures(output)
    values = {}
    for name in READINGS + ["t_end"]:
        value = found.get(name)
        if value is None or not math.isfinite(value) or not value > 0:
            raise spice.SimulationError(f"{what}: no valid {name} in the log")
        values[name] = value
    spice.reached_end(values.pop("t_end"), stop, what)
    return values


def check(runs):
    for run in RUNS:
        if run not in runs:
            raise ValueError(f"no {run} run")
        for name in READINGS:
            value = runs[run].get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
                raise ValueError(f"{run}: {name} is {value!r}, not a positive number")


def terms(runs, vdd, supply_step=SUPPLY_STEP):
    """Ks and its terms in GHz/V, and alpha, from the readings of the five runs.

    Each term is alpha * f * share * (relative change of its part) / dvdd, with f, the shares
    and the relative changes taken against the nominal run.
    """
    check(runs)
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(supply_step) and supply_step > 0):
        raise ValueError(f"vdd {vdd!r} and supply step {supply_step!r} must be positive")
    nominal, low, high = runs["nominal"], runs["supply_low"], runs["supply_high"]
    dvdd = 2 * supply_step * vdd

    def rail(run):
        return run["i_fixed"] + run["i_control"]

    def change(name):
        return (high[name] - low[name]) / nominal[name]

    control_ratio = rail(runs["control_high"]) / rail(runs["control_low"])
    if abs(math.log(control_ratio)) < 1e-6:
        raise ValueError("the vctrl runs gave the same rail current, so alpha is undefined")
    alpha = (math.log(runs["control_high"]["f_hz"] / runs["control_low"]["f_hz"])
             / math.log(control_ratio))

    scale = alpha * nominal["f_hz"] / dvdd / 1e9
    fixed_share = nominal["i_fixed"] / rail(nominal)
    control_share = nominal["i_control"] / rail(nominal)
    total = (high["f_hz"] - low["f_hz"]) / dvdd / 1e9
    widlar = scale * fixed_share * change("i_widlar")
    mirror = scale * fixed_share * (change("i_fixed") - change("i_widlar"))
    control = scale * control_share * change("i_control")
    return {
        "ks_ghz_per_v": total,
        "alpha": alpha,
        "ks_widlar": widlar,
        "ks_mirror": mirror,
        "ks_control": control,
        "ks_rest": total - widlar - mirror - control,
        "f_ghz": nominal["f_hz"] / 1e9,
        "i_rail_ua": rail(nominal) * 1e6,
        "fixed_share": fixed_share,
        "i_widlar_ua": nominal["i_widlar"] * 1e6,
        "mirror_ratio": nominal["i_fixed"] / nominal["i_widlar"],
    }


def lay(ctx, name):
    """A run folder with the corner header, the cells and ring_terms."""
    folder = spice.prepare(ctx.folder / name)
    cells = split_cells(ctx.netlist)
    (folder / "ip").mkdir(exist_ok=True)
    for cell in CELLS:
        if cell not in cells:
            raise ValueError(f"the cell netlist has no {cell}")
        (folder / "ip" / f"{cell}.sp").write_text(cells[cell])
    (folder / "ip" / "ring_terms.sp").write_text(meter_ring(cells["ring"]))
    (folder / "corner.inc").write_text(ctx.header)
    return folder


def run(ctx, name):
    supply, vctrl = RUNS[name]
    folder = lay(ctx, name)
    text = calibrate.set_params(DECK.read_text(),
                                {"band": BAND, "supply": supply * ctx.vdd,
                                 "vctrl": vctrl * ctx.vdd, "step": STEP, "stop": STOP})
    (folder / DECK.name).write_text(text)
    output, seconds = spice.run_timed(DECK.name, folder)
    return readings(output, STOP, f"{ctx.corner} {name}"), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    args = parser.parse_args(argv)

    ctx = spice.Context("ring_supply", args.corner, blocks=CELLS)
    runs, seconds = {}, 0.0
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {name: pool.submit(run, ctx, name) for name in RUNS}
        for name, future in futures.items():
            try:
                runs[name], used = future.result()
                seconds += used
            except (spice.SimulationError, ValueError, OSError) as error:
                print(f"error: {ctx.corner} {name}: {error}", file=sys.stderr)
                failed = True
    if failed:
        return 1
    try:
        figures = terms(runs, ctx.vdd)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"corner = {ctx.corner}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
