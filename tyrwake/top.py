"""Decks around the whole PLL: sources with real edges, codes, presets."""

from dataclasses import dataclass, field

REF_PERIOD = 4e-9
# late enough that the divider has settled from its uic start before the ring runs
RING_START = 1e-9
TOP_PORTS = ("clk500 cancel_req bias_en ring_en pump_en preset0 preset1 "
             "band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5 n0 n1 n2 n3 "
             "lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7 "
             "ref fdiv vctrl in_window above below out_high out_low cancel_on vdd 0")
PROBES = ["ref", "fdiv", "vctrl", "lane0", "in_window", "cancel_on"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


@dataclass
class LoopSetup:
    band: int
    icp: int
    ratio: int = 20
    vctrl: float = 0.35
    # The input clock starts after the uic start-up transient; at ff an edge inside
    # it stopped the run with a time step too small.
    clock_delay: float = 0.5e-9
    cancel_at: float | None = None      # time of the bench's cancel_req edge, None = bypass
    pump_at: float = 0.0                # pump_en rises here
    ring_at: float = RING_START         # ring_en rises here
    stop: float = 100e-9
    max_step: float = 4e-12
    subckt: str = "tyrwake"
    params: str = ""
    options: str = ""
    probes: list = field(default_factory=lambda: list(PROBES))
    ic: dict = field(default_factory=dict)
    extra: str = ""


def static(name, level, vdd):
    """A static input through a 1 kOhm source resistor."""
    return (f"v{name} {name}_src 0 {level * vdd:.6g}\n"
            f"r{name} {name}_src {name} 1k\n")


def step(name, at, vdd, rise=20e-12):
    """A low-to-high edge at a given time through a source resistor."""
    if at is None:
        return static(name, 0, vdd)
    at = max(at, rise)
    return (f"v{name} {name}_src 0 pwl(0 0 {at:.6g} 0 {at + rise:.6g} {vdd:.6g})\n"
            f"r{name} {name}_src {name} 1k\n")


def loop_body(setup, vdd, data_file):
    # The whole deck has no operating point that ngspice finds (dynamic nodes, a ring), so
    # every run starts with uic from its initial voltages. The supply is up from the start,
    # because the pump's bias capacitors hang from vdd and a ramp would lift their preset.
    lines = ["* supply", f"vdd vdd 0 {vdd:.6g}", ""]

    # 500 MHz input: 20 ps edges behind 1 kOhm
    lines.append("* reference input")
    lines.append(f"vclk clk500_src 0 pulse(0 {vdd:.6g} {setup.clock_delay:.6g} 20p 20p 980p 2n)")
    lines.append("rclk clk500_src clk500 1k")
    lines.append("")

    lines.append("* modes and codes")
    text = static("bias_en", 1, vdd) + step("ring_en", setup.ring_at, vdd)
    text += step("pump_en", setup.pump_at, vdd)
    text += step("cancel_req", setup.cancel_at, vdd)
    text += static("preset0", 0, vdd) + static("preset1", 0, vdd)
    for index, bit in enumerate(bits(setup.band, 5)):
        text += static(f"band{index}", bit, vdd)
    for index, bit in enumerate(bits(setup.icp, 6)):
        text += static(f"icp{index}", bit, vdd)
    for index, bit in enumerate(bits(setup.ratio - 16, 4)):
        text += static(f"n{index}", bit, vdd)
    lines.append(text)

    lines.append("* the PLL")
    lines.append(f"xpll {TOP_PORTS} {setup.subckt} {setup.params}".rstrip())
    lines.append("")

    ic = {"v(vctrl)": setup.vctrl}
    ic.update(setup.ic)
    lines.append(".ic " + " ".join(f"{node}={value:.6g}" for node, value in ic.items()))
    lines.append(setup.extra)
    if setup.options:
        lines.append(f".options {setup.options}")

    vectors = " ".join(f"v({probe})" for probe in setup.probes)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"tran 1p {setup.stop:.6g} 0 {setup.max_step:.6g} uic",
        f"wrdata {data_file} {vectors} i(vdd)",
        "echo run_complete",
        ".endc",
    ]
    return "\n".join(lines)
