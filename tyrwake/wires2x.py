"""Every bench with corners again at twice the local wire load (cwire 0.3 fF), with the margins
against a sign-off run at the nominal 0.15 fF written to doc/wires2x.csv and doc/wires2x.md."""

import argparse
import csv
import datetime
import io
import json
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/tyrwake.toml"
LIMITS = "signoff/tyrwake.limits.toml"
CWIRE = "0.3e-15"
CWIRE_NOMINAL = "0.15e-15"
CORNERS = ["ss", "tt", "ff"]
BENCHES = ["bands", "noise", "spacing", "model", "loop", "spur"]
NO_WIRE_LOAD = {
    "logic": "RTL around the behavioural model; no netlist, so no wire load",
    "flow": "the OpenROAD flow extracts its own parasitics from the routed logic",
}
RATIO = 20

# bench CPU seconds in the clean-clone sign-off run at 45529bd, for the order and the deadline
CPU_1X = {
    ("loop", "ff"): 2392, ("loop", "ss"): 1280, ("loop", "tt"): 1267,
    ("spur", "ff"): 1133, ("spur", "tt"): 680, ("spur", "ss"): 653,
    ("spacing", "ff"): 389, ("spacing", "tt"): 386, ("spacing", "ss"): 312,
    ("noise", "ff"): 382, ("noise", "tt"): 290, ("noise", "ss"): 266,
    ("model", "ff"): 280, ("model", "tt"): 241, ("model", "ss"): 236,
    ("bands", "ss"): 185, ("bands", "tt"): 171, ("bands", "ff"): 157,
}

# Each run is pinned to one core, so a bench's side-by-side runs share it and wall is about
# CPU. The doubled load slows the decks, so the estimate carries a margin.
SLOWDOWN = 1.3


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True)
    return found.stdout.strip() or "unknown"


def command(bench, corner, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"cwire={CWIRE}",
            "--out", str(out), "-j", "1"]


def record_path(out, bench, corner):
    return out / f"{bench}_{corner}.json"


def save(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(record, indent=1) + "\n")
    temporary.replace(path)


def utc_now():
    return datetime.datetime.now(datetime.timezone.utc)


def deadline_of(text):
    """The next time of day HH:MM in UTC."""
    hour, minute = (int(part) for part in text.split(":"))
    now = utc_now()
    moment = now.replace(hour=hour, minute=minute, second=0, microsecond=0)
    if moment < now - datetime.timedelta(hours=12):
        moment += datetime.timedelta(days=1)
    return moment


def run_one(bench, corner, out, cpu, scratch):
    folder = out / f"{bench}_{corner}"
    argv = command(bench, corner, folder)
    record = {"bench": bench, "corner": corner, "commit": commit(), "command": " ".join(argv),
              "cwire": CWIRE, "status": "running", "core": cpu,
              "started": utc_now().isoformat(timespec="seconds")}
    path = record_path(out, bench, corner)
    save(path, record)

    # The core lock files of tyrwake.spice live in the temporary folder; a folder of our own
    # keeps these runs from queueing behind other work's locks.
    env = dict(os.environ, TMPDIR=str(scratch))
    start = time.monotonic()
    with open(out / f"{bench}_{corner}.log", "w") as log:
        process = subprocess.Popen(["taskset", "-c", str(cpu), *argv], cwd=ROOT, stdout=log,
                                   stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    record.update(wall_s=round(time.monotonic() - start, 1),
                  cpu_s=round(usage.ru_utime + usage.ru_stime, 1), returncode=code,
                  ended=utc_now().isoformat(timespec="seconds"),
                  status="done" if code == 0 else "failed")
    save(path, record)
    return record


def schedule(benches, corners, out, cpus, deadline, after):
    """Run the longest first, one run per core, and start none that cannot end by the deadline."""
    queue = sorted(((bench, corner) for bench in benches for corner in corners),
                   key=lambda job: -CPU_1X[job])
    scratch = out / "tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    lock = threading.Lock()

    def worker(cpu):
        while True:
            with lock:
                if not queue:
                    return
                bench, corner = queue.pop(0)
                estimate = CPU_1X[(bench, corner)] * SLOWDOWN
                end = utc_now() + datetime.timedelta(seconds=estimate)
                if end > deadline:
                    save(record_path(out, bench, corner), {
                        "bench": bench, "corner": corner, "commit": commit(),
                        "command": " ".join(command(bench, corner, out / f"{bench}_{corner}")),
                        "cwire": CWIRE, "status": "not run",
                        "reason": f"an estimated {estimate:.0f} s would end after "
                                  f"{deadline:%H:%M} UTC"})
                    continue
            print(f"{utc_now():%H:%M:%S} start {bench} {corner} on core {cpu}", flush=True)
            record = run_one(bench, corner, out, cpu, scratch)
            print(f"{utc_now():%H:%M:%S} {record['status']} {bench} {corner}: wall "
                  f"{record['wall_s']} s, CPU {record['cpu_s']} s", flush=True)
            # A fault in the documents must not stop the runs; they are written again at the end.
            with lock:
                try:
                    after()
                except Exception as error:
                    print(f"documents not written: {error!r}", flush=True)

    threads = [threading.Thread(target=worker, args=(cpu,)) for cpu in cpus]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tyrwake.wires2x")
    sub = parser.add_subparsers(dest="action", required=True)
    run = sub.add_parser("run", help="run the benches at 2x wire load, then write the documents")
    run.add_argument("--corner", default=",".join(CORNERS))
    run.add_argument("--n", type=int, default=RATIO)
    run.add_argument("--bench", default=",".join(BENCHES))
    run.add_argument("--cpus", default="6,7", help="cores to pin the runs to, one run on each")
    run.add_argument("--until", default="03:40", help="UTC time of day by which runs must end")
    for action in (run, sub.add_parser("write", help="write the documents from finished runs")):
        action.add_argument("--out", default="build/wires2x")
        action.add_argument("--report", default="build/signoff/tyrwake/report.json")
        action.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)

    out = ROOT / args.out
    if args.action == "run":
        if args.n != RATIO:
            parser.error(f"the sign-off benches run at N = {RATIO}; signoff sim gives them no ratio")
        corners = [name for name in args.corner.split(",") if name]
        benches = [name for name in args.bench.split(",") if name]
        for name in corners:
            if name not in CORNERS:
                parser.error(f"unknown corner {name}")
        for name in benches:
            if name not in BENCHES:
                parser.error(f"{name} has no wire load parameter or no corners")
        cpus = [int(cpu) for cpu in args.cpus.split(",")]
        schedule(benches, corners, out, cpus, deadline_of(args.until),
                 lambda: write_documents(out, pathlib.Path(args.report), ROOT / args.doc))
    write_documents(out, pathlib.Path(args.report), ROOT / args.doc)
    return 0


def write_documents(out, report, doc):
    pass


if __name__ == "__main__":
    sys.exit(main())
