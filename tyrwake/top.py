"""Loop decks from bench/: their parameters and the files laid beside them."""

import re
import shutil
from dataclasses import dataclass

from . import block, spice

REF_PERIOD = 4e-9
# late enough that the divider has settled from its uic start before the ring runs
RING_START = 1e-9
RING_EARLIEST = 0.5e-9
# The first reference edge comes about 2.4 ns after the clock starts. It is kept late, so
# that the ring can be started before it and the detector sees ref and fdiv in pairs from
# their first edges.
CLOCK_DELAY = 2.5e-9
# an edge time past the end of every run, for an input that never rises
NEVER = 1.0

PLL = spice.ROOT / "bench" / "pll.sp"
SETTLE = spice.ROOT / "bench" / "loop.sp"
PRESET = spice.ROOT / "bench" / "pll_preset.sp"
MODEL_FILES = ["vcodiv.sp", "settle_top.sp"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


@dataclass
class LoopSetup:
    band: int
    icp: int
    ratio: int = 20
    vctrl: float = 0.35
    clock_delay: float = CLOCK_DELAY
    cancel_at: float | None = None      # cancel_req rises here, None = bypass
    pump: bool = True                   # pump_en from the start
    ring_at: float = RING_START         # ring_en rises here
    stop: float = 100e-9
    max_step: float = 4e-12
    behavioural: bool = False
    # behavioural oscillator and divider
    f0: float = 5e9
    kvco: float = 1e9
    phase0: float = 0.0
    div_start: float = 0.0
    # 0 V sources inside the top level whose currents the deck also writes, after i(vdd)
    supplies: tuple = ()

    def params(self):
        values = {"band": self.band, "icp": self.icp, "ratio": self.ratio,
                  "vctrl0": self.vctrl, "clock_delay": self.clock_delay,
                  "ring_at": self.ring_at, "pump_on": int(self.pump),
                  "cancel_at": NEVER if self.cancel_at is None else self.cancel_at,
                  "tstop": self.stop, "tmax": self.max_step}
        if self.behavioural:
            values.update(f0=self.f0, kvco=self.kvco, phase0=self.phase0,
                          div_start=self.div_start)
        return values


def set_params(text, values):
    """Replace the value of each '.param NAME=...' line named in values."""
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^\.param {name}=\S*")
        if not pattern.search(text):
            raise ValueError(f"the deck has no '.param {name}=' line")
        text = pattern.sub(f".param {name}={value:.12g}", text)
    return text


def lay_out(ctx):
    """Put the corner header, the cells and the top levels into the run folder.

    Under signoff the cells come from its netlist, one file for each, so the
    decks simulate what signoff hands over; the top levels, which join the
    cells, come from the project.
    """
    folder = ctx.folder
    (folder / "corner.inc").write_text(ctx.header)
    cells = folder / "ip"
    if cells.is_symlink():
        cells.unlink()
    cells.mkdir(exist_ok=True)
    for name, text in block.split_cells(ctx.netlist).items():
        (cells / f"{name}.sp").write_text(text)
    shutil.copy(spice.ROOT / "ip" / "tyrwake.sp", cells / "tyrwake.sp")
    (folder / "model").mkdir(exist_ok=True)
    for name in MODEL_FILES:
        shutil.copy(spice.ROOT / "model" / name, folder / "model" / name)
    (folder / "preset.ic").write_text("* no preset yet\n")


def beside(ctx, name):
    """A context whose run folder is NAME under the bench's, laid out like it, with its presets.

    Loop runs that go side by side each need their own folder, because every run writes its
    deck, its preset.ic and its data file under fixed names.
    """
    other = ctx.beside(name)
    lay_out(other)
    for kept in ("preset_on.ic", "preset_off.ic"):
        shutil.copy(ctx.folder / kept, other.folder / kept)
    return other


def preset(ctx, icp, vctrl):
    """Operating points of bias, detector, pump, canceller, filter and comparators for the loop decks.

    The pump's bias nodes carry 2 pF behind microamp amplifiers and would take
    over 100 ns to settle from zero, and the canceller's capacitors, started
    from zero, take their share of vctrl when bypass joins them. So these
    blocks start from their operating point with vctrl held at its preset. A run starts from the point of its own pump
    state: a disabled pump that starts from its enabled point keeps sourcing
    current for tens of nanoseconds.
    """
    temperature = float(spice.corners()[ctx.corner]["temp"])
    for pump in (1, 0):
        deck = ctx.folder / "preset.sp"
        text = set_params(PRESET.read_text(), {"icp": icp, "vctrl0": vctrl, "pump_on": pump,
                                               "op_temp": max(temperature, 25.0)})
        deck.write_text(text)
        found = spice.figures(spice.run(deck.name, ctx.folder))
        if temperature < 25.0:
            found = settle_cold(ctx, text, found, temperature)
        nodes = {name: value for name, value in found.items()
                 if name.startswith(("xbias.", "xpump.", "xcanceller.", "xfilter.", "xwincomp.",
                                     "xpfd."))
                 or name in
                 ("ibias_pump", "ibias_ring", "ibias_comp", "vl", "vm", "vh", "up", "upb", "dn",
                  "dnb")}
        # the deck sets C1 itself, at a preset that the retune may have moved
        nodes.pop("xfilter.c1top", None)
        if not any(name.startswith("xpump.") for name in nodes):
            raise RuntimeError("the bias and pump operating point gave no pump node")
        lines = [f".ic v(xpll.{name})={value:.9g}" for name, value in sorted(nodes.items())]
        (ctx.folder / f"preset_{'on' if pump else 'off'}.ic").write_text(
            f"* bias and pump operating point, pump_en {pump}\n" + "\n".join(lines) + "\n")


# Below about -20 C the preset deck finds no operating point (see pll_preset.sp), and a pump biased
# at its 25 C point delivers 41 % of its charge on the first cycle of a loop run at ff, 87 % on the
# third. So a cold corner's point at 25 C settles for this long at the corner's own temperature.
COLD_SETTLE = 400e-9


def settle_cold(ctx, text, found, temperature):
    """The preset deck's operating point at 25 C (found), settled in a transient at temperature.

    The transient starts from every node of that point (uic) and the nodes are read at its end.
    """
    nodes = sorted(name for name in found if "#" not in name and not name.startswith("@")
                   and re.fullmatch(r"[a-z_][\w.]*", name))
    lines = [f".ic v({name})={found[name]:.9g}" for name in nodes]
    lines += [f".meas tran node{index} find v({name}) at={COLD_SETTLE:.6g}"
              for index, name in enumerate(nodes)]
    # the charge tolerance of the ff loop decks, without which the first steps stall on xbias.enb.
    # A first step of 1 ns failed the initial time point on xbias.source at one of two presets
    # 0.2 mV apart, and left the window comparator's latches on the wrong side of vctrl; a 10 ps
    # first step with 1 ns at most settles both in about 1.4 s.
    control = (".options chgtol=1e-17\n"
               ".control\n"
               f"option temp={temperature:g}\n"
               f"tran 10p {COLD_SETTLE:.6g} 0 1n uic\n"
               "echo run_complete\n"
               ".endc\n")
    text, count = re.subn(r"(?s)\.control\n.*?\.endc\n", lambda _: control, text)
    if count != 1:
        raise ValueError(f"{PRESET.name} has no single .control block")
    text = text.rstrip()
    if not text.endswith("\n.end"):
        raise ValueError(f"{PRESET.name} does not end in .end")
    deck = ctx.folder / "preset_cold.sp"
    deck.write_text(text[:-len(".end")] + "\n".join(lines) + "\n.end\n")
    measured = spice.figures(spice.run(deck.name, ctx.folder))
    missing = [name for index, name in enumerate(nodes) if f"node{index}" not in measured]
    if missing:
        raise RuntimeError(f"the cold settling of the preset gave no value for {missing[:5]}")
    return {name: measured[f"node{index}"] for index, name in enumerate(nodes)}


# Every loop deck runs at ngspice's default charge tolerance at every corner. At ff the whole
# deck once stalled on a stacked node of the divider that floated between edges, and the check
# and the settling deck on the lock window's sampling flops, whose inner stack node (fdz, fuz)
# rode up behind the sampled node and fell in under a picosecond with a fraction of a
# femtocoulomb (failure notes "Whole deck stopped at ff" and "Settling deck at ff at the default
# charge tolerance"). The divider has static gates and keepers now, and the sampling flops have
# their clocked device next to the sampled node and a keeper on it, so no deck keeps 1e-17.
# The table holds a tolerance for a (corner, deck name or kind) that needs its own.
CHARGE_TOLERANCE = {}


def charge_tolerance(corner, name, kind="whole"):
    """The charge tolerance of the loop deck NAME of this kind (whole or settling) at corner."""
    default = CHARGE_TOLERANCE.get((corner, kind), spice.DEFAULT_CHARGE_TOLERANCE)
    return CHARGE_TOLERANCE.get((corner, name), default)


def write_deck(ctx, name, setup):
    """The loop deck with this setup's parameters, as NAME.sp in the run folder."""
    template = SETTLE if setup.behavioural else PLL
    path = ctx.folder / f"{name}.sp"
    text = set_params(template.read_text(), setup.params())
    kind = "settling" if setup.behavioural else "whole"
    tolerance = charge_tolerance(ctx.corner, name, kind)
    text, count = re.subn(r"(?m)^\.options chgtol=\S+$", f".options chgtol={tolerance:g}", text)
    if count != 1:
        raise ValueError(f"{template.name} has no single '.options chgtol=' line")
    if setup.supplies:
        probes = " ".join(f"i(v.xpll.{source})" for source in setup.supplies)
        text, count = re.subn(r"(?m)^(wrdata \S+ .* i\(vdd\))[ \t]*$", rf"\1 {probes}", text)
        if count != 1:
            raise ValueError(f"{template.name} has no single wrdata line ending in i(vdd)")
    path.write_text(text)
    shutil.copy(ctx.folder / f"preset_{'on' if setup.pump else 'off'}.ic", ctx.folder / "preset.ic")
    return path


def data_file(setup):
    """The file that the deck's wrdata line writes."""
    return "loop.dat" if setup.behavioural else "pll.dat"


def vectors(setup):
    """Names of the columns that the deck's wrdata line writes, in order."""
    names = ["ref", "fdiv", "vctrl", "c1"]
    if not setup.behavioural:
        names.append("lane0")
    return names + ["in_window", "cancel_on", "supply"] + list(setup.supplies)
