"""Corner headers, run folders and ngspice runs."""

import concurrent.futures
import contextlib
import copy
import fcntl
import os
import pathlib
import re
import subprocess
import tempfile
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tyrwake.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"

# ngspice's own charge tolerance (chgtol) when a deck sets none
DEFAULT_CHARGE_TOLERANCE = 1e-14

# leaf blocks in the order the top level needs them
BLOCKS = ["bias", "wincomp", "windelay", "phasegen", "pfd", "lockwin", "pump", "canceller",
          "filter", "bandbank", "ring", "buffer", "tapload", "divider"]


class SimulationError(RuntimeError):
    pass


# Crossings run outside sign-off: slow and cold, fast and hot at the low supply, and the
# passives' spread against the transistors'.
CROSSINGS = {
    "slow_cold": ("ss", "ss", {"vdd": 0.665, "temp": -40}),
    "fast_hot": ("ff", "ff", {"vdd": 0.665, "temp": 125}),
    "ss_fast_passives": ("ss", "ff", {}),
    "ff_slow_passives": ("ff", "ss", {}),
}


def corners():
    """The locked corners, then the crossings made from them."""
    with open(LIMITS, "rb") as handle:
        found = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    for name, (devices, passives, changes) in CROSSINGS.items():
        corner = dict(found[devices], name=name, **changes)
        corner["params"] = dict(found[devices]["params"])
        for key in ("rscale", "cscale"):
            corner["params"][key] = found[passives]["params"][key]
        found[name] = corner
    return found


