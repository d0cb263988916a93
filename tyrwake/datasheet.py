"""Datasheet tables from a sign-off report folder and the recorded make targets."""

import argparse
import csv
import io
import json
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = "tyrwake/datasheet.py"
CORNERS = ("ss", "tt", "ff")

# what made each row's figure, and whether it is schematic or model
RUNS = {
    "bands.fmin_ghz": ("bands bench, all 32 bands at 0.3 and 0.7 vdd", "schematic"),
    "bands.fmax_ghz": ("bands bench, all 32 bands at 0.3 and 0.7 vdd", "schematic"),
    "bands.overlap_pct": ("bands bench, all 32 bands at 0.3 and 0.7 vdd", "schematic"),
    "spur.spur_dbc": ("spur bench, whole transistor deck started in lock, canceller on from the first S2, "
                      "eight cycles detrended after two",
                      "schematic"),
    "spur.phase_error_ps": ("spur bench, the same run's largest phase error over its measured cycles", "schematic"),
    "spur.spur2_dbc": ("spur bench, the same run", "schematic"),
    "spur.power_mw": ("spur bench, the same run, eight lanes loaded", "schematic"),
    "spur.cancel_gain_db": ("spur bench, against a lock run in bypass beside it from the same start", "schematic"),
    "spur.cancel_gain_worst_db": ("spur bench, the same runs, largest of the 250 and 500 MHz sidebands",
                                  "schematic"),
    "spur.crosscheck_db": ("spur bench, control-line estimate against the output zero crossings", "schematic"),
    "noise.rj_ps": ("noise bench, estimate from charge-kick sensitivities and .noise", "schematic estimate"),
    "spacing.error_ps": ("spacing bench, 20 seeds of threshold mismatch, each tuned to 5.0 GHz", "schematic"),
    "balance.outside_count": ("balance bench, 20 seeds of threshold mismatch on bias, detector, pump and lock "
                              "window: seeds whose static phase offset lies outside the window", "schematic"),
    "balance.short_count": ("balance bench, the same seeds: those with less than 10 ps to a window edge",
                            "schematic"),
    "model.supply_pp_ps": ("model bench, fitted Ks, linear calculation: the ring's supply gain through the loop, "
                           "as the specification's row asks; the change of the reference path's own delay "
                           "with the supply, which the output follows at 100 kHz, is not included", "model"),
    "model.bw_min_mhz": ("model bench, model fitted to the blocks at the corner, N = 16 to 20", "model"),
    "model.bw_max_mhz": ("model bench, model fitted to the blocks at the corner, N = 16 to 20", "model"),
    "model.peaking_db": ("model bench, model fitted to the blocks at the corner, N = 16 to 20", "model"),
    "model.wake_ns": ("model bench, wake with the kept codes, the pump's start fitted from its wake deck", "model"),
    "model.wake_ppm": ("model bench, wake with the kept codes, the pump's start fitted from its wake deck: "
                       "frequency error over the ten reference cycles before 1 µs after the wake write", "model"),
    "model.cold_start_failures": ("model bench, the logic's RTL in Icarus around the loop fitted at the corner, "
                                  "the pump's up source from its power-up deck, rst_n 10 ns and 1 us after "
                                  "power-up, N = 16 to 20: runs without lock or with cal_fail",
                                  "model, the pump's power-up on schematic"),
    "loop.phase_error_ps": ("loop bench, settling run with the behavioural oscillator and divider", "schematic"),
    "loop.freq_error_ppm": ("loop bench, settling run with the behavioural oscillator and divider", "schematic"),
    "loop.check_count_error": ("loop bench, twenty cycles of the whole transistor deck from the 100 ps step",
                               "schematic"),
    "loop.check_sign_ok": ("loop bench, the same transistor run against the drift of a pump-off run", "schematic"),
    "loop.agreement_pct": ("loop bench, the model bench's fit at the corner against the twenty-cycle whole "
                           "transistor check, same step and start",
                           "model against schematic"),
    "logic.failures": ("logic bench, RTL around the model through d_cosim", "RTL"),
    "logic.cases": ("logic bench, RTL around the model through d_cosim", "RTL"),
    "logic.reset_unknowns": ("logic bench, reset test in Icarus", "RTL"),
    "flow.slack_slow_ps": ("flow bench, stock OpenROAD flow for asap7 with a 5 % derate", "routed logic"),
    "flow.slack_fast_ps": ("flow bench, stock OpenROAD flow for asap7 with a 5 % derate", "routed logic"),
    "flow.violations": ("flow bench, the detailed router's DRC count", "routed logic"),
}

