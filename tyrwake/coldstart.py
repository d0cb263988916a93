"""Cold start from power-up: the logic's RTL around the behavioural loop, with the pump's up source
coming up as its balance loop brings pg down from the supply.

The pump's power-up deck (model/fit_powerup.sp) gives pg against time with the pump disabled at
the code that the logic holds in reset, and the up source's current against a held pg. The up
source's current at each time over its current at the settled pg is its share of the down
source's current, since the settled loop holds the two equal. The loop of
bench/logic/loop_model.sv takes that share as a table against time from power-up, with the band
table, the trim bits' Icp*R, the filter and the reset overlap of the model bench's fit at the
corner, and the logic runs around it in Icarus from power-up, rst_n released 10 ns or 1 us later,
for N = 16 to 20. A cold start must lock, and never raise cal_fail.

The share follows the disabled pump's transient whether or not the logic enables the pump: the
amplifier reads dum whenever both currents run there, and with a weak up source the down current
holds dum low through every pulse.
"""

import argparse
import math
import pathlib
import sys

import numpy as np

from . import logic, spice

RATIOS = range(16, 21)
# rst_n rises at this ref edge; the model's ref edges fall at 2 + 4k ns from power-up
RELEASES = {"10 ns": 2, "1 us": 250}
RESET_CODE = 28                   # tyrwake_seq's icp_trim in reset
STOP_CYCLES = 15000               # 60 us: a run that has not locked by then has failed
TABLE_POINTS = 200
SETTLED = 0.02                    # the up source within 2 % of its settled current


def up_share(pg_table, up_table):
    """(t, share) of the up source against time, from pg against time and the up current
    against pg; the share is 1 at the last pg of the transient."""
    times, pg = pg_table[:, 0], pg_table[:, 1]
    levels, current = up_table[:, 0], np.abs(up_table[:, 1])
    order = np.argsort(levels)
    levels, current = levels[order], current[order]
    if np.any(current <= 0):
        raise ValueError("the up source's sweep holds a current of zero")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the up source's sweep repeats a level")
    log_current = np.interp(pg, levels, np.log(current))
    share = np.exp(log_current - log_current[-1])
    return np.column_stack([times, share])


def read_pairs(path):
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            raise ValueError(f"{path} line {number} is unreadable: {line!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} rows")
    return np.array(rows)


def settle_time(share, within=SETTLED):
    """The time from which the share stays within a fraction of 1; nan if the last point is
    outside, or if the transient ends less than a tenth of its length after settling."""
    outside = np.abs(share[:, 1] - 1.0) > within
    if outside[-1]:
        return math.nan
    last = share[np.nonzero(outside)[0][-1], 0] if outside.any() else share[0, 0]
    if last > 0.9 * share[-1, 0]:
        return math.nan
    return last


def fit_powerup(decks, code=RESET_CODE):
    """The up source's share against time from power-up, the time from which it stays within
    2 % of the down source, and the settled pg."""
    found = spice.figures(decks.run("fit_powerup", code=code))
    if "pg_end_v" not in found:
        raise ValueError("the power-up deck gave no pg_end_v")
    share = up_share(read_pairs(decks.folder / "powerup_pg.txt"),
                     read_pairs(decks.folder / "powerup_up.txt"))
    settled = settle_time(share)
    if not math.isfinite(settled):
        raise ValueError("the pump's up source had not settled by the end of its power-up deck")
    return {"settle_s": settled, "pg_end_v": found["pg_end_v"], "share": share}


