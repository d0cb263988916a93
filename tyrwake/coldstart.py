"""Cold start from power-up: the logic's RTL around the behavioural loop, with the pump's up source
coming up as its balance loop brings pg down from the supply.

The pump's power-up deck (model/fit_powerup.sp) gives pg against time from the supply, once with
pump_en low at the code that the logic holds in reset and once with it high and the detector at
rest, and the up source's current against a held pg. Each transient gives pg's rate of change at
each pg, since pg's 32 pF sets the pace and dum follows it, and the sweep gives the up source's
share of the down current at each pg, over its current at the pg where the enabled loop settles,
which is where it holds the two equal. The loop of bench/logic/loop_model.sv carries pg as a state
that starts at the supply and moves at the rate of the pump's state (pump_en low or high), with
the band table, the trim bits' Icp*R, the filter and the reset overlap of the model bench's fit at
the corner, and the logic runs around it in Icarus from power-up, rst_n released 10 ns or 1 us
later, for N = 16 to 20. A cold start must lock, and never raise cal_fail.

With pump_en high the transient has no pulses. In a cold start the up source is weak while pg is
far from its point, so the down current holds dum low through every pulse and the amplifier goes on
pulling pg down as in the transient.
"""

import argparse
import math
import pathlib
import sys
import types

import numpy as np

from . import logic, spice

RATIOS = range(16, 21)
# rst_n rises at this ref edge; the model's ref edges fall at 2 + 4k ns from power-up
RELEASES = {"10 ns": 2, "1 us": 250}
RESET_CODE = 28                   # tyrwake_seq's icp_trim in reset
STOP_CYCLES = 15000               # 60 us: a run that has not locked by then has failed
TABLE_POINTS = 200
SETTLED = 0.02                    # the up source within 2 % of its settled current


def share_rows(up_table, pg_settled):
    """(pg, share) of the up source, its current at each pg of the sweep over its current at
    pg_settled, in rising pg."""
    levels, current = up_table[:, 0], np.abs(up_table[:, 1])
    order = np.argsort(levels)
    levels, current = levels[order], current[order]
    if np.any(current <= 0):
        raise ValueError("the up source's sweep holds a current of zero")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the up source's sweep repeats a level")
    settled = np.exp(np.interp(pg_settled, levels, np.log(current)))
    return np.column_stack([levels, current / settled])


def rate_rows(pg_table, points=TABLE_POINTS):
    """(pg, rate in V/s) of a transient from the supply, in rising pg: the rate at which pg
    passed each level on its way down, and 0 at the lowest level it reached."""
    times, pg = pg_table[:, 0], np.minimum.accumulate(pg_table[:, 1])
    rate = np.minimum(np.gradient(pg, times), 0.0)
    levels = np.linspace(pg[-1], pg[0], points)
    rows = [(levels[0], 0.0)]
    for level in levels[1:]:
        rows.append((level, rate[np.argmax(pg <= level)]))
    return np.array(rows)


def share_at(share, pg):
    return np.exp(np.interp(pg, share[:, 0], np.log(share[:, 1])))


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
    """The up source's share against pg, pg's rate against pg with pump_en low and high, and for
    each transient the time from which the up source stays within 2 % of its settled current."""
    found = spice.figures(decks.run("fit_powerup", code=code))
    missing = [name for name in ("pg_end_v", "pg_enabled_end_v") if name not in found]
    if missing:
        raise ValueError(f"the power-up deck gave no {', '.join(missing)}")
    share = share_rows(read_pairs(decks.folder / "powerup_up.txt"), found["pg_enabled_end_v"])
    fitted = {"share": share, "pg_start_v": None}
    for mode, name in (("off", "powerup_pg.txt"), ("on", "powerup_pg_enabled.txt")):
        pg = read_pairs(decks.folder / name)
        trace = np.column_stack([pg[:, 0], share_at(share, pg[:, 1])])
        settled = settle_time(trace)
        if not math.isfinite(settled):
            raise ValueError(f"the pump's up source had not settled by the end of its power-up "
                             f"deck with pump_en {'high' if mode == 'on' else 'low'}")
        fitted[f"rate_{mode}"] = rate_rows(pg)
        fitted[f"trace_{mode}"] = trace
        fitted[f"settle_{mode}_s"] = settled
        fitted["pg_start_v"] = pg[0, 1]
    fitted["pg_end_v"] = found["pg_enabled_end_v"]
    return fitted


