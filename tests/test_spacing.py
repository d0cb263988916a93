"""Phase spacing measurement on synthetic edges, and the deck's per-instance offsets."""

import re
import types

import numpy as np
import pytest

from tyrwake import spacing, spice
from tyrwake.calibrate import Calibration

PERIOD = 200e-12
PS = 1e-12


def edges(period=PERIOD, periods=13, shifts=None, start=0.05e-9, places=None):
    """Rising edges of the eight lanes, lane k at k/8 of the period plus its shift."""
    shifts = shifts or {}
    places = places or [k * period / 8 for k in range(8)]
    return [start + places[k] + shifts.get(k, 0.0) + period * np.arange(periods)
            for k in range(8)]


# pairs and periods

def test_equal_spacing_gives_zero_error():
    table = spacing.pair_spacings(edges(), 0.0)
    assert table.shape == (spacing.PERIODS, 8)
    assert np.allclose(table, 25 * PS, atol=1e-18)
    figures = spacing.summary({"s01": table.mean(axis=0)})
    assert figures["error"] == pytest.approx(0.0, abs=1e-18)
    assert figures["mean"] == pytest.approx(25 * PS)


def test_a_faster_ring_gives_its_own_spacing_error():
    # 192 ps: every pair 24 ps, 1 ps short of the nominal 25 ps
    figures = spacing.summary({"s01": spacing.pair_spacings(edges(192e-12), 0.0).mean(axis=0)})
    assert figures["error"] == pytest.approx(1 * PS, rel=1e-9)
    assert figures["mean"] == pytest.approx(24 * PS, rel=1e-9)


def test_one_late_lane_moves_the_two_pairs_around_it():
    values = spacing.pair_spacings(edges(shifts={3: 2 * PS}), 0.0).mean(axis=0)
    expected = np.full(8, 25.0)
    expected[2], expected[3] = 27.0, 23.0
    assert values / PS == pytest.approx(expected)


@pytest.mark.parametrize("shifts, pair", [
    ({3: 2.0, 4: 0.5}, 2),      # pairs 2, 3, 4: +2.0, -1.5, -0.5 ps
    ({3: 0.5, 4: 2.0}, 4),      # pairs 2, 3, 4: +0.5, +1.5, -2.0 ps
])
def test_the_worst_pair_is_found_in_either_order(shifts, pair):
    shifts = {lane: value * PS for lane, value in shifts.items()}
    values = spacing.pair_spacings(edges(shifts=shifts), 0.0).mean(axis=0)
    figures = spacing.summary({"s01": values})
    assert figures["pair"] == pair
    assert figures["error"] == pytest.approx(2 * PS, rel=1e-9)


def test_the_pair_from_the_last_lane_to_the_next_period_counts():
    # lanes 1 to 7 at 24 ps steps, so only the wrap-around pair is far off: 200 - 7 * 24 = 32 ps
    places = [k * 24e-12 for k in range(8)]
    values = spacing.pair_spacings(edges(places=places), 0.0).mean(axis=0)
    assert values[7] == pytest.approx(32 * PS)
    figures = spacing.summary({"s01": values})
    assert figures["pair"] == 7
    assert figures["error"] == pytest.approx(7 * PS, rel=1e-9)


def test_the_periods_begin_at_the_start_time():
    # lane 3 is late only in the first two periods, which the start time skips
    lanes = edges()
    lanes[3] = lanes[3].copy()
    lanes[3][:2] += 3 * PS
    early = spacing.pair_spacings(lanes, 0.0).mean(axis=0)
    late = spacing.pair_spacings(lanes, 0.05e-9 + 2 * PERIOD - 1 * PS).mean(axis=0)
    assert early[2] == pytest.approx((25 + 0.6) * PS)
    assert late / PS == pytest.approx(np.full(8, 25.0))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worst_seed_is_found_in_either_order(order):
    found = {"a": spacing.pair_spacings(edges(shifts={5: 1.5 * PS}), 0.0).mean(axis=0),
             "b": spacing.pair_spacings(edges(shifts={2: 2.5 * PS, 3: 1.0 * PS}),
                                        0.0).mean(axis=0)}
    figures = spacing.summary({name: found[name] for name in order})
    assert figures["seed"] == "b"
    assert figures["pair"] == 1             # lane 1 to lane 2, 27.5 ps
    assert figures["error"] == pytest.approx(2.5 * PS, rel=1e-9)