def corner_header(name, seed=1):
    """The same lines signoff puts in its header for a corner."""
    corner = corners()[name]
    lines = [f"* {name}",
             f".include {MODELS / ('7nm_' + corner['process'].upper() + '.pm')}",
             f".option seed={seed}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def block_netlist(blocks=BLOCKS):
    return "\n".join((ROOT / "ip" / f"{block}.sp").read_text() for block in blocks)


def prepare(folder):
    """Make a run folder with the OSDI model loaded and one solver thread."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder


# CPU of the child processes that each thread has waited for. Benches run independent decks
# side by side (see parallel), so the process-wide RUSAGE_CHILDREN would mix their runs.
_usage = threading.local()


def cpu_seconds():
    """User and system CPU of the child processes that this thread has run, in seconds."""
    return getattr(_usage, "seconds", 0.0)


# One lock file for each core, shared by every bench on the machine (signoff runs several at once,
# and the faults run copies of the project), named by the core's number so that processes held to
# different cores (taskset) never contend. A run of a bench's own chain takes a free core of its CPU
# set if there is one and runs anyway if there is none. A run beside it (see parallel) waits until
# it holds a core and its CPU set runs fewer processes than it has cores. So the runs beside a
# chain fill cores that would idle, and do not add to a full machine, where an extra process only
# slows the others: eight copies of one deck on this 8-core machine took 12.3 s of CPU each and
# twelve took 14.0 s, for the same work per second.
CORES = pathlib.Path(tempfile.gettempdir()) / f"tyrwake-cores-{os.getuid()}"
PROC = pathlib.Path("/proc")


def cpu_set():
    """The cores this process may run on, which a CPU set or taskset can narrow."""
    try:
        return sorted(os.sched_getaffinity(0))
    except AttributeError:
        return list(range(os.cpu_count() or 1))


def core_count():
    return len(cpu_set())


def machine_full(count, cores=None):
    """True when at least count other processes are running on this process's cores now.

    A process counts when its state is R and the core it last ran on is one of ours, so work held
    to other cores does not hold up a bench.
    """
    cores = set(cpu_set() if cores is None else cores)
    running = 0
    try:
        entries = list(PROC.iterdir())
    except OSError:
        return False
    for entry in entries:
        if not entry.name.isdigit() or int(entry.name) == os.getpid():
            continue
        try:
            text = (entry / "stat").read_text()
            fields = text[text.rindex(")") + 2:].split()
            if fields[0] == "R" and int(fields[36]) in cores:
                running += 1
        except (OSError, ValueError, IndexError):
            continue
    return running >= count


# A run beside a chain waits for a core at most this many times a quarter second (30 minutes)
# and then runs. On a 2-core machine under sign-off both cores carry a bench's chain, and a run
# that starts anyway slows the chains that the benches' time-outs cover, so the wait is long; it
# still ends, so work outside the sign-off that keeps the machine full cannot hold a bench forever.
CORE_WAITS = 7200


@contextlib.contextmanager
def core():
    """Hold one of this process's cores for a run; see CORES."""
    CORES.mkdir(exist_ok=True)
    cores = cpu_set()
    count = len(cores)
    first = os.getpid() % count
    for _ in range(CORE_WAITS):
        for index in range(count):
            handle = open(CORES / f"cpu{cores[(first + index) % count]}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            if getattr(_usage, "beside", False) and _runs is None and machine_full(count, cores):
                handle.close()
                break
            try:
                yield
            finally:
                handle.close()
            return
        if not getattr(_usage, "beside", False) or _runs is not None:
            break
        time.sleep(0.25)
    yield


# At most this many runs of this process at once when set (limit_runs), for a bench given its own
# cores. Its side-by-side runs then take them at once and do not wait for a quiet machine.
_runs = None


def limit_runs(count):
    global _runs
    _runs = threading.BoundedSemaphore(max(1, count)) if count else None


def call(command, folder, timeout=None):
    """Run a command in a folder; return its exit code, its output and its CPU in seconds.

    The child is reaped with wait4, which gives that child's own CPU, and the CPU is added to
    this thread's count (cpu_seconds).
    """
    with _runs or contextlib.nullcontext(), core():
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        timer = threading.Timer(timeout, process.kill) if timeout else None
        if timer:
            timer.start()
        try:
            output = process.stdout.read()
        finally:
            process.stdout.close()
            _, status, usage = os.wait4(process.pid, 0)
            if timer:
                timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    _usage.seconds = cpu_seconds() + seconds
    return process.returncode, output, seconds


def run(deck_path, folder, timeout=None):
    """Run one deck in batch mode and return its output.

    ngspice can stop a transient early and still exit 0, so every deck
    must echo 'run_complete' after its last analysis; its absence is a
    failure here.
    """
    return run_timed(deck_path, folder, timeout)[0]


def run_timed(deck_path, folder, timeout=None):
    """run, and the run's own CPU in seconds."""
    folder = pathlib.Path(folder)
    returncode, output, seconds = call(["ngspice", "-b", str(deck_path)], folder, timeout)
    (folder / (pathlib.Path(deck_path).stem + ".log")).write_text(output)
    stalled = re.search(r"(?i)timestep too small[^\n]*", output)
    if stalled:
        raise SimulationError(f"{deck_path}: {stalled.group(0).strip()}")
    if returncode != 0:
        raise SimulationError(f"ngspice exit {returncode} on {deck_path}")
    fatal = re.search(r"(?im)^.*(error|aborted|timestep too small).*$", output)
    if fatal and not re.search(r"(?im)^\s*warning", fatal.group(0)):
        raise SimulationError(f"{deck_path}: {fatal.group(0).strip()}")
    if "run_complete" not in output:
        raise SimulationError(f"{deck_path}: the run stopped before its end")
    return output, seconds


def reached_end(t_last, stop, what):
    """Raise unless a transient's last time point is at its stop time.

    ngspice can end a transient early without any message, print the lines after it and
    exit 0 (seen at ff: 'Transient iterations for the last time point = 1414' and no more
    rows), so each deck's data are checked against its stop time as well.
    """
    # the decks write their stop time with six to twelve significant digits
    if not t_last >= stop * (1 - 1e-6) - 1e-12:
        raise SimulationError(f"{what}: the transient ended at {t_last * 1e9:.4f} ns, "
                              f"before its stop at {stop * 1e9:.4f} ns")


# Independent runs of one bench go side by side, each in its own folder with one solver
# thread, so that a bench's wall clock is its longest chain of runs rather than their sum.
WORKERS = 4


def parallel(*tasks):
    """Call each task (a function of no arguments) on its own thread; return their results.

    The first task continues the caller's chain; the others run beside it, and their runs wait
    for a free core (see CORES). Every task runs to its end before an error of any of them is
    raised, so that no simulation is left running. The CPU that the tasks' children used is
    added to the calling thread's count.
    """
    beside = getattr(_usage, "beside", False)

    def counted(numbered):
        index, task = numbered
        _usage.seconds = 0.0
        _usage.beside = beside or index > 0
        try:
            return task(), cpu_seconds(), None
        except Exception as error:          # raised below, after every task has ended
            return None, cpu_seconds(), error

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(WORKERS, len(tasks))) as pool:
        outcomes = list(pool.map(counted, enumerate(tasks)))
    _usage.seconds = cpu_seconds() + sum(seconds for _, seconds, _ in outcomes)
    for _, _, error in outcomes:
        if error is not None:
            raise error
    return [result for result, _, _ in outcomes]


def figures(output):
    """Lines of the form 'name = number' in an ngspice log."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", output):
        found[match.group(1)] = float(match.group(2))
    return found


class Context:
    """Where a bench runs and what it simulates.

    Under signoff the run folder, corner header and cell netlist come from
    SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST. Outside it they are
    made here from the corner name and the files in ip/.
    """

    def __init__(self, bench, corner="tt", blocks=BLOCKS, seed=1):
        self.bench = bench
        if os.environ.get("SIGNOFF_DIR"):
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.folder = prepare(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.corner = corner
            self.folder = prepare(ROOT / "build" / "run" / bench / corner)
            self.header = corner_header(corner, seed)
            self.netlist = block_netlist(blocks)
            self.vdd = corners()[corner]["vdd"]
        self.params = corners()[self.corner]["params"]
        # shrinks the loop decks' largest step after a stalled run
        self.step_scale = 1.0

    def at(self, folder):
        """The same context with its run folder at folder, as it is."""
        other = copy.copy(self)
        other.folder = pathlib.Path(folder)
        return other

    def beside(self, name):
        """The same context with its run folder NAME under this one's, for runs side by side."""
        other = copy.copy(self)
        other.folder = prepare(self.folder / name)
        return other

    def deck(self, name, body, title=None):
        """Write a deck of header, cells and body; return its path."""
        path = self.folder / f"{name}.sp"
        path.write_text(f"{title or 'tyrwake ' + self.bench + ' ' + name}\n"
                        f"{self.header}\n{self.netlist}\n{body}\n.end\n")
        return path

    def run(self, name, body, title=None, timeout=None):
        return run(self.deck(name, body, title), self.folder, timeout)
