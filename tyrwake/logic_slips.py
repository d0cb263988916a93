"""Slips in the sequencer, each tried on a scratch copy of rtl/ with the Icarus cases."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

from . import spice

SEQ = "tyrwake_seq.sv"
ACQUIRE_RUN = "run     <= (in_window && !out_high && !out_low) ? run + 1'b1 : '0;"
ACQUIRE_LOCK = "if (in_window && !out_high && !out_low && run == 6'(LOCK_RUN - 1)) begin"
LOCKED_MONITOR = """                        outside <= (out_high || out_low) ? outside + 1'b1 : '0;
                        if ((out_high || out_low) && outside == 9'(MONITOR - 1)) begin
                            calibrated <= 1'b0;"""

# name, what it does, and the edits of tyrwake_seq.sv that make it
SLIPS = [
    ("lock_31", "lock after 31 cycles in the window", [("LOCK_RUN    = 32", "LOCK_RUN    = 31")]),
    ("lock_33", "lock after 33 cycles in the window", [("LOCK_RUN    = 32", "LOCK_RUN    = 33")]),
    ("loss_3", "lock dropped at 3 misses of 16", [("misses >= 5'd4", "misses >= 5'd3")]),
    ("loss_5", "lock dropped at 5 misses of 16", [("misses >= 5'd4", "misses >= 5'd5")]),
    ("loss_of_12", "misses counted over the last 12 cycles, not 16",
     [("history <= window_next[14:0];", "history <= {4'd0, window_next[10:0]};")]),
    ("trim_floor_division", "trim rounded down, not to nearest",
     [("16'(2 * TRIM_K) + $unsigned(take_a ? span_a : span_b)", "16'(2 * TRIM_K)")]),
    ("trim_floor_13", "lowest trim code 13",
     [("quotient < 7'd14 ? 6'd14", "quotient < 7'd13 ? 6'd13")]),
    ("trim_no_floor", "no lowest trim code",
     [("quotient < 7'd14 ? 6'd14 : quotient > 7'd63", "quotient > 7'd63")]),
    ("pair_below_wrong", "a sixth step reading too fast pairs the band with the next faster one",
     [("band_b <= trial + 1'b1;", "band_b <= trial - 1'b1;")]),
    ("pair_below_none", "a sixth step reading too fast measures one band",
     [("pair   <= trial != 5'd31;", "pair   <= 1'b0;")]),
    ("pair_above_none", "a sixth step reading too slow measures one band",
     [("pair   <= trial != 5'd0;", "pair   <= 1'b0;")]),
    ("lock_ignores_high", "lock counts with out_high set",
     [(ACQUIRE_RUN, ACQUIRE_RUN.replace(" && !out_high", "")),
      (ACQUIRE_LOCK, ACQUIRE_LOCK.replace(" && !out_high", ""))]),
    ("lock_ignores_low", "lock counts with out_low set",
     [(ACQUIRE_RUN, ACQUIRE_RUN.replace(" && !out_low", "")),
      (ACQUIRE_LOCK, ACQUIRE_LOCK.replace(" && !out_low", ""))]),
    ("monitor_255", "monitor after 255 cycles", [("MONITOR     = 256", "MONITOR     = 255")]),
    ("monitor_257", "monitor after 257 cycles", [("MONITOR     = 256", "MONITOR     = 257")]),
    ("locked_monitor_high_only", "the in-lock monitor reads out_high only",
     [(LOCKED_MONITOR, LOCKED_MONITOR.replace("(out_high || out_low)", "out_high"))]),
    ("locked_monitor_low_only", "the in-lock monitor reads out_low only",
     [(LOCKED_MONITOR, LOCKED_MONITOR.replace("(out_high || out_low)", "out_low"))]),
    ("locked_monitor_none", "no in-lock monitor",
     [(LOCKED_MONITOR, LOCKED_MONITOR.replace("(out_high || out_low) &&", "1'b0 &&"))]),
    ("timeout_1023", "acquisition timeout after 1023 cycles",
     [("ACQ_TIMEOUT = 1024", "ACQ_TIMEOUT = 1023")]),
    ("timeout_none", "no acquisition timeout",
     [("waited == 11'(ACQ_TIMEOUT - 1) ||", "1'b0 ||")]),
    ("retries_3", "cal_fail after three failed closings", [("RETRIES     = 4", "RETRIES     = 3")]),
    ("retries_5", "cal_fail after five failed closings", [("RETRIES     = 4", "RETRIES     = 5")]),
]


def make_copy(rtl, folder, edits):
    """rtl/ copied into folder with the edits made in the sequencer; each must match once."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(rtl, folder)
    path = folder / SEQ
    text = path.read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"{old!r} appears {text.count(old)} times in {SEQ}")
        text = text.replace(old, new)
    path.write_text(text)


def run_slip(name, edits, work, rtl):
    folder = work / name
    make_copy(rtl, folder / "rtl", edits)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    result = subprocess.run([sys.executable, "-m", "tyrwake.logic", "--engine", "icarus",
                             "--rtl", str(folder / "rtl")],
                            cwd=spice.ROOT, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    caught = re.findall(r"(?m)^case (\S+): FAIL", result.stdout)
    done = re.search(r"(?m)^failures = (\d+)$", result.stdout)
    if result.returncode != 0 or not done:
        return name, None
    return name, caught


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--slip", action="append", help="run only these slips")
    args = parser.parse_args(argv)
    work = (spice.ROOT / "build" / "logic_slips").resolve()
    work.mkdir(parents=True, exist_ok=True)
    slips = [slip for slip in SLIPS if not args.slip or slip[0] in args.slip]
    what = {name: text for name, text, _ in SLIPS}
    misses = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_slip, name, edits, work, spice.ROOT / "rtl")
                   for name, _, edits in slips]
        for future in futures:
            name, caught = future.result()
            if caught is None:
                print(f"{name}: the run did not complete ({what[name]})")
                misses += 1
            else:
                print(f"{name}: {', '.join(caught) if caught else 'MISSED'} ({what[name]})")
                misses += not caught
    print(f"slips = {len(slips)}")
    print(f"missed = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