# missing and garbled edges

def test_a_lane_without_edges_fails():
    lanes = edges()
    lanes[5] = np.array([])
    with pytest.raises(ValueError, match="lane 5"):
        spacing.pair_spacings(lanes, 0.0)


def test_a_missing_edge_fails():
    lanes = edges()
    lanes[5] = np.delete(lanes[5], 2)
    with pytest.raises(ValueError, match="lane 5"):
        spacing.pair_spacings(lanes, 0.0)


def test_swapped_lanes_fail():
    lanes = edges()
    lanes[2], lanes[3] = lanes[3], lanes[2]
    with pytest.raises(ValueError, match="lane 3"):
        spacing.pair_spacings(lanes, 0.0)


def test_too_few_periods_fail():
    with pytest.raises(ValueError, match=f"{spacing.PERIODS + 1} are needed"):
        spacing.pair_spacings(edges(periods=spacing.PERIODS), 0.0)


def test_seven_lanes_fail():
    with pytest.raises(ValueError, match="7 lanes"):
        spacing.pair_spacings(edges()[:7], 0.0)


def test_edges_out_of_order_or_not_finite_fail():
    lanes = edges()
    lanes[4] = lanes[4][::-1].copy()
    with pytest.raises(ValueError, match="lane 4"):
        spacing.pair_spacings(lanes, 0.0)
    lanes = edges()
    lanes[6] = lanes[6].copy()
    lanes[6][3] = np.nan
    with pytest.raises(ValueError, match="lane 6"):
        spacing.pair_spacings(lanes, 0.0)


@pytest.mark.parametrize("table", [{}, {"s01": np.full(7, 25 * PS)},
                                   {"s01": np.full(8, np.nan)}])
def test_summary_refuses_missing_values(table):
    with pytest.raises(ValueError):
        spacing.summary(table)


# lanes.txt as the deck writes it

def write_lanes(path, shifts=None, stop=2.6e-9, points=None):
    t = np.arange(0.0, stop, 0.5 * PS)
    columns = [t]
    for k in range(8):
        edge = 0.05e-9 + k * PERIOD / 8 + (shifts or {}).get(k, 0.0)
        columns.append(0.35 + 0.35 * np.sin(2 * np.pi * (t - edge) / PERIOD))
    rows = np.column_stack(columns)
    if points is not None:
        rows = rows[:points]
    header = "time " + " ".join(f"v(lane{k})" for k in range(8))
    np.savetxt(path, rows, header=header, comments="", fmt="%.12e")


def test_lanes_file_gives_the_known_spacings(tmp_path):
    path = tmp_path / "lanes.txt"
    write_lanes(path, shifts={6: 1.5 * PS})
    values, t_last = spacing.lane_spacings(path, 0.35, 0.0)
    expected = np.full(8, 25.0)
    expected[5], expected[6] = 26.5, 23.5
    assert values / PS == pytest.approx(expected, abs=0.01)
    assert t_last == pytest.approx(2.6e-9, abs=1 * PS)


def test_a_lanes_file_cut_short_fails(tmp_path):
    path = tmp_path / "lanes.txt"
    write_lanes(path, points=1000)          # 0.5 ns, about two periods
    with pytest.raises(ValueError, match=f"{spacing.PERIODS + 1} are needed"):
        spacing.lane_spacings(path, 0.35, 0.0)


