"""Each block's shortest bench at the four crossings, judged against the block's own targets."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys
import types

from . import spice
from .bands import CODES, F_START, HIGH, LOW, band_run
from .calibrate import CELLS
from .measure import band_figures

DOC = spice.ROOT / "doc" / "crossings.md"
BUILD = spice.ROOT / "build" / "crossings"

# The sweep takes over two hours of CPU, so it runs the benches in the order in which a sweep
# that is stopped early still answers the most: the cheap ones and the ring's range first, then
# the lock window for phasegen's timing rows, and the longest benches last.
BENCHES = ["phasegen", "pfd", "pump_wake", "ring", "bands", "lockwin", "filter", "bias",
           "divider", "canceller", "pump", "wincomp"]

BLOCKS = {"bands": "ring, bandbank", "ring": "ring, buffer"}


@dataclasses.dataclass(frozen=True)
class Target:
    block: str
    formula: str                # bench.figure, or a sum and difference of them
    low: float | None
    high: float | None
    unit: str
    source: str


# Rows without low and high are printed but not judged: their block note gives no limit.
TARGETS = [
    Target("phasegen", "phasegen.t_pre_less_win_ps", 50, None, "ps", "phasegen block note, Timing"),
    Target("phasegen", "phasegen.pump_end_ps", None, 950, "ps", "phasegen block note, Timing"),
    Target("phasegen", "phasegen.s1_spare_ps", 0, None, "ps", "phasegen block note, Timing"),
    Target("phasegen", "phasegen.t_pre_ps", None, None, "ps", "phasegen block note, Measured figures"),
    Target("phasegen", "phasegen.t_win_ps", None, None, "ps", "phasegen block note, Measured figures"),
    Target("phasegen", "phasegen.reset_delay_ps", None, None, "ps",
           "phasegen block note, Measured figures"),
    Target("phasegen", "phasegen.t_pre_less_win_ps - phasegen.t_win_ps", None, None, "ps",
           "phasegen block note, Timing"),
    Target("phasegen", "phasegen.t_pre_ps - lockwin.t_win_ps", 50, None, "ps",
           "phasegen block note, Timing"),
    Target("phasegen", "phasegen.t_pre_ps + lockwin.t_win_ps + pfd.reset_delay_ps", None, 950,
           "ps", "phasegen block note, Timing"),
    Target("phasegen", "phasegen.slot1_ps - phasegen.t_pre_ps - lockwin.t_win_ps"
           " - pfd.reset_delay_ps", 0, None, "ps", "phasegen block note, Timing"),
    Target("phasegen", "phasegen.slot1_ps", None, None, "ps", "phasegen block note, Measured figures"),
    Target("phasegen", "phasegen.nonoverlap_ps", None, None, "ps",
           "phasegen block note, Measured figures"),
    Target("phasegen", "phasegen.ref_period_ps", None, None, "ps",
           "phasegen block note, Measured figures"),

    Target("pfd", "pfd.op_found", 1, 1, "", "pfd block note, Bench"),
    Target("pfd", "pfd.op_cleared", 1, 1, "", "pfd block note, Bench"),
    Target("pfd", "pfd.dead_zone_ps", 0, 0, "ps", "pfd block note, opening section"),
    Target("pfd", "pfd.reset_delay_ps", 40, 80, "ps", "tyrwake architecture, Blocks and ports"),
    Target("pfd", "pfd.gain_fc_per_ps", None, None, "fC/ps", "pfd block note, Results"),

    Target("ring", "ring.kvco_ghz_per_v", 0.5, 1.8, "GHz/V", "ring block note, Measured figures"),
    Target("ring", "ring.ks_ghz_per_v", -4, 4, "GHz/V", "ring block note, Measured figures"),
    Target("ring", "ring.headroom_mv", 100, None, "mV", "ring block note, Measured figures"),
    Target("ring", "ring.f_ghz", None, None, "GHz", "ring block note, Measured figures"),
    Target("ring", "ring.start_ns", None, None, "ns", "ring block note, Measured figures"),
    Target("buffer", "ring.step01_ps", None, None, "ps", "buffer block note, Measured figures"),
    Target("buffer", "ring.duty_pct", None, None, "%", "buffer block note, Measured figures"),
    Target("buffer", "ring.buffer_mw", None, None, "mW", "buffer block note, Measured figures"),

    Target("bias", "bias.ibias_pump_ua", None, None, "uA", "bias block note, Results"),
    Target("bias", "bias.startup_10ns_ns", None, None, "ns", "bias block note, Results"),
    Target("bias", "bias.restart_ns", None, None, "ns", "bias block note, Results"),
    Target("bias", "bias.power_uw", None, None, "uW", "bias block note, Results"),

    Target("filter", "filter.settle_ns", None, 20, "ns", "filter block note, opening section"),
    Target("filter", "filter.release_step_mv", None, None, "mV", "filter block note, Measured figures"),

    Target("divider", "divider.wrong_counts", 0, 0, "", "divider block note, Bench"),
    Target("divider", "divider.range_low_ghz - bands.fmin_ghz", None, 0, "GHz",
           "divider block note, Bench"),
    Target("divider", "divider.range_high_ghz - bands.fmax_ghz", 0, None, "GHz",
           "divider block note, Bench"),
    Target("divider", "divider.delay_n20_ps", None, None, "ps", "divider block note, Results"),

    Target("canceller", "canceller.fund_on_mv", None, 8.9, "mV",
           "canceller block note, Measured figures"),
    Target("canceller", "canceller.g_c", 0.5, 1.0, "", "tyrwake architecture, Canceller"),
    Target("canceller", "canceller.cancel_gain_db", None, None, "dB",
           "canceller block note, Measured figures"),
    Target("canceller", "canceller.ripple_on_mv", None, None, "mV",
           "canceller block note, Measured figures"),

    Target("ring, bandbank", "bands.fmin_ghz", None, 4.0, "GHz", "tyrwake specification, Binding rows"),
    Target("ring, bandbank", "bands.fmax_ghz", 5.0, None, "GHz", "tyrwake specification, Binding rows"),
    Target("ring, bandbank", "bands.overlap_pct", 15, None, "%", "tyrwake specification, Binding rows"),

    Target("lockwin", "lockwin.in_window_0", 1, 1, "", "lockwin block note, Measured figures"),
    Target("lockwin", "lockwin.in_window_m1000", 0, 0, "", "lockwin block note, Measured figures"),
    Target("lockwin", "lockwin.in_window_m0300", 0, 0, "", "lockwin block note, Measured figures"),
    Target("lockwin", "lockwin.in_window_p0300", 0, 0, "", "lockwin block note, Measured figures"),
    Target("lockwin", "lockwin.in_window_p1000", 0, 0, "", "lockwin block note, Measured figures"),
    Target("lockwin", "lockwin.t_win_ps", None, None, "ps", "lockwin block note, Measured figures"),
    Target("lockwin", "lockwin.window_early_ps", None, None, "ps",
           "lockwin block note, Measured figures"),
    Target("lockwin", "lockwin.window_late_ps", None, None, "ps",
           "lockwin block note, Measured figures"),

    Target("pump", "pump.mismatch_worst_pct", None, 5, "%", "pump block note, Measured figures"),
    Target("pump", "pump.still_sources_least_pct", None, None, "%",
           "pump block note, Measured figures"),
    Target("pump", "pump.icpr_code28_v", None, None, "V", "pump block note, Measured figures"),
    Target("pump", "pump_wake.wake_up_ns", None, None, "ns", "pump block note, Wake"),
    Target("pump", "pump_wake.wake_dn_ns", None, None, "ns", "pump block note, Wake"),
    Target("pump", "pump_wake.code63_disable_up_fc", None, None, "fC", "pump block note, Wake"),

    Target("wincomp", "wincomp.offset_above_mv", -70, 70, "mV", "wincomp block note, Bench"),
    Target("wincomp", "wincomp.offset_below_mv", -70, 70, "mV", "wincomp block note, Bench"),
    Target("wincomp", "wincomp.offset_high_mv", -70, 70, "mV", "wincomp block note, Bench"),
    Target("wincomp", "wincomp.offset_low_mv", -70, 70, "mV", "wincomp block note, Bench"),
    Target("wincomp", "wincomp.kick_mv", None, None, "mV", "wincomp block note, Results"),
    Target("wincomp", "wincomp.tap_worst_preset_mv", None, None, "mV", "wincomp block note, Results"),
]


@dataclasses.dataclass
class Run:
    figures: dict
    error: str | None = None
    cpu_s: float = 0.0


@dataclasses.dataclass
class Verdict:
    value: float | None
    status: str                 # pass, fail, not run or no target
    reason: str = ""


TERM = re.compile(r"\s*([+-])?\s*([A-Za-z_]\w*)\.([A-Za-z_]\w*)\s*")


def terms(formula):
    """The (sign, bench, figure) terms of a formula such as 'a.x - b.y'."""
    found, position = [], 0
    while position < len(formula):
        match = TERM.match(formula, position)
        if not match or (found and not match.group(1)):
            raise ValueError(f"cannot read the formula {formula!r} at {formula[position:]!r}")
        found.append((-1 if match.group(1) == "-" else 1, match.group(2), match.group(3)))
        position = match.end()
    if not found:
        raise ValueError("the formula is empty")
    return found


def judge(target, runs):
    """Verdict of one target at one crossing, from that crossing's runs by bench."""
    judged = target.low is not None or target.high is not None
    value, unrun, lost = 0.0, [], None
    for sign, bench, figure in terms(target.formula):
        run = runs.get(bench)
        if run is None:
            unrun.append(bench)
        elif run.error is not None:
            lost = lost or f"the {bench} bench failed"
        elif run.figures.get(figure) is None or not math.isfinite(run.figures[figure]):
            lost = lost or f"{bench} printed no {figure}"
        else:
            value += sign * run.figures[figure]
    if lost:
        return Verdict(None, "fail" if judged else "no target", lost)
    if unrun:
        return Verdict(None, "not run", f"{', '.join(unrun)} not run")
    if not judged:
        return Verdict(value, "no target")
    if target.low is not None and value < target.low:
        return Verdict(value, "fail", f"under {target.low:g}")
    if target.high is not None and value > target.high:
        return Verdict(value, "fail", f"over {target.high:g}")
    return Verdict(value, "pass")


