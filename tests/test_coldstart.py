"""Cold start bench: the up source's share, the loop's table, the host's steps and the outcome."""

import math

import numpy as np
import pytest

from tyrwake import coldstart, logic


def test_share_is_one_at_the_settled_gate_and_follows_the_curve():
    pg = np.array([[0.0, 0.70], [1e-6, 0.60], [2e-6, 0.50]])
    up = np.array([[0.40, 200e-6], [0.50, 50e-6], [0.60, 5e-6], [0.70, 0.05e-6]])
    share = coldstart.up_share(pg, up)
    assert share[-1, 1] == pytest.approx(1.0)
    assert share[1, 1] == pytest.approx(0.1)
    assert share[0, 1] == pytest.approx(0.001)
    assert list(share[:, 0]) == [0.0, 1e-6, 2e-6]


def test_share_between_sweep_points_is_geometric():
    pg = np.array([[0.0, 0.55], [1e-6, 0.50]])
    up = np.array([[0.50, 50e-6], [0.60, 5e-6]])
    assert coldstart.up_share(pg, up)[0, 1] == pytest.approx(math.sqrt(0.1))


def test_share_takes_the_sweep_in_either_order_and_sign():
    pg = np.array([[0.0, 0.60], [1e-6, 0.50]])
    up = np.array([[0.60, -5e-6], [0.50, -50e-6], [0.40, -200e-6]])
    assert coldstart.up_share(pg, up)[0, 1] == pytest.approx(0.1)


def test_a_sweep_with_no_current_fails():
    pg = np.array([[0.0, 0.60], [1e-6, 0.50]])
    up = np.array([[0.50, 50e-6], [0.60, 0.0]])
    with pytest.raises(ValueError):
        coldstart.up_share(pg, up)


def test_table_is_thinned_and_keeps_its_last_row():
    share = np.column_stack([np.linspace(0, 10e-6, 2001), np.linspace(0, 1, 2001)])
    rows = coldstart.share_rows(share, points=200).splitlines()
    assert 200 <= len(rows) <= 202
    assert rows[0].split() == ["0.0000", "0.000000e+00"]
    assert rows[-1].split() == ["10000.0000", "1.000000e+00"]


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
    share = np.array([[0.0, 0.0], [1e-6, 0.5], [2e-6, 1.0]])
    powerup = {"settle_s": 2e-6, "pg_end_v": 0.49, "share": share}
    results = {(20, "10 ns"): coldstart.outcome(logic.parse_trace(FAILED), 10.0),
               (20, "1 us"): coldstart.outcome(logic.parse_trace(LOCKED), 1002.0)}
    lines = coldstart.report(results, powerup)
    assert "cold_start_failures = 1" in lines
    assert "cold_start_runs = 2" in lines
    assert any("cal_fail at 17.80 us" in line for line in lines)
    assert "# up source at 50% of the down source after 1.00 us" in lines


def test_settle_time_is_the_last_time_outside_the_band():
    t = np.linspace(0, 10e-6, 11)
    share = np.column_stack([t, [0, 0.2, 0.9, 0.97, 1.03, 1.01, 1.0, 1.0, 1.0, 1.0, 1.0]])
    assert coldstart.settle_time(share) == pytest.approx(4e-6)


def test_settle_time_is_nan_when_the_run_ends_unsettled():
    t = np.linspace(0, 19e-6, 20)
    assert math.isnan(coldstart.settle_time(np.column_stack([t, [0] * 19 + [1.1]])))
    assert math.isnan(coldstart.settle_time(np.column_stack([t, [0] * 19 + [1.0]])))
