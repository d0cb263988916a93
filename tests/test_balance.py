"""Balance bench: the charge's zero crossing, the gains, the summary and the inlined delay cells."""

import numpy as np
import pytest

from tyrwake import balance, spice


def charge(skew, up=50e-3, down=40e-3, reset=50.0):
    """Charge in fC of one cycle of a pump with up and down in fC/ps and a reset overlap in ps."""
    if skew >= 0:
        return up * (skew + reset) - down * reset
    return up * reset - down * (reset - skew)


# zero crossing

def test_a_pump_with_weaker_down_balances_early_by_its_ratio():
    # 50 ps reset, up 25 % stronger: dn runs longer, by 50 * (50/40 - 1) = 12.5 ps
    samples = [(skew, charge(skew)) for skew in (-30.0, 0.0, 30.0)]
    assert balance.balance_point(samples) == pytest.approx(-12.5, abs=1e-9)


def test_the_crossing_is_found_in_either_order_and_on_either_side():
    weak_up = [(skew, charge(skew, up=40e-3, down=50e-3)) for skew in (30.0, -30.0, 0.0)]
    assert balance.balance_point(weak_up) == pytest.approx(12.5, abs=1e-9)
    reversed_samples = list(reversed(weak_up))
    assert balance.balance_point(reversed_samples) == pytest.approx(12.5, abs=1e-9)


def test_a_crossing_outside_the_samples_is_extrapolated_from_the_nearest_two():
    # up a third of down: zero at 50 * (3 - 1) = +100 ps, beyond the +30 ps sample
    samples = [(skew, charge(skew, up=20e-3, down=60e-3)) for skew in (-30.0, 0.0, 30.0)]
    assert balance.balance_point(samples) == pytest.approx(100.0, abs=1e-9)


def test_a_falling_charge_or_a_garbled_sample_fails():
    swapped = [(skew, -charge(skew)) for skew in (-30.0, 0.0, 30.0)]
    with pytest.raises(ValueError, match="does not rise"):
        balance.balance_point(swapped)
    with pytest.raises(ValueError, match="finite"):
        balance.balance_point([(-30.0, -1.0), (0.0, float("nan")), (30.0, 1.0)])
    with pytest.raises(ValueError, match="two samples"):
        balance.balance_point([(0.0, 1.0)])
    with pytest.raises(ValueError, match="share"):
        balance.balance_point([(0.0, -1.0), (0.0, 1.0)])


def test_the_gains_are_up_on_the_late_side_and_down_on_the_early_side():
    samples = [(skew, charge(skew)) for skew in (30.0, -30.0, 0.0)]
    late, early = balance.gains(samples)
    assert late == pytest.approx(50e-3)
    assert early == pytest.approx(40e-3)
    with pytest.raises(ValueError):
        balance.gains(samples[:2])


# a run's figures

def figures(count=balance.CYCLES):
    found = {}
    for k in range(count):
        found.update({f"charge_{k}": 0.1 * k, f"skew_{k}": 10.0 * k, f"window_{k}": 1.0})
    return found


def test_cycles_read_every_cycle_and_refuse_a_missing_or_odd_one():
    rows = balance.cycles(figures())
    assert len(rows) == balance.CYCLES
    assert rows[2] == (pytest.approx(0.2), 20.0, True)
    short = figures()
    del short["skew_2"]
    with pytest.raises(spice.SimulationError, match="skew_2"):
        balance.cycles(short)
    odd = figures()
    odd["window_1"] = 0.5
    with pytest.raises(spice.SimulationError, match="cycle 1"):
        balance.cycles(odd)


# summary

def seed(point, inside=True, early=True, late=True):
    return {"balance": point, "inside": inside, "early": early, "late": late}


def test_outside_and_short_seeds_are_counted_and_the_worst_found_in_either_order():
    results = {"m01": seed(3.0), "m02": seed(-41.0, inside=False, early=False),
               "m03": seed(12.0, late=False), "m04": seed(40.0, inside=False, late=False)}
    found = balance.summary(results)
    assert found["outside"] == ["m02", "m04"]
    assert found["short"] == ["m02", "m03", "m04"]
    assert found["worst"] == "m02" and found["worst_ps"] == pytest.approx(41.0)
    flipped = dict(results, m02=seed(-40.0, inside=False), m04=seed(41.0, inside=False))
    assert balance.summary(flipped)["worst"] == "m04"
    assert found["sigma_ps"] == pytest.approx(np.std([3.0, -41.0, 12.0, 40.0], ddof=1))
    with pytest.raises(ValueError):
        balance.summary({})