def test_a_garbled_lanes_file_fails(tmp_path):
    path = tmp_path / "lanes.txt"
    write_lanes(path)
    lines = path.read_text().splitlines()
    lines[200] = lines[200][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line"):
        spacing.lane_spacings(path, 0.35, 0.0)
    with pytest.raises(ValueError, match="no such file"):
        spacing.lane_spacings(tmp_path / "none.txt", 0.35, 0.0)


# offsets in the deck

CELLS = {
    "inv": ".subckt inv a y vdd vss\n"
           "Np y a vdd vdd pmos_rvt nfin=2 $ pull-up\n"
           "Nn y a vss vss nmos_rvt nfin=1\n"
           "Cw y vss {cwire}\n"
           ".ends inv\n",
    "load": ".subckt load a vss\nNg vss a vss vss nmos_rvt nfin=4\n.ends load\n",
}
DECK = "title\nx1 a b vdd 0 inv\nx2 b c vdd 0 inv\nxl c 0 load\nNtop c c 0 0 nmos_rvt nfin=1\n"


def offsets(copies):
    return [float(value) for value in
            re.findall(r"delvtrand=\{(-?[\d.]+)\*vt_sigma\}", copies)]


def test_every_instance_gets_its_own_copy_and_draws():
    deck, copies = spacing.with_offsets(DECK, CELLS, np.random.default_rng(7), ("inv", "load"))
    assert "x1 a b vdd 0 inv_x1" in deck and "x2 b c vdd 0 inv_x2" in deck
    assert "xl c 0 load_xl" in deck
    assert ".subckt inv_x1 a y vdd vss" in copies and ".ends inv_x2" in copies
    draws = offsets(copies)
    assert len(draws) == 5
    assert len(set(draws)) == 5
    assert "Ntop c c 0 0 nmos_rvt nfin=1\n" in deck      # the bench's own devices stay as they are
    assert "nfin=2 delvtrand={" in copies and "$ pull-up" in copies
    expected = np.random.default_rng(7).standard_normal(5)
    assert draws == pytest.approx(expected, abs=1e-6)


def test_blocks_left_out_keep_no_offsets_and_the_others_keep_theirs():
    _, every = spacing.with_offsets(DECK, CELLS, np.random.default_rng(7), ("inv", "load"))
    _, some = spacing.with_offsets(DECK, CELLS, np.random.default_rng(7), ("load",))
    assert offsets(some) == offsets(every)[-1:]
    assert ".subckt inv_x2" in some


def test_a_nested_instance_or_a_set_offset_fails():
    nested = dict(CELLS, load=".subckt load a vss\nxi a b 0 0 inv\n.ends load\n")
    with pytest.raises(ValueError, match="subcircuit instance"):
        spacing.with_offsets(DECK, nested, np.random.default_rng(1))
    preset = dict(CELLS, load=".subckt load a vss\nNg vss a vss vss nmos_rvt delvtrand=0.01\n"
                              ".ends load\n")
    with pytest.raises(ValueError, match="already"):
        spacing.with_offsets(DECK, preset, np.random.default_rng(1), ("load",))


# merged lines, unrolled for their offsets

STACKED = (".subckt stage a y vdd vss\n"
           "Np y a vdd vdd pmos_rvt nfin=2 m=2 $ pull-up\n"
           "Nna y a mid vss nmos_rvt nfin=2 m=2 $ series pair\n"
           "Nnb mid a vss vss nmos_rvt nfin=2 m=2\n"
           "Nk y vss vss vss nmos_rvt nfin=1\n"
           ".ends stage\n")


def devices(text):
    return [line.split("$")[0].split() for line in text.splitlines() if spacing.DEVICE.match(line)]


def test_a_stack_unrolls_a_pair_at_a_time_and_a_plain_line_in_place():
    lines = devices(spacing.unrolled(STACKED))
    assert [tokens[0] for tokens in lines] == ["Np_1", "Np_2", "Nna_1", "Nnb_1", "Nna_2", "Nnb_2",
                                              "Nk"]
    assert lines[2][1:5] == ["y", "a", "mid", "vss"] and lines[3][1:5] == ["mid", "a", "vss", "vss"]
    assert lines[4][1:5] == ["y", "a", "mid_2", "vss"]
    assert lines[5][1:5] == ["mid_2", "a", "vss", "vss"]
    assert not any(token.lower().startswith("m=") for tokens in lines for token in tokens)
    assert "$ pull-up" in spacing.unrolled(STACKED)


def test_lines_joined_only_at_a_port_are_no_stack():
    cell = (".subckt drive a y vdd vss\nNn y a vss vss nmos_rvt nfin=1 m=2\n"
            "Np y a vdd vdd pmos_rvt nfin=1 m=2\n.ends drive\n")
    names = [tokens[0] for tokens in devices(spacing.unrolled(cell))]
    assert names == ["Nn_1", "Nn_2", "Np_1", "Np_2"]


def test_every_device_of_an_m_line_gets_its_own_draw():
    cells = {"stage": STACKED}
    deck = "title\nx1 a b vdd 0 stage\nx2 b c vdd 0 stage\n"
    _, copies = spacing.with_offsets(deck, cells, np.random.default_rng(5), ("stage",))
    draws = offsets(copies)
    assert len(draws) == 2 * (2 + 2 + 2 + 1)
    assert len(set(draws)) == len(draws)
    assert draws == pytest.approx(np.random.default_rng(5).standard_normal(len(draws)), abs=1e-6)

    pair = (".subckt pair a b vss\nNa a b vss vss nmos_rvt nfin=1 m=2\n"
            "Nb b a vss vss nmos_rvt nfin=1 m=2\n.ends pair\n")
    _, copies = spacing.with_offsets("title\nxp a b 0 pair\n", {"pair": pair},
                                     np.random.default_rng(1), ("pair",))
    assert len(set(offsets(copies))) == 4


@pytest.mark.parametrize("cell", ["ring", "buffer", "bias"])
def test_the_offsets_of_a_block_count_its_devices(cell):
    text = (spice.ROOT / "ip" / f"{cell}.sp").read_text()
    merged = sum(spacing.device_parts(line)[1] for line in text.splitlines()
                 if spacing.DEVICE.match(line))
    copy = spacing.offset_copy(text, cell, f"{cell}_x1", np.random.default_rng(2))
    assert copy.count("delvtrand=") == merged
    assert len(devices(copy)) == merged


def test_the_ring_widlar_pairs_unroll_a_pair_at_a_time():
    lines = devices(spacing.unrolled((spice.ROOT / "ip" / "ring.sp").read_text()))
    widlar = [tokens[:5] for tokens in lines if tokens[0].startswith(("Nfa", "Nfb"))]
    assert widlar == [[f"Nf{side}_{copy}"] + (["vbd", "nb", middle, "vss"] if side == "a"
                                               else [middle, "nb", "ws", "vss"])
                      for copy, middle in zip(range(1, 5), ["xf", "xf_2", "xf_3", "xf_4"])
                      for side in "ab"]


def test_a_multiplier_that_is_no_count_fails():
    with pytest.raises(ValueError, match="whole number"):
        spacing.unrolled(".subckt c a vss\nNa a a vss vss nmos_rvt nfin=1 m={k}\n.ends c\n")


RING_DECK = """unrolled ring against its m lines
.include {models}
.include cells.inc
.param vt_sigma=0
.temp 25
.options method=trap
vdd vdd 0 0.7
x1 p0 p1 vdd 0 {cell}_x1
x2 p1 p2 vdd 0 {cell}_x2
x3 p2 p3 vdd 0 {cell}_x3
x4 p3 p4 vdd 0 {cell}_x4
x5 p4 p0 vdd 0 {cell}_x5
.ic v(p0)=0 v(p1)=0.7 v(p2)=0 v(p3)=0.7 v(p4)=0
.control
tran 0.5p 500p uic
meas tran period trig v(p0) val=0.35 rise=3 targ v(p0) val=0.35 rise=5
echo "period = $&period"
echo run_complete
.endc
.end
"""


def test_an_unrolled_ring_without_offsets_runs_as_its_m_lines(tmp_path):
    periods = {}
    for kind in ("merged", "unrolled"):
        folder = spice.prepare(tmp_path / kind)
        if kind == "merged":
            cells = "".join(STACKED.replace("stage", f"stage_x{k}") for k in range(1, 6))
        else:
            cells = "".join(spacing.offset_copy(STACKED, "stage", f"stage_x{k}",
                                                np.random.default_rng(k)) for k in range(1, 6))
            assert cells.count("delvtrand=") == 5 * 7
        (folder / "cells.inc").write_text(cells)
        (folder / "ring.sp").write_text(RING_DECK.format(models=spice.MODELS / "7nm_TT.pm",
                                                         cell="stage"))
        periods[kind] = spice.figures(spice.run("ring.sp", folder))["period"]
    assert 20e-12 < periods["merged"] < 200e-12
    assert periods["unrolled"] == periods["merged"]


def test_the_header_must_give_vt_sigma(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VT_SIGMA", raising=False)
    assert spacing.sigma_in(".param vt_sigma=0.015\n") == ".param vt_sigma=0.015\n"
    with pytest.raises(ValueError, match="vt_sigma"):
        spacing.sigma_in(".param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_VT_SIGMA", "0.015")
    assert spacing.sigma_in(".param vdd=0.7\n").endswith(".param vt_sigma=0.015\n")


# the model's threshold offset

# Each device sits beside one with no offset whose gate drive is 15 mV smaller or larger, so an
# offset that acts as a threshold shift gives the same drain current as one of them. In this model
# a positive delvtrand strengthens nMOS and pMOS alike, as a 15 mV larger gate drive does.
OFFSET_DECK = """delvtrand check
.include {models}
.temp 25
vd d 0 0.7
vg g 0 0.35
vgl gl 0 0.335
vgh gh 0 0.365
vn0 d n0 0
vn1 d n1 0
vn2 d n2 0
vn3 d n3 0
vn4 d n4 0
Nn0 n0 g 0 0 nmos_rvt nfin=2
Nn1 n1 g 0 0 nmos_rvt nfin=2 delvtrand=0.015
Nn2 n2 gl 0 0 nmos_rvt nfin=2
Nn3 n3 g 0 0 nmos_rvt nfin=2 delvtrand=-0.015
Nn4 n4 gh 0 0 nmos_rvt nfin=2
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
Np0 p0 g d d pmos_rvt nfin=2
Np1 p1 g d d pmos_rvt nfin=2 delvtrand=0.015
Np2 p2 gh d d pmos_rvt nfin=2
Np3 p3 g d d pmos_rvt nfin=2 delvtrand=-0.015
Np4 p4 gl d d pmos_rvt nfin=2
.control
op
let n0 = abs(i(vn0))
echo "n0 = $&n0"
let n1 = abs(i(vn1))
echo "n1 = $&n1"
let n2 = abs(i(vn2))
echo "n2 = $&n2"
let n3 = abs(i(vn3))
echo "n3 = $&n3"
let n4 = abs(i(vn4))
echo "n4 = $&n4"
let p0 = abs(i(vp0))
echo "p0 = $&p0"
let p1 = abs(i(vp1))
echo "p1 = $&p1"
let p2 = abs(i(vp2))
echo "p2 = $&p2"
let p3 = abs(i(vp3))
echo "p3 = $&p3"
let p4 = abs(i(vp4))
echo "p4 = $&p4"
echo run_complete
.endc
.end
"""


def test_delvtrand_moves_the_current_as_a_gate_shift(tmp_path):
    folder = spice.prepare(tmp_path)
    (folder / "offset.sp").write_text(OFFSET_DECK.format(models=spice.MODELS / "7nm_TT.pm"))
    found = spice.figures(spice.run("offset.sp", folder))
    for kind in ("n", "p"):
        nominal, plus, weaker, minus, stronger = (found[f"{kind}{k}"] for k in range(5))
        assert plus == pytest.approx(stronger, rel=1e-3)
        assert minus == pytest.approx(weaker, rel=1e-3)
        assert minus < nominal / 1.2 < nominal * 1.2 < plus


def test_frequency_counts_whole_periods_over_every_lane(tmp_path):
    path = tmp_path / "lanes.txt"
    write_lanes(path, stop=0.7e-9)
    data = spacing.measure.read_wrdata(path, [f"lane{k}" for k in range(8)])
    assert spacing.frequency(data, 0.35) == pytest.approx(5e9, rel=1e-4)
    short = {name: (t[t < 0.3e-9], v[t < 0.3e-9]) for name, (t, v) in data.items()}
    with pytest.raises(spacing.TooSlow, match="whole periods"):
        spacing.frequency(short, 0.35)


# tuning each seed to the target

class Ring:
    """An oscillator whose bands are the nominal ones scaled by a seed's own factor."""

    name = "fake"

    def __init__(self, scale, kvco=1.16e9, vm=0.35):
        self.scale, self.kvco, self.vm, self.runs = scale, kvco, vm, []

    @staticmethod
    def nominal(band):
        return 6.45e9 * 0.978 ** band

    def frequency(self, band, vctrl):
        self.runs.append((band, vctrl))
        return self.scale * self.nominal(band) + self.kvco * (vctrl - self.vm)


def calibration(ring):
    log = [(band, ring.vm, ring.nominal(band)) for band in (0, 31, 15, 7, 11, 13, 12)]
    f_mid = ring.nominal(11)
    return Calibration(11, ring.vm + (5e9 - f_mid) / ring.kvco, ring.kvco, f_mid, log,
                       f_target=5e9)


# nominal bands at 0.978 per code from 6.45 GHz: band 11 at scale 1, 1 at 0.8, 18 at 1.15
@pytest.mark.parametrize("scale, band", [(1.0, 11), (0.8, 1), (1.15, 18)])
def test_tuning_finds_the_band_and_vctrl_of_the_target(scale, band):
    ring = Ring(scale)
    found_band, vctrl, runs = spacing.tune(ring, calibration(ring), 0.7)
    assert runs[-1][2] == pytest.approx(5e9, rel=spacing.TOLERANCE)
    assert found_band == pytest.approx(band, abs=1)
    assert 0.14 <= vctrl <= 0.56
    assert len(runs) == len(ring.runs) <= spacing.TUNE_RUNS
    if scale == 1.0:
        assert len(runs) == 1


def test_a_seed_that_no_band_brings_to_the_target_fails():
    ring = Ring(0.6)
    with pytest.raises(spacing.Unreachable, match="no band"):
        spacing.tune(ring, calibration(ring), 0.7)


def test_a_seed_too_slow_to_count_goes_to_the_fastest_band_once():
    class Slow(Ring):
        def frequency(self, band, vctrl):
            f = super().frequency(band, vctrl)
            if f < 4e9:
                raise spacing.TooSlow("too slow")
            return f

    ring = Slow(0.75)
    found_band, _, _ = spacing.tune(ring, calibration(ring), 0.7)
    assert ring.runs[1] == (0, 0.35)
    assert found_band == 0
    with pytest.raises(spacing.Unreachable):
        spacing.tune(Slow(0.5), calibration(Slow(0.5)), 0.7)


# spread of the untuned seeds

def test_spread_of_known_frequencies():
    found = spacing.spread({"s01": 4.5e9, "s02": 5.5e9, "s03": 5.0e9, "s04": None}, 5.0e9)
    assert found["lowest"] == ("s01", pytest.approx(0.9))
    assert found["highest"] == ("s02", pytest.approx(1.1))
    assert found["mean"] == pytest.approx(1.0)
    assert found["rms"] == pytest.approx(np.sqrt(0.02 / 3))
    assert found["slow"] == ["s04"]
    assert found["counted"] == 3


@pytest.mark.parametrize("untuned, nominal", [
    ({"s01": 5e9}, 0.0), ({"s01": 5e9}, float("nan")), ({"s01": None}, 5e9), ({}, 5e9),
    ({"s01": -5e9}, 5e9), ({"s01": float("inf")}, 5e9)])
def test_spread_refuses_missing_or_garbled_frequencies(untuned, nominal):
    with pytest.raises(ValueError):
        spacing.spread(untuned, nominal)


def test_the_untuned_frequency_is_read_once_and_a_slow_one_from_a_longer_run():
    class Counted(spacing.Oscillator):
        def __init__(self, values):
            self.values, self.known, self.calls = values, {}, []

        def _frequency(self, band, vctrl, slowest):
            self.calls.append(slowest)
            value = self.values[slowest]
            if value is None:
                raise spacing.TooSlow("too slow")
            return value

    fast = Counted({spacing.SLOW: 4.9e9})
    assert fast.untuned(9, 0.3068) == 4.9e9
    assert fast.frequency(9, 0.3068) == 4.9e9
    assert fast.calls == [spacing.SLOW]
    slow = Counted({spacing.SLOW: None, spacing.SPREAD_SLOWEST: 2.6e9})
    assert slow.untuned(9, 0.3068) == 2.6e9
    with pytest.raises(spacing.TooSlow):
        slow.frequency(9, 0.3068)
    assert slow.calls == [spacing.SLOW, spacing.SPREAD_SLOWEST]
    stalled = Counted({spacing.SLOW: None, spacing.SPREAD_SLOWEST: None})
    assert stalled.untuned(9, 0.3068) is None


# tuning runs that are measured, and the solver

class Synthetic(spacing.Oscillator):
    """An oscillator whose runs write the sine lanes of write_lanes, lane 6 late by 1.5 ps."""

    def __init__(self, folder):
        self.ctx, self.name, self.folder = types.SimpleNamespace(vdd=0.7), "synthetic", folder
        self.runs, self.known, self.measured, self.rerun = 0, {}, {}, []
        self.measuring, self.made = None, []

    def lanes(self, run, band, vctrl, settle, stop, step):
        self.runs += 1
        self.made.append((run, stop))
        path = self.folder / "lanes.txt"
        write_lanes(path, shifts={6: 1.5 * PS}, stop=stop + 1 * PS)
        return path


def test_a_tuning_run_once_measuring_is_its_own_measurement(tmp_path):
    oscillator = Synthetic(tmp_path)
    assert oscillator.untuned(11, 0.40) == pytest.approx(5e9, rel=1e-4)
    short = oscillator.made[-1][1]
    assert short == pytest.approx(spacing.TUNE_SETTLE
                                  + spacing.TUNE_PERIODS / (spacing.SLOW * 5e9))
    assert not oscillator.measured

    oscillator.measuring = spacing.STEP
    assert oscillator.frequency(11, 0.45) == pytest.approx(5e9, rel=1e-4)
    assert oscillator.made[-1][1] == pytest.approx(spacing.stop_for(spacing.TUNED * 5e9))
    values, f = oscillator.spacings(11, 0.45, spacing.STEP, spacing.TUNED * 5e9)
    assert len(oscillator.made) == 2
    expected = np.full(8, 25.0)
    expected[5], expected[6] = 26.5, 23.5
    assert values / PS == pytest.approx(expected, abs=0.01)
    assert f == pytest.approx(5e9, rel=1e-4)

    # the untuned run was short, so its measurement is a run of its own
    oscillator.spacings(11, 0.40, spacing.STEP, spacing.TUNED * 5e9)
    assert oscillator.made[-1][0] == "spacing"

    # so is the first run on another band
    oscillator.frequency(9, 0.35)
    assert oscillator.made[-1][1] == pytest.approx(short)
    oscillator.frequency(9, 0.38)
    assert oscillator.made[-1][1] == pytest.approx(spacing.stop_for(spacing.TUNED * 5e9))


def test_the_tuning_frequency_of_a_long_run_counts_the_tuning_periods_alone(tmp_path):
    class Slowing(Synthetic):
        def lanes(self, run, band, vctrl, settle, stop, step):
            path = super().lanes(run, band, vctrl, settle, stop, step)
            rows = np.loadtxt(path, skiprows=1)
            late = rows[:, 0] > 1.3e-9      # lanes stopped after the tuning periods
            rows[late, 1:] = 0.0
            header = "time " + " ".join(f"v(lane{k})" for k in range(8))
            np.savetxt(path, rows, header=header, comments="", fmt="%.12e")
            return path

    oscillator = Slowing(tmp_path)
    oscillator.untuned(11, 0.40)
    oscillator.measuring = spacing.STEP
    assert oscillator.frequency(11, 0.45) == pytest.approx(5e9, rel=1e-4)
    assert oscillator.made[-1][1] == pytest.approx(spacing.stop_for(spacing.TUNED * 5e9))
    assert not oscillator.measured


def test_the_bench_deck_runs_on_klu_and_falls_back_to_the_default_solver():
    deck = spacing.DECK.read_text()
    assert re.search(r"(?im)^\.options\s+klu\b", deck)
    default = spacing.without_klu(deck)
    assert re.search(r"(?im)^\.options\s+reltol=2e-3\s*$", default)
    assert not re.search(r"(?im)^\.options\b.*\bklu\b", default)
    assert spacing.without_klu(default) == default


def test_a_run_that_fails_on_klu_runs_again_on_the_default_solver(tmp_path, monkeypatch):
    calls = []

    def run(deck, folder):
        calls.append(deck)
        if "klu" in (folder / deck).read_text():
            (folder / deck.replace(".sp", ".log")).write_text(
                "Error: Transient op failed, timestep too small\n")
            raise spice.SimulationError(f"{deck}: timestep too small")
        return "run_complete"

    monkeypatch.setattr(spacing.spice, "run", run)
    oscillator = spacing.Oscillator.__new__(spacing.Oscillator)
    oscillator.folder, oscillator.runs, oscillator.rerun = tmp_path, 0, []
    oscillator.deck = spacing.DECK.read_text()
    oscillator.lanes("tune02", 11, 0.4, 0.5e-9, 1.2e-9, 4e-12)
    assert calls == ["tune02.sp", "tune02_default.sp"]
    assert oscillator.rerun == ["tune02"]

    def stalled(deck, folder):
        calls.append(deck)
        raise spice.SimulationError(f"{deck}: timestep too small")

    monkeypatch.setattr(spacing.spice, "run", stalled)
    oscillator.deck = spacing.without_klu(oscillator.deck)
    with pytest.raises(spice.SimulationError, match="tune03.sp: timestep"):
        oscillator.lanes("tune03", 11, 0.4, 0.5e-9, 1.2e-9, 4e-12)
    assert calls[2:] == ["tune03.sp"]

    # a stall after the operating point fails on KLU too
    def stalled_later(deck, folder):
        calls.append(deck)
        (folder / deck.replace(".sp", ".log")).write_text(
            "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n")
        raise spice.SimulationError(f"{deck}: timestep too small")

    monkeypatch.setattr(spacing.spice, "run", stalled_later)
    oscillator.deck = spacing.DECK.read_text()
    with pytest.raises(spice.SimulationError, match="tune04.sp: timestep"):
        oscillator.lanes("tune04", 11, 0.4, 0.5e-9, 1.2e-9, 4e-12)
    assert calls[3:] == ["tune04.sp"]


# diagnosis groups

RING = """.subckt ring vctrl ring_en ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Nbd nb nb vss vss nmos_rvt nfin=8
Nm md vmid ms vss nmos_slvt nfin=8
Nmd md md vdd vdd pmos_slvt nfin=2
Nrc1 rail vcas cmid vdd pmos_slvt nfin=25
Nhold p0 ring_en vdd vdd pmos_rvt nfin=1
Nm0p1 p5 p0 rail rail pmos_lvt nfin=7
Nm0n1 p5 p0 vss vss nmos_lvt nfin=5
Nx0p1 p4 p0 rail rail pmos_lvt nfin=2
Rw ws vss 2k
.ends ring
"""
BUFFER = """.subckt buffer in lane tap vdd vss
Ni1n a in vss vss nmos_lvt nfin=2
No1p lane a vdd vdd pmos_rvt nfin=4
Ntn tap a vss vss nmos_rvt nfin=1
Nspare z in vss vss nmos_rvt nfin=1
.ends buffer
"""


def groups_of(text, cell):
    return {line.split()[0]: spacing.group_of(cell, line.split())
            for line in text.splitlines() if spacing.DEVICE.match(line)}


def test_every_transistor_falls_in_its_group():
    assert groups_of(RING, "ring") == {
        "Nbd": "ring bias and bias block", "Nm": "ring bias and bias block",
        "Nmd": "ring bias and bias block", "Nrc1": "ring bias and bias block",
        "Nhold": "ring bias and bias block", "Nm0p1": "ring inverters",
        "Nm0n1": "ring inverters", "Nx0p1": "cross-coupling"}
    assert groups_of(BUFFER, "buffer") == {
        "Ni1n": "buffer input stage", "No1p": "lane driver", "Ntn": "taps and tap loads",
        "Nspare": spacing.OTHER}
    assert spacing.group_of("bias", ["Nq", "a", "b", "c", "d"]) == "ring bias and bias block"
    assert spacing.group_of("bandbank", ["Ns0", "a", "b", "c", "d"]) == "band banks"
    assert spacing.group_of("tapload", ["Ngaten", "a", "b", "c", "d"]) == "taps and tap loads"


def test_a_group_keeps_only_its_own_draws():
    deck = ("title\nxring vctrl en ib p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring\n"
            "xbuf0 p0 l0 t0 vdd 0 buffer\n")
    cells = {"ring": RING, "buffer": BUFFER}
    _, every = spacing.with_offsets(deck, cells, np.random.default_rng(3),
                                    select=spacing.in_group(spacing.EVERY))
    _, inverters = spacing.with_offsets(deck, cells, np.random.default_rng(3),
                                        select=spacing.in_group("ring inverters"))
    _, driver = spacing.with_offsets(deck, cells, np.random.default_rng(3),
                                     select=spacing.in_group("lane driver"))
    assert len(offsets(every)) == 12
    assert offsets(inverters) == offsets(every)[5:7]
    assert offsets(driver) == offsets(every)[9:10]
    assert "Nm0p1 p5 p0 rail rail pmos_lvt nfin=7 delvtrand=" in inverters
    assert "Nmd md md vdd vdd pmos_slvt nfin=2\n" in inverters


def test_group_table_gives_worst_and_rms_over_pairs():
    spacings = np.full(8, 25 * PS)
    spacings[2], spacings[5] = 28 * PS, 21 * PS
    table = spacing.group_table({"ring inverters": {"spacings": spacings},
                                 "lane driver": {"unreachable": "no band"}})
    worst, rms = table["ring inverters"]
    assert worst == pytest.approx(4 * PS)
    assert rms == pytest.approx(np.sqrt((9 + 16) / 8) * PS)
    assert table["lane driver"] is None
    with pytest.raises(ValueError):
        spacing.group_table({"band banks": {"spacings": np.full(7, 25 * PS)}})
