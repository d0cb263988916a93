"""Supply power by block in the spur bench's lock run, canceller on."""

import argparse
import re
import subprocess
import sys
import textwrap
from dataclasses import replace
from pathlib import Path

from . import block, spice, spur, top

# blocks that the top level must hold, with the count of instances where it is fixed
KINDS = {"bias": 1, "wincomp": 1, "phasegen": 1, "pfd": 1, "lockwin": 1, "pump": 1,
         "canceller": 1, "filter": 1, "ring": 1, "bandbank": 8, "buffer": 8, "divider": 1}
OPTIONAL = {"tapload"}
SUPPLY = "vdd"
# the parts must add up to the deck's own i(vdd) within this fraction
CLOSURE = 0.01


class PowerError(RuntimeError):
    pass


def source(kind):
    return f"vpower_{kind}"


def node(kind):
    return f"{SUPPLY}_{kind}"


def _logical_lines(lines):
    """Group physical lines into SPICE lines: a line and the '+' lines after it."""
    groups = []
    for number, line in enumerate(lines):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(number)
        else:
            groups.append([number])
    return groups


def _tokens(lines, group):
    """Every token of a SPICE line as (physical line, start, end, text), without '+' marks."""
    found = []
    for index, number in enumerate(group):
        text = lines[number]
        begin = text.index("+") + 1 if index else 0
        for match in re.finditer(r"\S+", text[begin:]):
            if match.group(0).startswith(("$", ";")):
                break
            found.append((number, begin + match.start(), begin + match.end(), match.group(0)))
    return found


def ports(cell_text):
    """Port names of the first .subckt in a text, in order."""
    lines = cell_text.splitlines()
    for group in _logical_lines(lines):
        words = [token[3] for token in _tokens(lines, group)]
        if words and words[0].lower() == ".subckt":
            return [word.lower() for word in words[2:] if "=" not in word]
    raise PowerError("no .subckt line")


def split_supply(top_text, cells):
    """The tyrwake cell with each block's vdd on a node of its own kind, and the kinds found.

    cells maps each leaf cell's name to its text. A cell with no vdd port, an instance of a
    cell that is not a known block, any other element on vdd, or a block missing from the
    top level is an error.
    """
    lines = top_text.splitlines()
    groups = _logical_lines(lines)
    header = None
    counts = {}
    edits = []
    for group in groups:
        tokens = _tokens(lines, group)
        if not tokens or tokens[0][3].startswith("*"):
            continue
        first = tokens[0][3].lower()
        if first == ".subckt":
            if tokens[1][3].lower() != "tyrwake":
                raise PowerError(f"the top level holds another subcircuit, {tokens[1][3]}")
            if SUPPLY not in [token[3].lower() for token in tokens[2:]]:
                raise PowerError("the tyrwake cell has no vdd port")
            header = group
            continue
        if first.startswith("."):
            continue
        names = [token[3].lower() for token in tokens]
        if not first.startswith("x"):
            if SUPPLY in names[1:]:
                raise PowerError(f"{tokens[0][3]} is on vdd and is not a block instance")
            continue
        kind = names[-1]
        if kind not in KINDS and kind not in OPTIONAL:
            raise PowerError(f"{tokens[0][3]} is an instance of {tokens[-1][3]}, not a known block")
        if kind not in cells:
            raise PowerError(f"{tokens[0][3]}: the netlist has no cell {kind}")
        cell_ports = ports(cells[kind])
        if SUPPLY not in cell_ports:
            raise PowerError(f"the cell {kind} has no vdd port")
        nodes = tokens[1:-1]
        if len(nodes) != len(cell_ports):
            raise PowerError(f"{tokens[0][3]} has {len(nodes)} nodes, the cell {kind} "
                             f"{len(cell_ports)} ports")
        port = nodes[cell_ports.index(SUPPLY)]
        if port[3].lower() != SUPPLY:
            raise PowerError(f"{tokens[0][3]} has its vdd port on {port[3]}, not on vdd")
        edits.append((port, node(kind)))
        counts[kind] = counts.get(kind, 0) + 1
    if header is None:
        raise PowerError("no .subckt tyrwake in the top level")

    missing = [kind for kind in KINDS if kind not in counts]
    if missing:
        raise PowerError(f"blocks missing from the top level: {', '.join(missing)}")
    wrong = [f"{kind} {counts[kind]} (not {count})" for kind, count in KINDS.items()
             if counts[kind] != count]
    if wrong:
        raise PowerError(f"instance counts: {', '.join(wrong)}")

    # from the end of each line, so the earlier spans stay put
    for (number, start, end, _), name in sorted(edits, key=lambda edit: edit[0][:2], reverse=True):
        lines[number] = lines[number][:start] + name + lines[number][end:]
    kinds = [kind for kind in [*KINDS, *sorted(OPTIONAL)] if kind in counts]
    sources = ["", "* supply by block, one 0 V source for each kind"]
    sources += [f"{source(kind)} {SUPPLY} {node(kind)} 0" for kind in kinds]
    lines[header[-1] + 1:header[-1] + 1] = sources
    return "\n".join(lines) + "\n", kinds


def raise_supplies(ctx, kinds):
    """Start the block supply nodes at vdd, as the deck starts vdd itself.

    The deck runs from uic, and a node without an initial voltage would start at 0 V and
    charge every capacitor on it in the first step, which the spur bench's run does not do.
    The lines go into both presets, one of which each loop deck includes.
    """
    lines = ["* block supply nodes, up from the start like vdd"]
    lines += [f".ic v(xpll.{node(kind)})={ctx.vdd:.9g}" for kind in kinds]
    for pump in ("on", "off"):
        path = ctx.folder / f"preset_{pump}.ic"
        path.write_text(path.read_text() + "\n".join(lines) + "\n")