# figures beside the rows, as printed by the benches: (bench, name, label, run)
LOOP_FIGURES = [
    ("loop", "band", "Band chosen for 5.0 GHz", "loop bench calibration"),
    ("loop", "icp_code", "Pump code", "loop bench calibration"),
    ("loop", "kvco", "Kvco at the chosen band (GHz/V)", "loop bench calibration"),
    ("loop", "window_cycles", "Cycles in the lock window before the canceller is asked for",
     "loop bench, settling run"),
    ("loop", "check_first_ps", "Phase error at the transistor check's start (ps)",
     "loop bench, whole transistor deck from the 100 ps step"),
    ("loop", "check_last_ps", "Phase error at the transistor check's end (ps)", "the same run"),
    ("loop", "check_drift_ps", "Drift with the pump off (ps a cycle)", "loop bench, pump-off run at the check's preset"),
    ("loop", "check_correction_ps", "The check's correction net of the drift (ps)", "loop bench, transistor check"),
    ("loop", "check_c1_charge_fc", "Charge onto C1 over the check (fC)", "loop bench, transistor check"),
    ("spur", "spur_off_dbc", "Reference spur, canceller off (dBc)",
     "spur bench, eight cycles before the canceller is asked for"),
    ("spur", "spur2_off_dbc", "500 MHz sideband, canceller off (dBc)", "the same run"),
    ("spur", "power_mw", "Supply power at 5.0 GHz, eight lanes (mW)", "spur bench, lock run, canceller on"),
    ("model", "margin_min_deg", "Least phase margin over N = 16 to 20 (degrees)", "model bench"),
    ("model", "bypass_margin_min_deg", "Least phase margin in bypass (degrees)", "model bench"),
    ("model", "step_difference_pct", "Model's 100 ps step against the linear calculation, normalised RMS difference (%)",
     "model bench"),
    ("model", "supply_transient_pp_ps", "Supply ripple jitter, model transient at the worst ratio (ps)",
     "model bench"),
    ("spacing", "sigma_ps", "Spacing error sigma over the seeds (ps)", "spacing bench"),
]

# the plan's CPU budget by bench on two cores, "After the ring, evidence and logic" (s); the
# spacing bench's is for four times the ring's inverters, and the loop bench's for its single run
BUDGET = {"bands": 300, "noise": 650, "spacing": 1900, "model": 600, "loop": 3400, "spur": 1600,
          "logic": 900, "flow": 750, "faults": 1150}
BENCHES = ("bands", "noise", "spacing", "balance", "model", "loop", "spur", "logic", "flow")

# plot name pattern, the run that draws it, and the sources it shows
PLOTS = [
    (r"bands_(?P<corner>\w+)\.png", "band ranges from vl to vh of all 32 bands, `make bands CORNER={corner}`, "
     "schematic", ("ip/ring.sp", "ip/bandbank.sp", "ip/buffer.sp", "ip/bias.sp", "ip/tapload.sp")),
    (r"lock_(?P<corner>\w+)_n(?P<ratio>\d+)_transistors\.png", "lock transient of the whole transistor deck "
     "from the 100 ps step, the loop bench's twenty-cycle check at {corner}, N = {ratio} (`make loop`, or "
     "`python3 -m tyrwake.loop --checked FOLDER --check-plot PNG` on a finished check), schematic", ("ip",)),
    (r"lock_(?P<corner>\w+)_n(?P<ratio>\d+)\.png", "lock transient, loop bench settling run with the behavioural "
     "oscillator and divider, `make loop CORNER={corner} N={ratio}`, schematic", ("ip", "model")),
    (r"noise_(?P<corner>\w+)\.png", "phase noise at 5.0 GHz by source, `make noise CORNER={corner}`, "
     "schematic estimate", ("ip",)),
    (r"agreement_(?P<corner>\w+)\.png", "phase error after the 100 ps step, the model fitted at {corner} against "
     "the whole transistor deck's twenty-cycle check, `python3 -m tyrwake.loop --corner {corner} "
     "--agreement-plot PNG`, model and schematic", ("ip", "model", "tyrwake/model.py")),
    (r"logic_layout\.png", "routed control logic, M2 to M7, `make flow`", ("rtl", "flow")),
]

# analog top ports (ip/tyrwake.sp), buses by their stem
TOP_PINS = {
    "clk500": ("in", "500 MHz reference input, halved to ref"),
    "cancel_req": ("in", "canceller request from the logic, retimed to S2"),
    "bias_en": ("in", "bias enable"),
    "ring_en": ("in", "ring enable"),
    "pump_en": ("in", "pump enable"),
    "preset": ("in", "filter preset: 00 released, 01 vl, 10 vm, 11 vh"),
    "band": ("in", "band code, 0 the fastest"),
    "icp": ("in", "pump trim code"),
    "n": ("in", "divide ratio, N = 16 + n"),
    "lane": ("out", "the eight phases, each into 30 fF of lane wiring"),
    "ref": ("out", "250 MHz reference, the logic's clock"),
    "fdiv": ("out", "divider output"),
    "vctrl": ("out", "control voltage, for observation"),
    "in_window": ("out", "lock window detector"),
    "above": ("out", "vctrl over vh (band too slow)"),
    "below": ("out", "vctrl under vl (band too fast)"),
    "out_high": ("out", "vctrl over the 0.8 vdd monitor tap"),
    "out_low": ("out", "vctrl under the 0.2 vdd monitor tap"),
    "cancel_on": ("out", "canceller in use"),
    "vdd": ("supply", "0.7 V"),
    "vss": ("supply", "ground"),
}

