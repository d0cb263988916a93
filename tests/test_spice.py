"""Runs side by side and the CPU that each thread counts, with short Python children."""

import sys
import threading
import time

import pytest

from tyrwake import spice

BUSY = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
        "while time.process_time() < end: pass\nprint('done')"]


def test_call_returns_output_and_the_child_cpu(tmp_path):
    before = spice.cpu_seconds()
    code, output, seconds = spice.call(BUSY, tmp_path)
    assert code == 0
    assert output.strip() == "done"
    assert 0.25 < seconds < 2.0
    assert spice.cpu_seconds() - before == pytest.approx(seconds)


def test_call_gives_the_exit_code(tmp_path):
    code, _, _ = spice.call([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path)
    assert code == 3


def test_parallel_keeps_the_order_and_runs_side_by_side(tmp_path):
    started = []

    def task(index):
        started.append((index, threading.get_ident()))
        time.sleep(0.2)
        return index

    begin = time.monotonic()
    assert spice.parallel(*(lambda index=index: task(index) for index in range(4))) == [0, 1, 2, 3]
    assert time.monotonic() - begin < 0.6
    assert len({thread for _, thread in started}) == 4


def test_parallel_adds_the_tasks_cpu_to_the_caller(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "machine_full", lambda count, cores=None: False)
    before = spice.cpu_seconds()
    results = spice.parallel(lambda: spice.call(BUSY, tmp_path)[2],
                             lambda: spice.call(BUSY, tmp_path)[2])
    assert spice.cpu_seconds() - before == pytest.approx(sum(results))


def test_parallel_finishes_every_task_before_it_raises():
    finished = []

    def fails():
        raise ValueError("first task")

    def slow():
        time.sleep(0.2)
        finished.append(True)

    with pytest.raises(ValueError, match="first task"):
        spice.parallel(fails, slow)
    assert finished == [True]


def test_a_transient_that_ends_early_is_an_error():
    spice.reached_end(100e-9, 100e-9, "deck")
    spice.reached_end(99.99999e-9, 100e-9, "deck")      # the stop written with 6 digits
    with pytest.raises(spice.SimulationError, match="ended at 10.6416 ns"):
        spice.reached_end(10.6416e-9, 93.8e-9, "deck")


def test_a_run_beside_waits_for_a_free_core_and_a_chain_run_does_not(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CORES", tmp_path)
    monkeypatch.setattr(spice, "cpu_set", lambda: [0])
    monkeypatch.setattr(spice, "machine_full", lambda count, cores=None: False)
    order = []

    def beside():
        spice._usage.beside = True
        with spice.core():
            order.append("beside")

    with spice.core():
        # the only core is held: a chain run goes ahead, a run beside waits
        with spice.core():
            order.append("chain")
        thread = threading.Thread(target=beside)
        thread.start()
        time.sleep(0.6)
        order.append("released")
    thread.join(timeout=5)
    assert order == ["chain", "released", "beside"]


def test_a_run_beside_waits_while_the_machine_is_full_and_then_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CORES", tmp_path)
    monkeypatch.setattr(spice, "CORE_WAITS", 3)
    monkeypatch.setattr(spice.time, "sleep", lambda seconds: None)
    polls = []

    def full(count, cores=None):
        polls.append(count)
        return len(polls) < 3

    monkeypatch.setattr(spice, "machine_full", full)
    spice._usage.beside = True
    try:
        with spice.core():
            pass
        assert len(polls) == 3
        # a machine that stays full holds the run up for CORE_WAITS polls only
        polls.clear()
        monkeypatch.setattr(spice, "machine_full", lambda count, cores=None: polls.append(count) or True)
        with spice.core():
            pass
        assert len(polls) == 3
    finally:
        spice._usage.beside = False


def stat_line(pid, state, processor, name="ngspice"):
    # pid (comm) state, then fields 4 to 38, then the processor it last ran on
    return f"{pid} ({name}) {state} " + " ".join(["0"] * 35) + f" {processor} 0 0\n"


def test_machine_full_counts_running_processes_on_its_own_cores(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "PROC", tmp_path)
    rows = [(101, "R", 2), (102, "R", 3), (103, "S", 2), (104, "R", 5), (105, "R", 2, "a b) R")]
    for row in rows:
        (tmp_path / str(row[0])).mkdir()
        (tmp_path / str(row[0]) / "stat").write_text(stat_line(*row))
    (tmp_path / "loadavg").write_text("1.0 1.0 1.0 9/200 1\n")
    (tmp_path / "106").mkdir()
    (tmp_path / "106" / "stat").write_text("garbled\n")
    # 101, 102 and 105 run on cores 2 and 3; 103 sleeps and 104 runs elsewhere
    assert spice.machine_full(3, [2, 3]) and not spice.machine_full(4, [2, 3])
    assert spice.machine_full(1, [5]) and not spice.machine_full(2, [5])
    assert not spice.machine_full(1, [0, 1])


def test_core_locks_are_named_by_the_cores_of_the_cpu_set(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CORES", tmp_path)
    monkeypatch.setattr(spice, "cpu_set", lambda: [6])
    with spice.core():
        assert (tmp_path / "cpu6").exists()


def test_limited_runs_go_one_at_a_time_and_do_not_wait_for_the_machine(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CORES", tmp_path)
    monkeypatch.setattr(spice, "machine_full", lambda count, cores=None: True)
    sleeper = [sys.executable, "-c", "import time; time.sleep(0.3)"]
    spice.limit_runs(1)
    try:
        begin = time.monotonic()
        spice.parallel(lambda: spice.call(sleeper, tmp_path), lambda: spice.call(sleeper, tmp_path))
        # one after the other, and the run beside took no quarter-second polls on a full machine
        assert 0.6 <= time.monotonic() - begin < 1.5
    finally:
        spice.limit_runs(0)
    assert spice._runs is None