def share_rows(share, points=TABLE_POINTS):
    """The table that loop_model reads: ns and share, thinned to about points rows."""
    stride = max(1, len(share) // points)
    kept = list(share[::stride])
    if kept[-1][0] != share[-1][0]:
        kept.append(share[-1])
    return "".join(f"{t * 1e9:.4f} {value:.6e}\n" for t, value in kept)


def script(ratio, release):
    """The host's steps: N written once the reset is over, then lock, 250 cycles held and the end.
    The host's frequency measurement only times the hold; the loop model's 50 ps steps leave its
    edges too coarse for a figure."""
    steps = [] if ratio == 20 else [(release + 4, "w", logic.ADDR_RATIO, ratio - 16)]
    return steps + [(release + 8, "k", 0, 0), (64, "m", logic.MEASURE, 0),
                    (64 + logic.MEASURE + 16, "e", 0, 0)]


def outcome(trace, release_ns):
    """Lock time from power-up, cal_fail, band, code and frequency error of one run."""
    lock = next((t for t, out in trace.outputs if out["lock"]), math.nan)
    failed = next((t for t, out in trace.outputs if out["cal_fail"]), math.nan)
    state = next((out for t, out in trace.outputs if out["lock"]), trace.outputs[-1][1])
    return {"lock_us": lock * 1e-3, "cal_fail_us": failed * 1e-3, "band": state["band"],
            "icp": state["icp"], "release_ns": release_ns, "ended": bool(trace.ends)}


def passed(found):
    return (math.isfinite(found["lock_us"]) and not math.isfinite(found["cal_fail_us"])
            and found["ended"])


def run(fit, folder, rtl=logic.RTL):
    """Every cold start at the fit's corner; returns {(ratio, release): outcome}."""
    if fit.powerup is None:
        raise ValueError("the fit holds no power-up run of the pump")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = logic.compile_verilog(
        folder / "logic_tb.vvp",
        [logic.BENCH / "logic_tb.sv", logic.BENCH / "loop_model.sv", logic.BENCH / "host.sv"]
        + logic.rtl_sources(rtl), folder)
    table = share_rows(fit.powerup["share"])
    bands = "".join(f"{low:.6e} {high:.6e}\n" for low, high in zip(fit.f_low, fit.f_high))
    bits = [value * fit.efficiency for value in fit.icpr_bits[1:]]
    options = {"stop_ns": STOP_CYCLES * logic.NS, "vdd": fit.vdd, "ks": 0.0, "gc": fit.gc,
               "res": 16e3 * fit.rscale, "cap1": 7e-12 * fit.cscale,
               "cap2": 0.15e-12 * fit.cscale, "treset_ns": fit.treset * 1e9,
               "up_file": "up.txt"}
    options.update({f"icpr{bit}": value for bit, value in enumerate(bits)})
    results = {}
    for ratio in RATIOS:
        for name, release in RELEASES.items():
            case = folder / f"n{ratio}_{name.replace(' ', '')}"
            case.mkdir(exist_ok=True)
            (case / "up.txt").write_text(table)
            (case / "bands.txt").write_text(bands)
            (case / "trace.txt").unlink(missing_ok=True)
            (case / "script.txt").write_text(
                "".join(f"{c} {op} {a} {b}\n" for c, op, a, b in script(ratio, release)))
            arguments = [f"+{key}={value}" for key, value in options.items()]
            command = ["vvp", "-n", str(program), f"+rst_cycle={release}"] + arguments
            code, output, _ = spice.call(command, case)
            (case / "run.log").write_text(output)
            if code != 0 or "run_complete" not in output:
                raise RuntimeError(f"cold start N = {ratio}, rst_n {name}: the Icarus run did "
                                   "not complete")
            want = f"pump Icp*R from the given bits, {len(table.splitlines())} points"
            if want not in output:
                raise RuntimeError(f"cold start N = {ratio}, rst_n {name}: the loop model did "
                                   "not take the fit's pump and up table")
            trace = logic.parse_trace((case / "trace.txt").read_text())
            results[(ratio, name)] = outcome(trace, 2 + 4 * release)
    return results


def report(results, powerup):
    """Comment lines and the figure lines of the cold starts."""
    lines = [f"# pump from power-up at code {RESET_CODE}: up source within {SETTLED:.0%} of the "
             f"down source from {powerup['settle_s'] * 1e6:.2f} us on, pg settles at "
             f"{powerup['pg_end_v']:.4f} V"]
    share = powerup["share"]
    for level in (0.1, 0.5, 0.9):
        reached = share[share[:, 1] >= level]
        when = f"{reached[0, 0] * 1e6:.2f} us" if len(reached) else "never"
        lines.append(f"# up source at {level:.0%} of the down source after {when}")
    for (ratio, name), found in results.items():
        if passed(found):
            what = f"lock at {found['lock_us']:.2f} us, band {found['band']}, icp {found['icp']}"
        elif math.isfinite(found["cal_fail_us"]):
            what = f"cal_fail at {found['cal_fail_us']:.2f} us, band {found['band']}"
        else:
            what = "no lock by the run's end"
        lines.append(f"# cold start N = {ratio}, rst_n {name} after power-up: {what}")
    failures = sum(not passed(found) for found in results.values())
    lines.append(f"cold_start_failures = {failures}")
    lines.append(f"cold_start_runs = {len(results)}")
    lines.append(f"pump_settle_us = {powerup['settle_s'] * 1e6:.4g}")
    return lines


def main(argv=None):
    """The model bench's fit at a corner, then its cold starts alone."""
    from . import model

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    ctx = spice.Context("coldstart", args.corner, blocks=model.CELLS)
    try:
        model.compile_models(ctx.folder)
        fitted = model.fit(ctx, band_tolerance=model.BAND_TOLERANCE.get(ctx.corner))
        results = run(fitted, ctx.folder / "cold")
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in report(results, fitted.powerup):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