def limit_text(target):
    unit = f" {target.unit}" if target.unit else ""
    if target.low is None and target.high is None:
        return "none"
    if target.low == target.high:
        return f"= {target.low:g}{unit}"
    if target.high is None:
        return f"at least {target.low:g}{unit}"
    if target.low is None:
        return f"at most {target.high:g}{unit}"
    return f"{target.low:g} to {target.high:g}{unit}"


def formula_text(formula):
    text = " ".join(("- " if sign < 0 else "+ ") + f"{bench} {figure}"
                    for sign, bench, figure in terms(formula))
    return text.removeprefix("+ ")


# runs

def bench_run(bench, crossing, folder):
    """bench/BENCH.sp at one crossing in its own folder, as the block runner lays it out."""
    folder = spice.prepare(folder)
    deck = spice.ROOT / "bench" / f"{bench}.sp"
    link = folder / "ip"
    if link.is_symlink() or link.exists():
        link.unlink()
    os.symlink(spice.ROOT / "ip", link)
    (folder / "corner.inc").write_text(spice.corner_header(crossing))
    shutil.copy(deck, folder / deck.name)
    output, seconds = spice.run_timed(deck.name, folder)
    return Run(spice.figures(output), cpu_s=seconds)


def bands_run(crossing, folder):
    """Every band at vl and vh, one run after another, as the bands bench does."""
    context = types.SimpleNamespace(folder=spice.prepare(folder),
                                    header=spice.corner_header(crossing),
                                    netlist=spice.block_netlist(CELLS),
                                    vdd=spice.corners()[crossing]["vdd"])
    before = spice.cpu_seconds()
    found = {}
    for share in (LOW, HIGH):
        guess, found[share] = F_START, []
        for code in CODES:
            found[share].append(band_run(context, code, share, guess))
            guess = found[share][-1]
    try:
        fmin, fmax, overlap = band_figures(found[LOW], found[HIGH])
    except ValueError as error:
        raise spice.SimulationError(str(error)) from error
    seconds = spice.cpu_seconds() - before
    lines = [f"{code} {found[LOW][code] / 1e9:.4f} {found[HIGH][code] / 1e9:.4f}" for code in CODES]
    (context.folder / "bands.txt").write_text("band f_vl_ghz f_vh_ghz\n" + "\n".join(lines) + "\n")
    return Run({"fmin_ghz": fmin / 1e9, "fmax_ghz": fmax / 1e9, "overlap_pct": overlap},
               cpu_s=seconds)


