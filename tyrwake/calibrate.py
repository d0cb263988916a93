"""Open-loop oscillator runs: band and vctrl for a target frequency, Kvco.

The loop and spur benches start from preset codes and voltages, as the
logic's band search and gain trim would leave them. These runs stand in
for that calibration on the transistor oscillator at the bench's corner.
"""

import resource
from dataclasses import dataclass

from . import measure
from .top import bits

SETTLE = 2.4e-9
# the loop decks' step, so that calibration and loop agree on the frequency
MAX_STEP = 4e-12
STOP = 4.4e-9


def oscillator_body(band, vctrl, vdd, data_file, ratio=20, stop=STOP, supply=None):
    """Bias, ring, band banks, buffers, divider and dummies, vctrl from a source."""
    supply = vdd if supply is None else supply
    lines = [f"vdd vdd 0 pwl(0 0 100p {supply:.6g})",
             f"vvc vctrl_src 0 {vctrl:.6g}",
             "rvc vctrl_src vctrl 1k",
             "cvc vctrl 0 150f",
             f"ven en_src 0 {vdd:.6g}",
             "ren en_src en 1k",
             f"vring ring_src 0 pwl(0 0 200p 0 220p {vdd:.6g})",
             "rring ring_src ring_en 1k"]
    for index, bit in enumerate(bits(band, 5)):
        lines += [f"vb{index} b{index}_src 0 {bit * vdd:.6g}", f"rb{index} b{index}_src b{index} 1k"]
    for index, bit in enumerate(bits(ratio - 16, 4)):
        lines += [f"vn{index} n{index}_src 0 {bit * vdd:.6g}", f"rn{index} n{index}_src n{index} 1k"]
    lines += ["xbias en ibias_pump ibias_ring ibias_comp vdd 0 bias",
              "nload1 ibias_pump ibias_pump 0 0 nmos_rvt nfin=2",
              "nload2 ibias_comp ibias_comp 0 0 nmos_rvt nfin=2",
              "xring vctrl ring_en ibias_ring p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring"]
    for phase in range(8):
        lines.append(f"xbank{phase} p{phase} b0 b1 b2 b3 b4 vdd 0 bandbank")
        lines.append(f"xbuf{phase} p{phase} lane{phase} tap{phase} vdd 0 buffer")
    lines.append("xdivider tap0 n0 n1 n2 n3 fdiv vdd 0 divider")
    for phase in range(1, 8):
        lines.append(f"xdummy{phase} tap{phase} vdd 0 tapload")
    lines += [f".ic v(vctrl)={vctrl:.6g}",
              ".control",
              "set wr_singlescale",
              "set numdgt=12",
              f"tran 1p {stop:.6g} 0 {MAX_STEP:.6g} uic",
              f"wrdata {data_file} v(lane0) v(fdiv) i(vdd)",
              "echo run_complete",
              ".endc"]
    return "\n".join(lines)


def frequency(ctx, band, vctrl, name="osc", supply=None):
    """Output frequency of one band at one vctrl, from lane0's rising edges."""
    data = ctx.folder / f"{name}.dat"
    ctx.run(name, oscillator_body(band, vctrl, ctx.vdd, data.name, supply=supply))
    waves = measure.read_wrdata(data, ["lane0", "fdiv", "supply"])
    t, v = waves["lane0"]
    edges = measure.crossings(t, v, ctx.vdd / 2, "rise")
    edges = edges[edges > SETTLE]
    if edges.size < 4:
        raise RuntimeError(f"band {band} at {vctrl:.3f} V: the oscillator gave {edges.size} edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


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
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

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
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    return Calibration(band, vctrl, kvco, f_mid, log, cpu, target)


def gain_trim(ratio, kvco, g_c=1.0):
    """Pump code that puts g_c*Icp*R at 0.9 V for N = 18 and 1 GHz/V, scaled by N/Kvco."""
    code = round(28 * (ratio / 18) * (1e9 / kvco) / g_c)
    return max(14, min(63, code))