LOGIC_PINS = {
    "clk": "ref, 250 MHz",
    "rst_n": ("asynchronous reset, active low, released on ref at any time after power-up; the band "
              "search starts 1.5 µs later"),
    "fdiv": "divider output, counted in its own domain",
    "above": "window comparator, band too slow",
    "below": "window comparator, band too fast",
    "out_high": "monitor comparator at 0.8 vdd",
    "out_low": "monitor comparator at 0.2 vdd",
    "in_window": "lock window detector",
    "reg_we": "register write enable",
    "reg_addr": "register address",
    "reg_wdata": "register write data",
    "reg_rdata": "register read data, one cycle after reg_addr",
    "bias_en": "bias enable",
    "ring_en": "ring enable",
    "pump_en": "pump enable",
    "cancel_req": "canceller request",
    "preset": "filter preset",
    "band": "band code",
    "icp": "pump trim code",
    "nsel": "divider select, N = 16 + nsel (the top's n)",
    "lock": ("lock. Lock is declared on phase alone, so when it rises after a close or a wake the "
             "frequency can still be more than 100 ppm off; it settles within 100 ppm inside the wake "
             "row's 1 µs."),
    "cal_fail": "calibration failure",
}

REGISTER_FIELDS = {
    "standby": "standby request",
    "cancel_mode": "canceller mode, 0 auto (with lock), 2 on (in the lock window), 1 and 3 off",
    "nsel": "N = 16 + nsel, a write reruns the search",
    "band_override": "force the band",
    "band_forced": "forced band, a write restarts calibration",
    "icp_override": "force the pump code",
    "icp_forced": "forced pump code",
    "lock": "lock",
    "cal_fail": "calibration failure",
    "cancel_req": "canceller request",
    "busy": "calibrating",
    "band": "band in use",
    "icp": "pump code in use",
    "count_low": "count at vl of the band in use",
    "count_high": "count at vh of the band in use",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"


class DatasheetError(Exception):
    pass


# report folder

def read_limits(path):
    data = tomllib.loads(pathlib.Path(path).read_text())
    return data.get("corner", []), data.get("spec", [])


def read_rows(limits, config=None):
    """The corners and rows of the locked limits, then the rows the configuration adds itself."""
    corners, rows = read_limits(limits)
    if config is not None and pathlib.Path(config).exists():
        rows = rows + tomllib.loads(pathlib.Path(config).read_text()).get("spec", [])
    return corners, rows


def read_values(report):
    values = {}
    with open(report / "spec" / "values.csv", newline="") as handle:
        for line in csv.DictReader(handle):
            values[line["row"], line["where"]] = line
    return values


def read_statuses(report, rows):
    """The Status column of the report's table, matched to the rows in order."""
    lines = [line for line in (report / "spec" / "table.md").read_text().splitlines()
             if line.startswith("|") and not line.startswith("|---")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[1:]]
    if len(cells) != len(rows):
        raise DatasheetError(f"spec/table.md has {len(cells)} rows, the limits {len(rows)}")
    statuses = {}
    for row, line in zip(rows, cells):
        if line[0] != row["about"]:
            raise DatasheetError(f"spec/table.md: '{line[0]}' where {row['name']} was expected")
        statuses[row["name"]] = line[-1]
    return statuses


def printed(text):
    """Lines 'name = number' of a bench's output."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match:
            found[match[1]] = match[2]
    return found


def read_logs(report):
    """Printed figures of every bench and corner, with the calibration and CPU lines."""
    logs = {}
    for path in sorted((report / "spec").glob("*/*/command.log")):
        text = path.read_text(errors="replace")
        found = printed(text)
        calibration = re.search(r"^# corner \w+, N = \d+, band (\d+), vctrl (\S+) V, Kvco (\S+) GHz/V, "
                                r"icp code (\d+)", text, re.M)
        if calibration:
            found.update(band=calibration[1], vctrl=calibration[2], kvco=calibration[3],
                         icp_code=calibration[4])
        cpu = cpu_of(text)
        if cpu is not None:
            found["cpu"] = cpu
        found["text"] = text
        logs[path.parent.parent.name, path.parent.name] = found
    return logs


def cpu_of(text):
    """CPU seconds a bench's output gives for the whole bench."""
    found = printed(text)
    for name in ("bench_cpu_s", "cpu_s"):
        if name in found:
            return float(found[name])
    match = re.search(r"^simulation CPU: (\S+) s", text, re.M)
    if match:
        return float(match[1])
    match = re.search(r"^flow: exit \d+, \S+ s wall, (\S+) s CPU", text, re.M)
    if match:
        return float(match[1])
    return None


def fault_cpu(report):
    found = {}
    for fault in sorted(path for path in (report / "faults").glob("*") if path.is_dir()):
        seconds = [cpu_of(path.read_text(errors="replace")) for path in fault.rglob("command.log")]
        seconds = [value for value in seconds if value is not None]
        found[fault.name] = sum(seconds) if seconds else None
    return found


def commit_of(folder):
    try:
        done = subprocess.run(["git", "--no-optional-locks", "rev-parse", "--short", "HEAD"],
                              cwd=folder, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return None
    return done.stdout.strip() if done.returncode == 0 else None


# number formats

def decimals(text):
    return len(text.split(".")[1]) if "." in text else 0


def shown(text, unit=""):
    """A recorded figure as printed, with counts (no unit, or seeds) as integers."""
    if unit in ("", "seeds") and re.fullmatch(r"-?\d+\.0*", text):
        return text.split(".")[0]
    return text


def thousands(seconds):
    return f"{seconds:,.0f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


def margin(row, value):
    """How far a figure is inside its limit, in the row's unit; below zero it is outside."""
    candidates = []
    if "max" in row:
        candidates.append(row["max"] - value)
    if "min" in row:
        candidates.append(value - row["min"])
    return min(candidates)


def margin_text(number, places):
    places = min(places, 3)
    text = f"{number:.{places}f}"
    return "0" if float(text) == 0 else text


# tables

def table(head, lines):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def rows_block(rows, values, statuses):
    lines = []
    for row in rows:
        figure = row["figure"]
        if figure not in RUNS:
            raise DatasheetError(f"no run description for {figure} (row {row['name']})")
        run, kind = RUNS[figure]
        unit = row.get("unit", "")
        cells, margins = [], []
        for corner in CORNERS:
            recorded = values.get((row["name"], corner))
            if recorded is None:
                cells.append("")
                continue
            value = float(recorded["value"])
            inside = margin(row, value)
            text = shown(recorded["value"], unit)
            places = max(decimals(text), decimals(str(row.get("max", row.get("min")))))
            margins.append((inside, places))
            cells.append(text + (" (missed)" if inside < 0 else ""))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if margins:
            least, places = min(margins)
            least_text = margin_text(least, places) + (f" {unit}" if unit else "")
        else:
            least_text = "not run"
        status = statuses.get(row["name"], "not in the report")
        lines.append([name, limit_text(row), *cells, least_text, status, run, kind])
    return table(["Row", "Limit", "ss", "tt", "ff", "Least margin", "Status", "Run", "Kind"], lines)


def loop_block(logs):
    kinds = {"model": "model"}
    lines = []
    for bench, name, label, run in LOOP_FIGURES:
        cells = [logs.get((bench, corner), {}).get(name, "not printed") for corner in CORNERS]
        lines.append([label, *cells, run, kinds.get(bench, "schematic")])
    return table(["Figure", "ss", "tt", "ff", "Run", "Kind"], lines)


def celsius(text):
    return re.sub(r"(\d) C\b", "\\1 °C", text)


def drift_block(logs):
    lines, conditions = [], []
    for corner in CORNERS:
        found = logs.get(("model", corner), {})
        text = found.get("text", "")
        held = {"1": "yes", "0": "no"}.get(found.get("drift_wake_held"), "not printed")
        temperature = re.search(r"^# ks \S+ GHz/V, tc \S+ ppm/K, drift (.*)$", text, re.M)
        wake = re.search(r"^# drift wake at (\S+ V), (\S+ C), N = (\d+)", text, re.M)
        lines.append([corner, found.get("drift_tolerance_pct", "not printed"),
                      found.get("drift_room_mv", "not printed"),
                      celsius(f"{wake[1]}, {wake[2]}, N = {wake[3]}") if wake else "not printed", held,
                      celsius(temperature[1]) if temperature else "not printed"])
        for match in re.finditer(r"^# drift to (\S+) V, (\S+) C: ring moves (\S+) MHz, least room to a "
                                 r"monitor tap (\S+) mV \(N = (\d+)\)", text, re.M):
            conditions.append([corner, f"{match[1]} V, {match[2]} °C", match[3], match[4], match[5]])
    first = table(["Corner", "Ring drift a kept band tolerates (%)", "Least room to a monitor tap (mV)",
                   "Wake at", "Lock held on the kept band", "Ring drift from 25 °C"], lines)
    second = table(["Calibrated at", "Held at", "Ring moves (MHz)", "Room to a monitor tap (mV)", "N"],
                   conditions)
    return first + "\n\nEach condition the model bench held a kept band at:\n\n" + second


def device_lines(text, folder=None):
    """Device lines a deck simulates: its top level's N lines, with each instance's cell expanded.

    A line with m=k counts once, as ngspice evaluates it once. Files that the deck includes are
    read from folder, where one is given and the file is there.
    """
    joined = re.sub(r"\n\+", " ", text)
    if folder is not None:
        def included(match):
            path = pathlib.Path(folder) / match[1].strip("'\"")
            return path.read_text(errors="replace") if path.suffix == ".sp" and path.is_file() else ""
        joined = re.sub(r"(?im)^\.inc(?:lude)?\s+(\S+)[^\n]*$", included, joined)
    cells, top, current = {}, [], None
    for line in joined.splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            current = cells.setdefault(tokens[1].lower(), [])
        elif word == ".ends":
            current = None
        else:
            (top if current is None else current).append(tokens)

    def count(lines, seen=()):
        total = 0
        for tokens in lines:
            first = tokens[0][0].lower()
            if first == "n":
                total += 1
            elif first == "x":
                name = [token for token in tokens[1:] if "=" not in token][-1].lower()
                if name in cells and name not in seen:
                    total += count(cells[name], seen + (name,))
        return total

    return count(top)


def bench_lines(report):
    """Device lines of each bench's largest deck in a report folder, by bench."""
    found = {}
    for deck in (report / "spec").glob("*/*/**/*.sp"):
        bench = deck.relative_to(report / "spec").parts[0]
        try:
            lines = device_lines(deck.read_text(errors="replace"), deck.parent)
        except (OSError, IndexError):
            continue
        found[bench] = max(found.get(bench, 0), lines)
    return found


def cpu_table(logs, faults=None, lines=None):
    """CPU of each bench and corner against the plan's budget, for the datasheet and the README.

    lines, when given, holds each bench's device lines (bench_lines), printed beside its CPU.
    """
    rows, total = [], 0.0
    for bench in BENCHES:
        cells, sum_bench = [], 0.0
        for corner in CORNERS:
            seconds = logs.get((bench, corner), {}).get("cpu")
            if seconds is None:
                cells.append("")
                continue
            cells.append(thousands(seconds))
            sum_bench += seconds
        total += sum_bench
        budget = thousands(BUDGET[bench]) if bench in BUDGET else "none"
        row = [bench, *cells, thousands(sum_bench), budget]
        if lines is not None:
            row.insert(1, thousands(lines[bench]) if bench in lines else "")
        rows.append(row)
    blank = [""] if lines is not None else []
    if faults is not None:
        known = [seconds for seconds in faults.values() if seconds is not None]
        total += sum(known)
        rows.append([f"faults ({len(faults)})", *blank, "", "", "", thousands(sum(known)),
                     thousands(BUDGET["faults"])])
    rows.append(["Total", *blank, "", "", "", thousands(total), thousands(sum(BUDGET.values()))])
    head = ["Bench", "ss", "tt", "ff", "Total (s)", "Budget (s)"]
    if lines is not None:
        head.insert(1, "Device lines")
    return table(head, rows)


def cpu_block(report, logs, faults, summary):
    lines = [cpu_table(logs, faults, bench_lines(report)), ""]
    missing = [f"{bench} at {corner}" for bench in BENCHES for corner in CORNERS
               if (bench, corner) in logs and logs[bench, corner].get("cpu") is None]
    if missing:
        lines += ["No CPU figure was printed by " + ", ".join(missing) + ".", ""]
    listed = ", ".join(f"{name} {thousands(seconds)} s" if seconds is not None else f"{name} not printed"
                       for name, seconds in faults.items())
    checks = summary.get("checks", {})
    walls = [f"{name} {thousands(checks[name]['seconds'])} s" for name in ("spec", "faults") if name in checks]
    lines.append(f"The faults are the planted faults' own bench runs ({listed}). The logic and flow benches "
                 f"have no corner and run once. The report gives the wall time of each check: "
                 f"{', '.join(walls)}.")
    return "\n".join(lines)


def wires2x_rows(path):
    """The comment lines and rows of doc/wires2x.csv, with its columns found by name."""
    lines = pathlib.Path(path).read_text().splitlines()
    notes = [line.lstrip("# ").strip() for line in lines if line.startswith("#")]
    reader = csv.DictReader(io.StringIO("\n".join(line for line in lines
                                                  if line.strip() and not line.startswith("#"))))
    head = reader.fieldnames or []

    def column(*words, without=(), needed=True):
        for name in head:
            low = name.lower()
            if all(word in low for word in words) and not any(word in low for word in without):
                return name
        if needed:
            raise DatasheetError(f"{path}: no column with {' and '.join(words)} in {head}")
        return None

    names = {"row": column("row"), "corner": column("corner"), "limit": column("limit"),
             "kind": column("kind"), "x1": column("1x", without=("margin", "status")),
             "x2": column("2x", without=("margin", "status")), "margin1": column("margin", "1x"),
             "margin2": column("margin", "2x"), "run": column("run"),
             "unit": column("unit", needed=False), "status": column("status", needed=False),
             "note": column("note", needed=False)}
    rows = [{key: (line.get(name) or "").strip() if name else "" for key, name in names.items()}
            for line in reader]
    return notes, rows


def wires2x_block(path, rows):
    if not path.exists():
        return ("The doubled wire load has not been run: there is no doc/wires2x.csv (`make wires2x`), "
                "so no margin at 2x is given here.")
    stretch = {row["name"] for row in rows if row.get("stretch")}
    notes, found = wires2x_rows(path)
    lines, failing, missing = [], [], []
    for line in found:
        try:
            after = float(line["margin2"])
            moved = f"{after - float(line['margin1']):+.3g}"
        except ValueError:
            after, moved = None, ""
        status = line["status"] or ("missing" if after is None else "met" if after >= 0 else "fails")
        if after is None:
            missing.append(f"{line['row']} at {line['corner']} ({line['note'] or status})")
        elif after < 0 and line["row"] not in stretch:
            failing.append(f"{line['row']} at {line['corner']} (margin {line['margin1']} at 1x, "
                           f"{line['margin2']} at 2x)")
        bound = {"max": "at most", "min": "at least"}.get(line["kind"].lower(), line["kind"])
        limit = f"{bound} {line['limit']}" + (f" {line['unit']}" if line["unit"] else "")
        name = line["row"] + (" (stretch)" if line["row"] in stretch else "")
        lines.append([name, line["corner"], limit, line["x1"], line["x2"], line["margin1"], line["margin2"],
                      moved, status, line["run"]])
    out = ["From doc/wires2x.csv (`make wires2x`, cwire doubled to 0.3 fF on every local net), "
           "whose header reads:", ""]
    out += [f"- {note}" for note in notes]
    out += ["", table(["Row", "Corner", "Limit", "1x", "2x", "Margin at 1x", "Margin at 2x", "Change",
                       "At 2x", "Run at 2x"], lines)]
    if failing:
        out += ["", "These binding rows are outside their limits at 2x, so they would fail after layout: "
                + "; ".join(failing) + ". doc/wires2x.md gives the runs behind them."]
    else:
        out += ["", "No binding row is outside its limit at 2x."]
    if missing:
        out += ["", "No figure at 2x for: " + "; ".join(missing) + "."]
    return "\n".join(out)


def power_block(path):
    """doc/power.md under the datasheet's own heading; None keeps the hand-written section."""
    if not path.exists():
        return None
    lines = []
    for line in path.read_text().splitlines():
        if re.match(r"# ", line):
            continue
        lines.append("#" + line if line.startswith("##") else line)
    body = "\n".join(lines).strip()
    return f"From doc/power.md, which `make power` writes.\n\n{body}"


def corners_block(corners):
    lines = []
    for corner in corners:
        params = corner.get("params", {})
        lines.append([corner["name"], corner.get("process", ""), corner.get("vdd", ""), corner.get("temp", ""),
                      params.get("rscale", ""), params.get("cscale", ""),
                      f"{params['cwire'] * 1e15:g}" if "cwire" in params else "",
                      f"{params['clane'] * 1e15:g}" if "clane" in params else "",
                      f"{params['vt_sigma'] * 1e3:g}" if "vt_sigma" in params else ""])
    return table(["Corner", "Models", "vdd (V)", "Temperature (°C)", "rscale", "cscale",
                  "Wire load on each local net (fF)", "Lane load (fF)", "Threshold sigma (mV)"], lines)


# pins and registers

def top_ports(netlist):
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(r"^\.subckt\s+tyrwake\s+(.*)$", text, re.M | re.I)
    if not match:
        raise DatasheetError("no .subckt tyrwake in the top netlist")
    buses = {}
    for port in match[1].split():
        stem, index = re.fullmatch(r"(.*?)(\d*)", port).groups()
        if index and stem in TOP_PINS:
            buses.setdefault(stem, []).append(int(index))
        else:
            buses.setdefault(port, [])
    return buses


def sv_ports(text, module):
    match = re.search(rf"\bmodule\s+{module}\b.*?\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"no module {module}")
    ports = []
    for direction, high, low, name in re.findall(r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)",
                                                 match[1]):
        ports.append((name, direction, int(high) - int(low) + 1 if high else 1))
    return ports


CLOCK_NOTE = ("The figures hold for clk500 at 50 % duty with 20 ps edges behind 1 kΩ, as the benches drive "
              "it. By calculation a duty under about 46 % lets the pump's pulses at ss run past S1, and no "
              "other duty has been run.")


def pins_block(netlist, rtl_top):
    lines = []
    for stem, indices in top_ports(netlist).items():
        direction, meaning = TOP_PINS.get(stem, ("", "not described"))
        name = f"{stem}{max(indices)}..{stem}{min(indices)}" if indices else stem
        lines.append([name, direction, len(indices) or 1, meaning])
    analog = table(["Pin", "Direction", "Width", "Meaning"], lines)
    lines = [[name, "in" if direction == "input" else "out", width, LOGIC_PINS.get(name, "not described")]
             for name, direction, width in sv_ports(rtl_top, "tyrwake_ctrl")]
    logic = table(["Port", "Direction", "Width", "Meaning"], lines)
    return (f"The top level, from ip/tyrwake.sp:\n\n{analog}\n\n{CLOCK_NOTE}\n\n"
            f"The control logic, from rtl/tyrwake_ctrl.sv:\n\n{logic}")


def registers(text):
    """Address, name, access, bit layout and reset of each register of tyrwake_regs."""
    widths = {name: width for name, _, width in sv_ports(text, "tyrwake_regs")}
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam\s+logic\s*\[3:0\]\s*(ADDR_\w+)\s*=\s*4'h([0-9A-Fa-f]+);", text)}
    resets = {}
    reset = re.search(r"if \(!rst_n\) begin(.*?)end else begin", text, re.S)
    for name, width, base, digits in re.findall(r"(\w+)\s*<=\s*(\d+)'([dbh])(\w+);", reset[1] if reset else ""):
        resets[name] = int(digits, {"d": 10, "b": 2, "h": 16}[base])

    written = {}
    write = re.search(r"if \(reg_we\) begin\s*case \(reg_addr\)(.*?)endcase", text, re.S)
    for arm in re.split(r"\n\s*(?=ADDR_\w+:)", write[1] if write else ""):
        head = re.match(r"\s*(ADDR_\w+):", arm)
        if head:
            for name, high, low in re.findall(r"(\w+)\s*<=\s*reg_wdata\[(\d+)(?::(\d+))?\]", arm):
                written.setdefault(head[1], {})[name] = (int(high), int(low or high))

    found = []
    for name, expression in re.findall(r"(ADDR_\w+):\s*reg_rdata\s*<=\s*(.+?);", text):
        parts = [part.strip() for part in expression.strip("{}").split(",")]
        bit, fields = 8, []
        for part in parts:
            constant = re.fullmatch(r"(\d+)'[dbh]\w+", part)
            sliced = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", part)
            if constant:
                width, field = int(constant[1]), None
            elif sliced:
                width, field = int(sliced[2]) - int(sliced[3]) + 1, part
            elif part in widths:
                width, field = widths[part], part
            else:
                raise DatasheetError(f"register {name}: cannot size {part}")
            bit -= width
            if field:
                fields.append((field, bit + width - 1, bit))
        if bit != 0:
            raise DatasheetError(f"register {name}: {8 - bit} bits read")
        writes = written.get(name, {})
        for field, (high, low) in writes.items():
            if (field, high, low) not in fields:
                raise DatasheetError(f"register {name}: {field} is written at [{high}:{low}] but read elsewhere")
        value = sum(resets.get(field, 0) << low for field, _, low in fields) if writes else None
        found.append({"address": addresses[name], "name": name[5:].lower(), "access": "rw" if writes else "r",
                      "fields": fields, "reset": value})
    return sorted(found, key=lambda register: register["address"])


def registers_block(text):
    lines = []
    for register in registers(text):
        bits = []
        for field, high, low in register["fields"]:
            stem = re.sub(r"\[.*", "", field)
            span = f"[{high}]" if high == low else f"[{high}:{low}]"
            part = re.search(r"\[(\d+):(\d+)\]", field)
            if part:
                half = "low byte" if part[2] == "0" else "high byte"
                bits.append(f"{span} {REGISTER_FIELDS.get(stem, stem)}, {half}")
            else:
                bits.append(f"{span} {field}: {REGISTER_FIELDS.get(stem, 'not described')}")
        reset = f"0x{register['reset']:02x}" if register["reset"] is not None else ""
        lines.append([f"0x{register['address']:x}", register["name"], register["access"], "; ".join(bits), reset])
    return ("From rtl/tyrwake_regs.sv, on ref. Bits not listed read 0, as do other addresses.\n\n"
            + table(["Address", "Name", "Access", "Bits", "Reset"], lines))


# plots

def git_last(paths, root, since=None):
    """Short hash of the last commit that touched any of PATHS, after SINCE when given, or None."""
    span = [f"{since}..HEAD"] if since else []
    try:
        done = subprocess.run(["git", "--no-optional-locks", "log", "-1", "--no-merges", "--format=%h", *span,
                               "--", *paths], cwd=root, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return None
    return done.stdout.strip() or None if done.returncode == 0 else None


def plots_block(folder, root, history=git_last):
    lines = []
    for path in sorted(folder.glob("*.png")):
        relative = path.relative_to(root).as_posix()
        for pattern, run, sources in PLOTS:
            match = re.fullmatch(pattern, path.name)
            if match:
                break
        else:
            lines.append([f"`{relative}`", "run not recorded", ""])
            continue
        drawn = history([relative], root)
        if drawn is None:
            when = "not yet committed"
        else:
            when = f"drawn at {drawn}"
            changed = history(list(sources), root, since=drawn)
            if changed:
                when += f", not redrawn since its sources changed ({changed})"
        lines.append([f"`{relative}`", run.format(**match.groupdict()), f"{when}, {path.stat().st_size // 1024} kB"])
    return table(["Plot", "Run", "Drawn"], lines)


# the document

MARKER = re.compile(r"<!-- begin (\w+)[^\n]*-->\n(.*?)<!-- end \1 -->", re.S)


def fill(template, blocks, source):
    """Replace each marked block of TEMPLATE; a block given as None keeps its text."""
    seen = set()

    def replace(match):
        name = match[1]
        if name not in blocks:
            raise DatasheetError(f"the datasheet has a block '{name}' that the generator does not make")
        seen.add(name)
        text = blocks[name]
        if text is None:
            head = f"<!-- begin {name}: hand-written, kept by {GENERATOR} until its recorded file exists -->"
            return f"{head}\n{match[2]}<!-- end {name} -->"
        head = f"<!-- begin {name}: generated by {GENERATOR} (make datasheet) from {source}; do not edit -->"
        return f"{head}\n{text.rstrip()}\n<!-- end {name} -->"

    out = MARKER.sub(replace, template)
    missing = set(blocks) - seen
    if missing:
        raise DatasheetError("the datasheet has no marked block for " + ", ".join(sorted(missing)))
    return out


def build(report, template, root=ROOT, limits=None, commit=None, history=git_last):
    report = pathlib.Path(report)
    corners, rows = read_rows(limits or root / "signoff" / "tyrwake.limits.toml",
                              root / "signoff" / "tyrwake.toml")
    summary = json.loads((report / "report.json").read_text())
    values = read_values(report)
    statuses = read_statuses(report, rows)
    logs = read_logs(report)
    faults = fault_cpu(report)
    commit = commit or commit_of(report) or "an unknown commit"
    source = f"the sign-off report at {commit}"

    verdict = summary.get("verdict", "not given")
    intro = (f"Every table marked as generated is made by `make datasheet` ({GENERATOR}) from the sign-off "
             f"report of `signoff run signoff/tyrwake.toml` at commit {commit}, whose verdict was SIGNOFF "
             f"{verdict}, and from the recorded files it names.")
    blocks = {
        "source": intro,
        "corners": corners_block(corners),
        "pins": pins_block((root / "ip" / "tyrwake.sp").read_text(), (root / "rtl" / "tyrwake_ctrl.sv").read_text()),
        "registers": registers_block((root / "rtl" / "tyrwake_regs.sv").read_text()),
        "rows": rows_block(rows, values, statuses),
        "loop": loop_block(logs),
        "wires2x": wires2x_block(root / "doc" / "wires2x.csv", rows),
        "drift": drift_block(logs),
        "power": power_block(root / "doc" / "power.md"),
        "cpu": cpu_block(report, logs, faults, summary),
        "plots": plots_block(root / "doc" / "plots", root, history),
    }
    return fill(template, blocks, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default=str(ROOT / "build" / "signoff" / "tyrwake"),
                        help="sign-off report folder")
    parser.add_argument("--commit", help="commit of the report's run, when its folder is not in a git checkout")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--cpu", action="store_true", help="print the CPU table alone, for the README")
    args = parser.parse_args(argv)

    report = pathlib.Path(args.report)
    if not (report / "report.json").exists():
        print(f"datasheet: no report.json in {report}", file=sys.stderr)
        return 1
    try:
        if args.cpu:
            print(cpu_table(read_logs(report), fault_cpu(report), bench_lines(report)))
            return 0
        output = pathlib.Path(args.output)
        text = build(report, output.read_text(), commit=args.commit)
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"datasheet: {output} from {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
