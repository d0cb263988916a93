"""The power bench's split of the top level's supply and its sum check."""

import re
from types import SimpleNamespace

import numpy as np
import pytest

from tyrwake import block, power, spice, top
from tyrwake.lockrun import Edges
from tyrwake.top import REF_PERIOD, LoopSetup

TOP = (spice.ROOT / "ip" / "tyrwake.sp").read_text()


@pytest.fixture(scope="module")
def cells():
    return block.split_cells(spice.block_netlist())


@pytest.fixture(scope="module")
def split(cells):
    return power.split_supply(TOP, cells)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_every_block_has_its_vdd_moved(split, cells):
    text, kinds = split
    assert kinds == [*power.KINDS, "tapload"]
    found = instances(text)
    assert len(found) == len(instances(TOP)) == 33
    for words in found:
        kind = words[-1]
        position = power.ports(cells[kind]).index("vdd")
        assert words[1 + position] == f"vdd_{kind}"
        assert "vdd" not in words


def test_one_source_for_each_kind(split):
    text, kinds = split
    sources = re.findall(r"(?m)^(v\S+) (\S+) (\S+) (\S+)$", text)
    assert sources == [(f"vpower_{kind}", "vdd", f"vdd_{kind}", "0") for kind in kinds]


def test_nothing_else_changes(split):
    text, kinds = split
    lines = [line for line in text.splitlines() if not line.startswith("vpower_")]
    lines.remove("* supply by block, one 0 V source for each kind")
    restored = "\n".join(lines) + "\n"
    for kind in kinds:
        restored = restored.replace(f" vdd_{kind} ", " vdd ")
    # the blank line before the sources
    restored = restored.replace("vdd vss\n\n\n", "vdd vss\n\n", 1)
    assert restored == TOP


def test_a_second_split_is_refused(split, cells):
    with pytest.raises(power.PowerError, match="vpower_bias is on vdd"):
        power.split_supply(split[0], cells)


def test_a_cell_without_vdd_fails(cells):
    renamed = dict(cells, pfd=cells["pfd"].replace(" vdd vss", " vcc vss", 1))
    assert "vdd" not in power.ports(renamed["pfd"])
    with pytest.raises(power.PowerError, match="cell pfd has no vdd port"):
        power.split_supply(TOP, renamed)


def test_a_top_level_without_vdd_fails(cells):
    text = TOP.replace("cancel_on vdd vss", "cancel_on vcc vss", 1)
    with pytest.raises(power.PowerError, match="tyrwake cell has no vdd port"):
        power.split_supply(text, cells)


def test_an_unknown_instance_fails(cells):
    text = TOP.replace(".ends tyrwake", "xspare p0 vdd vss spare\n.ends tyrwake")
    with pytest.raises(power.PowerError, match="not a known block"):
        power.split_supply(text, cells)


def test_a_device_on_vdd_fails(cells):
    text = TOP.replace(".ends tyrwake", "cdecap vdd vss 1p\n.ends tyrwake")
    with pytest.raises(power.PowerError, match="cdecap is on vdd"):
        power.split_supply(text, cells)


def test_a_missing_block_fails(cells):
    text = re.sub(r"(?m)^xlockwin .*\n", "", TOP)
    with pytest.raises(power.PowerError, match="missing from the top level: lockwin"):
        power.split_supply(text, cells)


def test_a_missing_buffer_fails(cells):
    text = re.sub(r"(?m)^xbuf7 .*\n", "", TOP)
    with pytest.raises(power.PowerError, match="buffer 7"):
        power.split_supply(text, cells)


def test_parts_that_add_up_pass():
    parts = {"ring": 1.0e-3, "buffer": 0.5e-3, "divider": 0.2e-3}
    assert power.closure(parts, 1.7e-3) == pytest.approx(0.0, abs=1e-12)
    assert power.closure(parts, 1.7e-3 / 1.009) == pytest.approx(0.009)


@pytest.mark.parametrize("total", [1.7e-3 * 1.02, 1.7e-3 / 1.02, 0.0, -1.7e-3])
def test_parts_that_do_not_add_up_fail(total):
    parts = {"ring": 1.0e-3, "buffer": 0.5e-3, "divider": 0.2e-3}
    with pytest.raises(power.PowerError):
        power.closure(parts, total)