def stamp(bench, crossing):
    """A digest of what a run depends on: the corner header, the cells and the bench."""
    digest = hashlib.sha256(spice.corner_header(crossing).encode())
    files = sorted((spice.ROOT / "ip").glob("*.sp"))
    if bench == "bands":
        files += [spice.ROOT / "tyrwake" / name for name in ("bands.py", "calibrate.py", "measure.py")]
    else:
        files.append(spice.ROOT / "bench" / f"{bench}.sp")
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def run_one(bench, crossing, keep=False):
    """One bench at one crossing; an error or a short run comes back as a failed Run.

    Each run is saved beside its log. With keep, a saved run whose inputs are unchanged is taken
    instead of a new one, so that a sweep that was stopped can go on where it was.
    """
    folder = BUILD / crossing / bench
    saved = folder / "run.json"
    inputs = stamp(bench, crossing)
    if keep and saved.exists():
        record = json.loads(saved.read_text())
        if record.get("stamp") == inputs:
            return Run(record["figures"], record["error"], record["cpu_s"])
    before = spice.cpu_seconds()
    try:
        if bench == "bands":
            run = bands_run(crossing, folder)
        else:
            run = bench_run(bench, crossing, folder)
    except (spice.SimulationError, OSError) as error:
        run = Run({}, error=" ".join([str(error), *causes(folder / f"{bench}.log")]),
                  cpu_s=spice.cpu_seconds() - before)
    folder.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps({"stamp": inputs, **dataclasses.asdict(run)}, indent=1) + "\n")
    return run


