"""Ring supply gain terms: known answers, signs and inputs that must fail."""

import copy
import math

import pytest

from tyrwake import ring_supply, spice

CASES = spice.ROOT / "tests" / "cases" / "ring_supply"
VDD = 0.7


def known_runs():
    # shares 0.8 and 0.2, alpha 0.5, Widlar +-1 %, fixed share +-1.5 %, control share -+1.5 %
    f_low = 5e9
    f_high = f_low * math.sqrt(1050 / 950)
    return {
        "nominal": {"f_hz": 5e9, "i_fixed": 800e-6, "i_control": 200e-6, "i_widlar": 900e-6},
        "supply_low": {"f_hz": 4.95e9, "i_fixed": 788e-6, "i_control": 203e-6,
                       "i_widlar": 891e-6},
        "supply_high": {"f_hz": 5.05e9, "i_fixed": 812e-6, "i_control": 197e-6,
                        "i_widlar": 909e-6},
        "control_low": {"f_hz": f_low, "i_fixed": 800e-6, "i_control": 150e-6,
                        "i_widlar": 900e-6},
        "control_high": {"f_hz": f_high, "i_fixed": 800e-6, "i_control": 250e-6,
                         "i_widlar": 900e-6},
    }


# arithmetic

def test_known_answer():
    found = ring_supply.terms(known_runs(), VDD)
    scale = 0.5 * 5 / 0.042
    assert found["alpha"] == pytest.approx(0.5, rel=1e-9)
    assert found["ks_ghz_per_v"] == pytest.approx(0.1 / 0.042, rel=1e-9)
    assert found["ks_widlar"] == pytest.approx(scale * 0.8 * 0.02, rel=1e-9)
    assert found["ks_mirror"] == pytest.approx(scale * 0.8 * 0.01, rel=1e-9)
    assert found["ks_control"] == pytest.approx(scale * 0.2 * -0.03, rel=1e-9)
    assert found["ks_rest"] == pytest.approx(
        0.1 / 0.042 - scale * (0.8 * 0.02 + 0.8 * 0.01 - 0.2 * 0.03), rel=1e-9)
    assert found["fixed_share"] == pytest.approx(0.8)
    assert found["mirror_ratio"] == pytest.approx(800 / 900)


def test_terms_add_up_to_the_total():
    found = ring_supply.terms(known_runs(), VDD)
    parts = sum(found[name] for name in ("ks_widlar", "ks_mirror", "ks_control", "ks_rest"))
    assert parts == pytest.approx(found["ks_ghz_per_v"], rel=1e-12)


@pytest.mark.parametrize("reading, term", [("i_control", "ks_control"),
                                           ("i_widlar", "ks_widlar")])
def test_a_swapped_supply_change_swaps_the_sign_of_its_term(reading, term):
    runs = known_runs()
    before = ring_supply.terms(runs, VDD)
    swapped = copy.deepcopy(runs)
    swapped["supply_low"][reading] = runs["supply_high"][reading]
    swapped["supply_high"][reading] = runs["supply_low"][reading]
    after = ring_supply.terms(swapped, VDD)
    assert after[term] == pytest.approx(-before[term], rel=1e-9)
    assert after["ks_ghz_per_v"] == before["ks_ghz_per_v"]
    assert after[term] != pytest.approx(before[term], rel=0.1)


def test_the_compensation_term_is_negative_when_the_control_share_falls_with_vdd():
    found = ring_supply.terms(known_runs(), VDD)
    assert found["ks_control"] < 0 < found["ks_widlar"]


def test_a_falling_frequency_gives_a_negative_total():
    runs = known_runs()
    runs["supply_low"]["f_hz"], runs["supply_high"]["f_hz"] = 5.05e9, 4.95e9
    assert ring_supply.terms(runs, VDD)["ks_ghz_per_v"] == pytest.approx(-0.1 / 0.042)


# inputs that must fail

def test_a_missing_run_fails():
    runs = known_runs()
    del runs["control_high"]
    with pytest.raises(ValueError, match="control_high"):
        ring_supply.terms(runs, VDD)


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), 0.0, -1e-4, "1e-4"])
def test_a_garbled_reading_fails(value):
    runs = known_runs()
    runs["supply_high"]["i_widlar"] = value
    with pytest.raises(ValueError, match="i_widlar"):
        ring_supply.terms(runs, VDD)


def test_a_missing_reading_fails():
    runs = known_runs()
    del runs["nominal"]["i_control"]
    with pytest.raises(ValueError, match="i_control"):
        ring_supply.terms(runs, VDD)


def test_equal_rail_currents_leave_alpha_undefined():
    runs = known_runs()
    runs["control_high"] = dict(runs["control_low"])
    with pytest.raises(ValueError, match="alpha"):
        ring_supply.terms(runs, VDD)


def test_a_complete_log_reads():
    found = ring_supply.readings((CASES / "complete.log").read_text())
    assert found == {"f_hz": 5.22343e9, "i_fixed": 0.00102935, "i_control": 0.000220139,
                     "i_widlar": 0.00118035}


@pytest.mark.parametrize("case, message", [("garbled.log", "i_widlar"),
                                           ("missing.log", "i_control"),
                                           ("short.log", "ended")])
def test_a_bad_log_fails(case, message):
    with pytest.raises(spice.SimulationError, match=message):
        ring_supply.readings((CASES / case).read_text())


# the metered copy of the cell

def test_meters_go_into_the_feeds_and_under_rw():
    text = ring_supply.meter_ring((spice.ROOT / "ip" / "ring.sp").read_text())
    lines = [line.split() for line in text.splitlines() if line.strip()]
    assert lines[0][:2] == [".subckt", "ring_terms"]
    assert lines[-1] == [".ends", "ring_terms"]
    assert sorted(tokens[0] for tokens in lines if tokens[1] == "rail_fixed") == \
        ["Nrc", "vfixed"]
    assert sorted(tokens[0] for tokens in lines if tokens[1] == "rail_control") == \
        ["Nco", "vcontrol"]
    assert ["Rw", "ws_meter", "vss"] == [tokens for tokens in lines if tokens[0] == "Rw"][0][:3]
    assert ["vwidlar", "ws", "ws_meter", "0"] in lines


def test_a_cell_without_a_control_feed_fails():
    text = (spice.ROOT / "ip" / "ring.sp").read_text().replace("Nco", "Nxo")
    with pytest.raises(ValueError):
        ring_supply.meter_ring(text)


def test_an_unknown_rail_feed_fails():
    text = (spice.ROOT / "ip" / "ring.sp").read_text().replace(
        ".ends ring", "Nextra rail vcd vdd vdd pmos_slvt nfin=2\n.ends ring")
    with pytest.raises(ValueError, match="Nextra"):
        ring_supply.meter_ring(text)


def test_a_netlist_without_the_ring_fails():
    with pytest.raises(ValueError, match="no ring cell"):
        ring_supply.meter_ring(".subckt other a b\nR1 a b 1k\n.ends other\n")