def test_block_powers_over_the_window():
    t = np.arange(0, 80e-9, 1e-12)
    start = 20e-9
    # ring current steps up after the window, which must not count
    ring = np.where(t > start + 8 * REF_PERIOD + 1e-12, 5e-3, 2e-3)
    buffer = np.full(t.size, 1e-3)
    waves = {"vpower_ring": (t, ring), "vpower_buffer": (t, buffer), "supply": (t, -(ring + buffer))}
    edges = Edges(ref=np.array([]), fdiv=np.array([]), out=np.array([]), waves=waves, cpu_s=0.0)
    powers, total = power.block_powers(edges, ["ring", "buffer"], 0.7, start)
    assert powers["ring"] == pytest.approx(1.4e-3)
    assert powers["buffer"] == pytest.approx(0.7e-3)
    assert total == pytest.approx(2.1e-3)


def test_the_deck_writes_the_block_currents(tmp_path):
    ctx = SimpleNamespace(folder=tmp_path, corner="tt")
    (tmp_path / "preset_on.ic").write_text("* preset\n")
    setup = LoopSetup(band=16, icp=28, supplies=("vpower_ring", "vpower_pfd"))
    deck = top.write_deck(ctx, "lock", setup).read_text()
    assert re.search(r"(?m)^wrdata pll\.dat .* i\(vdd\) i\(v\.xpll\.vpower_ring\) "
                     r"i\(v\.xpll\.vpower_pfd\)$", deck)
    assert top.vectors(setup)[-3:] == ["supply", "vpower_ring", "vpower_pfd"]


def fake_bench(monkeypatch, tmp_path, top_text, scale=1.0, cancel_at=40e-9):
    """main() around a laid-out top level and a made-up lock run, without ngspice."""
    ctx = SimpleNamespace(folder=tmp_path, corner="tt", vdd=0.7, netlist=spice.block_netlist())
    (tmp_path / "ip").mkdir()
    for pump in ("on", "off"):
        (tmp_path / f"preset_{pump}.ic").write_text("* preset\n")
    monkeypatch.setattr(power.spice, "Context", lambda bench, corner: ctx)
    monkeypatch.setattr(power.top, "lay_out", lambda ctx: (ctx.folder / "ip" / "tyrwake.sp").write_text(top_text))
    monkeypatch.setattr(power.spur, "calibrated",
                        lambda ctx, ratio: (LoopSetup(band=10, icp=19), SimpleNamespace(kvco=1.6e9)))

    def lock(ctx, setup, kvco, modes, lay_presets=None):
        t = np.arange(0, 90e-9, 1e-12)
        waves = {name: (t, np.full(t.size, 1e-4)) for name in setup.supplies}
        waves["supply"] = (t, np.full(t.size, -1e-4 * len(setup.supplies) * scale))
        edges = Edges(ref=np.array([]), fdiv=np.array([]), out=np.array([]), waves=waves, cpu_s=1.0)
        return {"on": edges}, {"on_start": 50e-9, "cancel_at": cancel_at, "stop": 90e-9}

    monkeypatch.setattr(power.spur, "lock", lock)


def test_main_prints_every_block(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, TOP)
    assert power.main([]) == 0
    printed = capsys.readouterr().out
    for kind in [*power.KINDS, "tapload"]:
        assert f"power_{kind}_mw = 0.0700" in printed
    assert "power_total_mw = 0.9100" in printed
    assert "vdd_ring" in (tmp_path / "ip" / "tyrwake.sp").read_text()
    assert ".ic v(xpll.vdd_ring)=0.7" in (tmp_path / "preset_off.ic").read_text()


def test_main_fails_on_a_missing_block(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, re.sub(r"(?m)^xpfd .*\n", "", TOP))
    assert power.main([]) == 1


def test_main_fails_when_the_sum_does_not_close(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, TOP, scale=1.05)
    assert power.main([]) == 1


def test_main_fails_without_the_canceller(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, TOP, cancel_at=None)
    assert power.main([]) == 1


def test_main_fails_on_a_short_run(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, TOP)

    def short(*arguments):
        spice.reached_end(80e-9, 90e-9, "lock.sp")

    monkeypatch.setattr(power.spur, "lock", short)
    assert power.main([]) == 1


def test_main_writes_the_generated_table(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, TOP)
    written = tmp_path / "power.md"
    assert power.main(["--table", str(written)]) == 0
    text = written.read_text()
    assert text.startswith("# Power by block\n\nGenerated by tyrwake/power.py (`make power CORNER=tt`)")
    assert "| buffer (eight) | 0.070 | 7.7 |" in text
    assert "| tapload (seven) | 0.070 | 7.7 |" in text
    assert "| Total | 0.910 | 100 |" in text