def causes(log, count=2):
    """The first lines of an ngspice log that name where a run stalled."""
    try:
        text = log.read_text()
    except OSError:
        return []
    found = re.findall(r"(?im)^.*(?:trouble with node|could not be simulated).*$", text)
    return [f"({line.strip()})" for line in dict.fromkeys(found)][:count]


# the document

def revision():
    """The commit and the ip/ and bench/ files that differ from it."""
    def git(*args):
        try:
            done = subprocess.run(["git", "--no-optional-locks", *args], cwd=spice.ROOT,
                                  capture_output=True, text=True, check=True)
        except (OSError, subprocess.CalledProcessError):
            return ""
        return done.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    # each line is two status letters, a space and the path; the output comes back stripped, which
    # takes the first line's leading space
    changed = git("status", "--porcelain", "--", "ip", "bench").splitlines()
    return commit, [line.split(maxsplit=1)[1] for line in changed if line.strip()]


def cell(verdict):
    if verdict.status == "not run":
        return "not run"
    value = "missing" if verdict.value is None else f"{verdict.value:.4g}"
    return value if verdict.status == "no target" else f"{value} {verdict.status}"


def document(results, crossings, benches, command, commit="unknown", changed=()):
    """doc/crossings.md from the runs so far: results[crossing][bench] is a Run."""
    every = spice.corners()
    lines = [f"Generated by tyrwake/crossings.py with `{command}`; do not edit.", "",
             "# Crossings", "",
             "Each block's shortest bench runs once at each crossing of process, supply and "
             "temperature that the specification's ranges allow, outside sign-off. Every figure "
             "is schematic (the blocks in ip/ as transistors), and each run is the bench exactly "
             "as `python3 -m tyrwake.block BENCH` runs it, with the crossing's corner header. The "
             "ring's range comes from the bands bench, all 32 bands at 0.3 and 0.7 vdd.", "",
             f"The runs used the circuits and benches of commit {commit}"
             + (f", except these files, which differed from it in the working tree: "
                f"{', '.join(changed)}." if changed else "."), "",
             "| Crossing | Models | vdd (V) | Temperature (°C) | rscale | cscale |",
             "|---|---|---|---|---|---|"]
    for name in crossings:
        corner = every[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {corner['params']['rscale']:g} | {corner['params']['cscale']:g} |")

    lines += ["", "## Results", "",
              "A figure passes when it lies within its target. A row with no target is printed "
              "for comparison with the block note. A row that combines benches uses their runs at "
              "the same crossing.", "",
              "| Block | Figure | Target | Source | " + " | ".join(crossings) + " |",
              "|---|---|---|---|" + "---|" * len(crossings)]
    failures = []
    for bench in benches:
        row = [BLOCKS.get(bench, bench), f"{bench} bench runs to its end", "no error",
               "the bench's log"]
        for name in crossings:
            run = results.get(name, {}).get(bench)
            row.append("not run" if run is None else "fail" if run.error else "pass")
        lines.append("| " + " | ".join(row) + " |")
        for target in TARGETS:
            if terms(target.formula)[0][1] != bench:
                continue
            row = [target.block, formula_text(target.formula), limit_text(target), target.source]
            for name in crossings:
                verdict = judge(target, results.get(name, {}))
                row.append(cell(verdict))
                # a failed bench is listed once below, not with each of its figures
                if verdict.status == "fail" and not verdict.reason.endswith("bench failed"):
                    value = "" if verdict.value is None else f" = {verdict.value:.4g} {target.unit}"
                    failures.append(f"- {name}: {formula_text(target.formula)}{value.rstrip()}, "
                                    f"target {limit_text(target)} ({verdict.reason}).")
            lines.append("| " + " | ".join(row) + " |")

    errors = [f"- {bench} at {name}: {run.error}" for bench in benches for name in crossings
              if (run := results.get(name, {}).get(bench)) is not None and run.error]
    lines += ["", "## Failures", ""]
    if errors:
        lines += ["Benches that failed to run to their end, with the error they gave:", ""] + errors + [""]
    if failures:
        lines += ["Figures outside their targets, or missing:", ""] + failures
    if not errors and not failures:
        lines.append("None.")

    unrun = []
    for bench in benches:
        missing = [name for name in crossings if results.get(name, {}).get(bench) is None]
        if missing:
            unrun.append(f"- {bench} at {', '.join(missing)}")
    if unrun:
        lines += ["", "## Not run", "",
                  "The command above did not make these runs (it was stopped before them, or "
                  "has not reached them yet):", ""] + unrun

    lines += ["", "## CPU", "",
              "CPU seconds of each run on one core, from the ngspice processes of the run.", "",
              "| Bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    for bench in benches:
        row = [bench]
        for name in crossings:
            run = results.get(name, {}).get(bench)
            row.append("" if run is None else f"{run.cpu_s:.0f}")
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=list(spice.CROSSINGS),
                        help="run only this crossing (repeatable)")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="run only this bench (repeatable)")
    parser.add_argument("--output", default=str(DOC))
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, one core each")
    parser.add_argument("--keep", action="store_true",
                        help="take saved runs whose corner, cells and bench are unchanged")
    args = parser.parse_args(argv)

    crossings = args.crossing or list(spice.CROSSINGS)
    benches = [bench for bench in BENCHES if bench in (args.bench or BENCHES)]
    command = shlex.join(["python3", "-m", "tyrwake.crossings",
                          *(sys.argv[1:] if argv is None else argv)])
    commit, changed = revision()
    output = pathlib.Path(args.output)

    # Each run has one ngspice on one core, and the document is rewritten after every run. Files
    # of ip/ and bench/ that differ from the commit at any run's start are all listed.
    spice.WORKERS = 1
    results = {name: {} for name in crossings}

    def task(bench, name):
        return revision()[1], run_one(bench, name, args.keep)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        pending = {pool.submit(task, bench, name): (bench, name)
                   for bench in benches for name in crossings}
        for future in concurrent.futures.as_completed(pending):
            bench, name = pending[future]
            differing, run = future.result()
            changed = sorted(set(changed) | set(differing))
            results[name][bench] = run
            state = f"error: {run.error}" if run.error else f"{len(run.figures)} figures"
            print(f"{bench} at {name}: {state}, {run.cpu_s:.0f} s", flush=True)
            output.write_text(document(results, crossings, benches, command, commit, changed))

    failed = [(name, target) for name in crossings for target in TARGETS
              if judge(target, results[name]).status == "fail"]
    errors = [(name, bench) for name in crossings for bench in benches if results[name][bench].error]
    print(f"{len(errors)} runs failed, {len(failed)} figures failed; see {output}")
    return 1 if failed or errors else 0


if __name__ == "__main__":
    sys.exit(main())
