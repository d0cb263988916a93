"""Open-loop oscillator runs: band and vctrl for a target frequency, Kvco.

The loop and spur benches start from preset codes and voltages, as the
logic's band search and gain trim would leave them. These runs stand in
for that calibration on the transistor oscillator at the bench's corner.
"""

import re
from dataclasses import dataclass

from . import spice
from .block import split_cells

DECK = spice.ROOT / "bench" / "oscillator.sp"
CELLS = ["bias", "ring", "bandbank", "buffer", "tapload"]
# the loop decks' step, so that calibration and loop agree on the frequency
STEP = 4e-12
# two periods after the skipped one: a third moved band 5 at vl by 0.04 % at tt
SKIP = 1
PERIODS = 2
# time for the snapshot start, the skipped periods and the measured ones, from a guess of f
MARGIN = 0.1e-9
# The calibration's runs stop after the periods of a 2.75 GHz oscillator (1.55 ns), which every
# band outruns at mid-window, and a run that comes up short is run again to 2.4 ns.
SLOWEST = 2.75e9
STOP = 2.4e-9


def stop_for(f_guess, periods=PERIODS):
    return (SKIP + 1 + periods) / f_guess + MARGIN


def lay_cells(ctx):
    """Put the corner header and the cells beside the oscillator deck."""
    cells = split_cells(ctx.netlist)
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise spice.SimulationError(f"cells missing from the netlist: {', '.join(missing)}")
    (ctx.folder / "ip").mkdir(exist_ok=True)
    for cell in CELLS:
        (ctx.folder / "ip" / f"{cell}.sp").write_text(cells[cell])
    (ctx.folder / "corner.inc").write_text(ctx.header)


def set_params(text, values):
    """The deck with each named parameter of its top lines set; an unknown name is an error."""
    for key, value in values.items():
        pattern = rf"(?m)^(\.param\b[^\n]*\s){key}=\S+"
        if not re.search(pattern, text):
            raise KeyError(f"the oscillator deck has no parameter {key}")
        text = re.sub(pattern, lambda match: f"{match.group(1)}{key}={value:.6g}", text, count=1)
    return text


def oscillator(ctx, name, band, vctrl, stop, supply=None, periods=PERIODS):
    """One run of bench/oscillator.sp; the frequency in Hz."""
    # laid on every run, so a folder left by an earlier revision never supplies the cells
    lay_cells(ctx)
    values = {"band": band, "vctrl": vctrl, "stop": stop, "step": STEP,
              "skip": SKIP, "periods": periods}
    if supply is not None:
        values["supply"] = supply
    path = ctx.folder / f"{name}.sp"
    path.write_text(set_params(DECK.read_text(), values))
    output = spice.run(path.name, ctx.folder)
    found = spice.figures(output).get("f_ghz")
    if found is None or not found > 0:
        raise spice.SimulationError(f"{name}: band {band} at {vctrl:.4g} V gave no frequency")
    return found * 1e9


def frequency(ctx, band, vctrl, name="osc", supply=None):
    """Output frequency of one band at one vctrl, from lane0's rising edges."""
    try:
        return oscillator(ctx, name, band, vctrl, stop_for(SLOWEST), supply=supply)
    except spice.SimulationError as error:
        if "no frequency" not in str(error) and "out of interval" not in str(error):
            raise
    return oscillator(ctx, name, band, vctrl, STOP, supply=supply)


@dataclass
class Calibration:
    band: int
    vctrl: float
    kvco: float
    f_mid: float
    log: list
    cpu_s: float = 0.0
    f_target: float = 0.0


def find(ctx, target=5.0e9, step=0.03):
    """Band whose frequency at vm is nearest the target, then vctrl for the target."""
    vm = 0.5 * ctx.vdd
    log = []
    start = spice.cpu_seconds()

    def at(band, vctrl):
        f = frequency(ctx, band, vctrl, name=f"osc_b{band}_{vctrl * 1e3:.0f}mv")
        log.append((band, vctrl, f))
        return f

    # the direction of the code
    f_low_code = at(0, vm)
    f_high_code = at(31, vm)
    rising = f_high_code > f_low_code

    # binary search on the code
    low, high = 0, 31
    tried = {0: f_low_code, 31: f_high_code}
    while high - low > 1:
        middle = (low + high) // 2
        tried[middle] = at(middle, vm)
        faster = tried[middle] > target
        if faster == rising:
            high = middle
        else:
            low = middle
    for code in (low, high):
        if code not in tried:
            tried[code] = at(code, vm)
    band = min((low, high), key=lambda code: abs(tried[code] - target))

    # gain at the chosen band
    f_mid = tried[band]
    f_up = at(band, vm + step)
    kvco = (f_up - f_mid) / step
    if kvco <= 0:
        raise RuntimeError(f"band {band}: the oscillator gain is not positive ({kvco:.3g} Hz/V)")
    vctrl = vm + (target - f_mid) / kvco
    cpu = spice.cpu_seconds() - start
    return Calibration(band, vctrl, kvco, f_mid, log, cpu, target)


def gain_trim(ratio, kvco, g_c=1.0):
    """Pump code that puts g_c*Icp*R at 0.9 V for N = 18 and 1 GHz/V, scaled by N/Kvco."""
    code = round(28 * (ratio / 18) * (1e9 / kvco) / g_c)
    return max(14, min(63, code))