def block_powers(edges, kinds, vdd, start):
    """Power of each kind and the deck's total over the spur bench's window, in watts."""
    powers = {kind: vdd * spur.window_mean(*edges.waves[source(kind)], start) for kind in kinds}
    total = -vdd * spur.window_mean(*edges.waves["supply"], start)
    return powers, total


def closure(powers, total):
    """The sum of the parts against the total, as a fraction of it; raises past CLOSURE."""
    if not total > 0:
        raise PowerError(f"the deck's own supply power is {total * 1e3:.4f} mW")
    error = (sum(powers.values()) - total) / total
    if not abs(error) <= CLOSURE:
        raise PowerError(f"the blocks add up to {sum(powers.values()) * 1e3:.4f} mW against "
                         f"the deck's {total * 1e3:.4f} mW ({error * 100:+.2f} %)")
    return error


def instance_counts(text, kinds):
    """Instances of each kind in a top level."""
    found = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    return {kind: found.count(kind) for kind in kinds}


def commit():
    """The checked-out commit, marked when the working tree differs from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=spice.ROOT, capture_output=True,
                              text=True).stdout.strip()

    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return head + (" with uncommitted changes" if git("status", "--porcelain", "--", "ip",
                                                      "bench", "tyrwake") else "")


def table(corner, ratio, setup, powers, total, error, counts, edges, stop):
    """The generated power document."""
    def paragraph(text):
        return textwrap.fill(text, width=100, break_on_hyphens=False)

    closure_text = (f"within {abs(error) * 100:.4f} %" if abs(error) >= 1e-6
                    else "within 0.0001 %")
    lines = ["# Power by block", "",
             paragraph(f"Generated by tyrwake/power.py (`make power CORNER={corner}`) at commit "
                       f"{commit()}. Do not edit it by hand."), "",
             paragraph(f"The table splits the supply power at {corner}, "
                       f"{ratio / top.REF_PERIOD / 1e9:.1f} GHz (N = {ratio}), in lock with all "
                       "eight lanes loaded and the canceller on. The figures are schematic, from "
                       "the spur bench's calibration and canceller-on lock run on the whole "
                       "transistor deck, with every block's vdd port fed through a 0 V source of "
                       "its own kind. Each block's power is averaged over the eight reference "
                       "cycles that give the spur bench's supply power, and the parts add up to "
                       f"the deck's own supply current {closure_text}."), "",
             "| Block | Power (mW) | Share (%) |", "|---|---|---|"]
    words = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}
    for kind in sorted(powers, key=lambda kind: -powers[kind]):
        name = kind if counts[kind] < 2 else f"{kind} ({words.get(counts[kind], counts[kind])})"
        # a block that carries no net charge reads a few nanowatts either way
        power = powers[kind] if abs(powers[kind]) >= 5e-8 else 0.0
        digits = 3 if power >= 1e-6 else 4
        lines.append(f"| {name} | {power * 1e3:.{digits}f} | {power / total * 100:.1f} |")
    lines += [f"| Total | {total * 1e3:.3f} | 100 |", "",
              paragraph("The band banks and the tap loads hold only capacitors and gates, so their "
                        "own vdd carries no net charge. The charge that switches them is drawn by "
                        "the ring and the buffers, which drive them, and is counted there."), "",
              paragraph(f"The run chose band {setup.band}, pump code {setup.icp} and Kvco "
                        f"{setup.kvco / 1e9:.3f} GHz/V, and its lock run simulated "
                        f"{stop * 1e9:.1f} ns in {edges.cpu_s:.0f} s of CPU.")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--table", help="write the table as a generated Markdown file here")
    args = parser.parse_args(argv)

    try:
        ctx = spice.Context("power", args.corner)
        top.lay_out(ctx)
        # the top level as laid out for the run, rewritten in place
        laid = ctx.folder / "ip" / "tyrwake.sp"
        split, kinds = split_supply(laid.read_text(), block.split_cells(ctx.netlist))
        laid.write_text(split)

        setup, cal = spur.calibrated(ctx, args.ratio)
        raise_supplies(ctx, kinds)
        setup = replace(setup, supplies=tuple(source(kind) for kind in kinds))

        def lay_presets(vctrl):
            top.preset(ctx, setup.icp, vctrl)
            raise_supplies(ctx, kinds)

        runs, windows = spur.lock(ctx, setup, cal.kvco, ("on",), lay_presets)
        edges = runs["on"]
        if windows["cancel_at"] is None:
            raise PowerError("the lock run has no canceller request")
        powers, total = block_powers(edges, kinds, ctx.vdd, windows["on_start"])
        error = closure(powers, total)
    except (PowerError, spice.SimulationError, RuntimeError, ValueError, KeyError) as problem:
        print(f"power: {problem}", file=sys.stderr)
        return 1

    for kind in kinds:
        print(f"power_{kind}_mw = {powers[kind] * 1e3:.4f}")
    print(f"power_total_mw = {total * 1e3:.4f}")
    print(f"power_closure_pct = {error * 100:.4f}")
    print(f"lock_stop_ns = {windows['stop'] * 1e9:.3f}")
    print(f"lock_cpu_s = {edges.cpu_s:.1f}")
    print(f"lock_cpu_per_ns_s = {edges.cpu_s / (windows['stop'] * 1e9):.2f}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.1f}")
    if args.table:
        counts = instance_counts(split, kinds)
        text = table(ctx.corner, args.ratio, replace(setup, kvco=cal.kvco), powers, total, error,
                     counts, edges, windows["stop"])
        Path(args.table).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