# the lock window's delay cells, written out in place

DELAY = (".subckt windelay in out vdd vss\n"
         "Nip inb in vdd vdd pmos_rvt nfin=1 $ light load\n"
         "Rd inb rc {10k*rscale}\n"
         "Cd rc vss {6f*cscale}\n"
         "Non out rc vss vss nmos_rvt nfin=2\n"
         ".ends windelay\n")
WINDOW = (".subckt lockwin ref fdiv ck vdd vss\n"
          "xwr ref ck vdd vss windelay\n"
          "Nfu1 fum ck vdd vdd pmos_rvt nfin=1\n"
          ".ends lockwin\n")


def test_a_delay_cell_is_written_out_with_its_own_devices_and_inner_nodes():
    text = balance.inline(WINDOW, {"windelay": DELAY})
    assert "windelay" not in text
    assert "Nip_xwr xwr_inb ref vdd vdd pmos_rvt nfin=1 $ light load" in text
    assert "Rd_xwr xwr_inb xwr_rc {10k*rscale}" in text
    assert "Cd_xwr xwr_rc vss {6f*cscale}" in text
    assert "Non_xwr ck xwr_rc vss vss nmos_rvt nfin=2" in text
    assert "Nfu1 fum ck vdd vdd pmos_rvt nfin=1" in text
    assert text.splitlines()[0] == ".subckt lockwin ref fdiv ck vdd vss"


def test_an_unknown_or_miswired_instance_fails():
    with pytest.raises(ValueError, match="cannot be written out"):
        balance.inline(WINDOW, {})
    miswired = WINDOW.replace("xwr ref ck vdd vss windelay", "xwr ref ck vdd windelay")
    with pytest.raises(ValueError, match="ports"):
        balance.inline(miswired, {"windelay": DELAY})


def test_the_project_window_keeps_every_device_of_its_delay_cells():
    cells = balance.bench_cells(spice.block_netlist(balance.CELLS))
    delay = (spice.ROOT / "ip" / "windelay.sp").read_text()
    per_cell = sum(1 for line in delay.splitlines() if line[:1] and line[0] in "NRC")
    lockwin = cells["lockwin"]
    assert sum(1 for line in lockwin.splitlines() if "_xwr " in line) == per_cell
    assert sum(1 for line in lockwin.splitlines() if "_xwd " in line) == per_cell
    assert not any(line[:1] and line[0] in "xX" for line in lockwin.splitlines())


def test_a_run_covers_the_balance_point_only_with_the_window_high_and_room_either_side():
    rows = [(0.0, 1.0, True), (-1.0, -15.0, True), (1.0, 17.0, True)]
    assert balance.covered(rows, 1.0, margin=10.0)
    assert not balance.covered(rows, -6.0, margin=10.0)     # 9 ps of room on the early side
    assert not balance.covered(rows, 8.0, margin=10.0)      # 9 ps of room on the late side
    rows_out = [(0.0, 1.0, True), (-1.0, -15.0, False), (1.0, 17.0, True)]
    assert not balance.covered(rows_out, 1.0, margin=10.0)


def test_the_fdiv_source_puts_each_cycle_edge_at_its_offset_and_refuses_crossed_edges():
    line = balance.fdiv_source([0.0, -16.0, 16.0], 0.7)
    points = line.split("pwl(", 1)[1].replace("+", " ").replace(")", " ").split()
    numbers = [float(token.rstrip("n")) for token in points]
    times = numbers[0::2]
    assert times[:3] == [0.0, 1.49, 1.51]
    assert times[5:7] == pytest.approx([5.474, 5.494])          # 16 ps early in cycle 1
    assert times[9:11] == pytest.approx([9.506, 9.526])        # 16 ps late in cycle 2
    assert numbers[1::2][:3] == [0.0, 0.0, 0.7]
    deck = balance.with_fdiv(balance.DECK.read_text(), [0.0, -16.0, 16.0], 0.7)
    assert deck.count("vdivsrc") == 1 and line in deck
    with pytest.raises(ValueError, match="out of order"):
        balance.fdiv_source([0.0, 3000.0, 0.0], 0.7)