def table(rows, scale=1.0):
    """x y rows as loop_model reads them; scale turns a rate in V/s into V/ns."""
    return "".join(f"{x:.6f} {y * scale:.6e}\n" for x, y in rows)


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
    tables = {"share.txt": table(fit.powerup["share"]),
              "rate_off.txt": table(fit.powerup["rate_off"], 1e-9),
              "rate_on.txt": table(fit.powerup["rate_on"], 1e-9)}
    bands = "".join(f"{low:.6e} {high:.6e}\n" for low, high in zip(fit.f_low, fit.f_high))
    bits = [value * fit.efficiency for value in fit.icpr_bits[1:]]
    from .model import C1_FILTER, C2_FILTER, R_FILTER     # model imports this module

    options = {"stop_ns": STOP_CYCLES * logic.NS, "vdd": fit.vdd, "ks": 0.0, "gc": fit.gc,
               "res": R_FILTER * fit.rscale, "cap1": C1_FILTER * fit.cscale,
               "cap2": C2_FILTER * fit.cscale, "treset_ns": fit.treset * 1e9,
               "pg_start": fit.powerup["pg_start_v"], "share_file": "share.txt",
               "rate_off_file": "rate_off.txt", "rate_on_file": "rate_on.txt"}
    options.update({f"icpr{bit}": value for bit, value in enumerate(bits)})
    results = {}
    for ratio in RATIOS:
        for name, release in RELEASES.items():
            case = folder / f"n{ratio}_{name.replace(' ', '')}"
            case.mkdir(exist_ok=True)
            for name_of, text in tables.items():
                (case / name_of).write_text(text)
            (case / "bands.txt").write_text(bands)
            logic.write_script(case, types.SimpleNamespace(script=script(ratio, release)))
            arguments = [f"+{key}={value}" for key, value in options.items()]
            command = ["vvp", "-n", str(program), f"+rst_cycle={release}"] + arguments
            code, output, _ = spice.call(command, case)
            (case / "run.log").write_text(output)
            if code != 0 or "run_complete" not in output:
                raise RuntimeError(f"cold start N = {ratio}, rst_n {name}: the Icarus run did "
                                   "not complete")
            rows = [len(text.splitlines()) for text in tables.values()]
            want = f"pump Icp*R from the given bits, pg tables of {rows[0]}, {rows[1]} and {rows[2]}"
            if want not in output:
                raise RuntimeError(f"cold start N = {ratio}, rst_n {name}: the loop model did "
                                   "not take the fit's pump and pg tables")
            trace = logic.parse_trace((case / "trace.txt").read_text())
            results[(ratio, name)] = outcome(trace, 2 + 4 * release)
    return results


def report(results, powerup):
    """Comment lines and the figure lines of the cold starts."""
    lines = []
    for mode, state in (("off", "low"), ("on", "high")):
        trace = powerup[f"trace_{mode}"]
        half = trace[trace[:, 1] >= 0.5]
        when = f"{half[0, 0] * 1e6:.2f} us" if len(half) else "never"
        lines.append(f"# pump from the supply at code {RESET_CODE}, pump_en {state}: up source at "
                     f"half the down current after {when}, within {SETTLED:.0%} from "
                     f"{powerup[f'settle_{mode}_s'] * 1e6:.2f} us on")
    lines.append(f"# pg settles at {powerup['pg_end_v']:.4f} V with pump_en high")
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
    lines.append(f"pump_settle_us = {powerup['settle_off_s'] * 1e6:.4g}")
    lines.append(f"pump_settle_enabled_us = {powerup['settle_on_s'] * 1e6:.4g}")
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
