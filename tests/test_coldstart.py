"""Cold start bench: the up source's share, the loop's table, the host's steps and the outcome."""

import math

import numpy as np
import pytest

from tyrwake import coldstart, logic


def test_share_is_one_at_the_settled_gate():
    up = np.array([[0.40, 200e-6], [0.50, 50e-6], [0.60, 5e-6], [0.70, 0.05e-6]])
    share = coldstart.share_rows(up, 0.50)
    assert list(share[:, 0]) == [0.40, 0.50, 0.60, 0.70]
    assert list(share[:, 1]) == pytest.approx([4.0, 1.0, 0.1, 0.001])


def test_share_between_sweep_points_is_geometric():
    up = np.array([[0.50, 50e-6], [0.60, 5e-6]])
    share = coldstart.share_rows(up, 0.50)
    assert coldstart.share_at(share, 0.55) == pytest.approx(math.sqrt(0.1))
    assert coldstart.share_rows(up, 0.55)[0, 1] == pytest.approx(math.sqrt(10))


def test_share_takes_the_sweep_in_either_order_and_sign():
    up = np.array([[0.60, -5e-6], [0.50, -50e-6], [0.40, -200e-6]])
    assert list(coldstart.share_rows(up, 0.50)[:, 1]) == pytest.approx([4.0, 1.0, 0.1])


def test_a_sweep_with_no_current_fails():
    up = np.array([[0.50, 50e-6], [0.60, 0.0]])
    with pytest.raises(ValueError):
        coldstart.share_rows(up, 0.50)


def test_rate_is_the_slope_where_pg_passed_each_level():
    t = np.linspace(0, 4e-6, 401)
    pg = np.maximum(0.70 - 0.1e6 * t, 0.50)       # 0.1 V/us down to 0.50 V at 2 us
    rows = coldstart.rate_rows(np.column_stack([t, pg]), points=21)
    assert rows[0, 0] == pytest.approx(0.50) and rows[0, 1] == 0.0
    assert rows[-1, 0] == pytest.approx(0.70)
    assert list(rows[2:-1, 1]) == pytest.approx([-0.1e6] * 18)
    assert np.all(np.diff(rows[:, 0]) > 0)


def test_rate_never_rises_on_an_overshoot():
    t = np.linspace(0, 3e-6, 4)
    rows = coldstart.rate_rows(np.column_stack([t, [0.7, 0.5, 0.48, 0.49]]), points=5)
    assert np.all(rows[:, 1] <= 0.0)
    assert rows[0, 0] == pytest.approx(0.48)


def test_tables_as_loop_model_reads_them():
    text = coldstart.table(np.array([[0.5, -2e5], [0.6, -1e5]]), 1e-9)
    assert text == "0.500000 -2.000000e-04\n0.600000 -1.000000e-04\n"


def test_unreadable_pairs_fail(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text("0 1\n1 x\n")
    with pytest.raises(ValueError):
        coldstart.read_pairs(path)
    path.write_text("0 1\n")
    with pytest.raises(ValueError):
        coldstart.read_pairs(path)


def test_ratio_is_written_after_the_reset():
    steps = coldstart.script(18, 250)
    assert steps[0] == (254, "w", logic.ADDR_RATIO, 2)
    assert steps[1] == (258, "k", 0, 0)
    assert [cycle for cycle, *_ in steps[:2]] == sorted(cycle for cycle, *_ in steps[:2])
    assert coldstart.script(20, 2)[0] == (10, "k", 0, 0)


LOCKED = """\
o 0.000 0 0 0 1 0 2 16 28 4 1
o 9000.000 0 0 0 1 1 0 10 24 4 1
o 12000.000 1 0 0 1 1 0 10 24 4 1
k 12004.000
m 13100.000 250 1000.000000 250 1000.000000
e 13164.000
"""

FAILED = """\
o 0.000 0 0 0 1 0 2 16 28 4 1
o 17800.000 0 1 0 1 0 2 15 28 4 1
"""


def test_a_lock_passes():
    found = coldstart.outcome(logic.parse_trace(LOCKED), 10.0)
    assert found["lock_us"] == pytest.approx(12.0)
    assert (found["band"], found["icp"]) == (10, 24)
    assert coldstart.passed(found)


def test_cal_fail_or_a_run_that_never_ends_fails():
    found = coldstart.outcome(logic.parse_trace(FAILED), 10.0)
    assert found["cal_fail_us"] == pytest.approx(17.8)
    assert not coldstart.passed(found)
    unended = coldstart.outcome(logic.parse_trace(LOCKED.replace("e 13164.000\n", "")), 10.0)
    assert not coldstart.passed(unended)


def test_report_counts_the_failed_runs():
    trace = np.array([[0.0, 0.0], [1e-6, 0.5], [2e-6, 1.0]])
    powerup = {"trace_off": trace, "trace_on": trace, "settle_off_s": 2e-6, "settle_on_s": 3e-6,
               "pg_end_v": 0.49}
    results = {(20, "10 ns"): coldstart.outcome(logic.parse_trace(FAILED), 10.0),
               (20, "1 us"): coldstart.outcome(logic.parse_trace(LOCKED), 1002.0)}
    lines = coldstart.report(results, powerup)
    assert "cold_start_failures = 1" in lines
    assert "cold_start_runs = 2" in lines
    assert "pump_settle_us = 2" in lines and "pump_settle_enabled_us = 3" in lines
    assert any("cal_fail at 17.80 us" in line for line in lines)
    assert any("pump_en low: up source at half the down current after 1.00 us" in line
               for line in lines)


def test_settle_time_is_the_last_time_outside_the_band():
    t = np.linspace(0, 10e-6, 11)
    share = np.column_stack([t, [0, 0.2, 0.9, 0.97, 1.03, 1.01, 1.0, 1.0, 1.0, 1.0, 1.0]])
    assert coldstart.settle_time(share) == pytest.approx(4e-6)


def test_settle_time_is_nan_when_the_run_ends_unsettled():
    t = np.linspace(0, 19e-6, 20)
    assert math.isnan(coldstart.settle_time(np.column_stack([t, [0] * 19 + [1.1]])))
    assert math.isnan(coldstart.settle_time(np.column_stack([t, [0] * 19 + [1.0]])))
