"""Run a block bench from bench/ at one corner.

The deck includes 'corner.inc' and the blocks it needs as 'ip/NAME.sp';
both are laid into the run folder. Under signoff they are made from its
header and cell netlist, one file for each cell, so the bench simulates
the cells that signoff hands over.
"""

import argparse
import os
import pathlib
import re
import shutil
import sys

from . import spice


def split_cells(netlist):
    """Each .subckt of a netlist as its own text, by name."""
    cells = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", netlist):
        cells[match.group(1).lower()] = match.group(0) + "\n"
    if not cells:
        raise ValueError("the cell netlist holds no subcircuit")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--param", action="append", default=[],
                        help="NAME=VALUE, added after the corner header")
    args = parser.parse_args(argv)

    deck = spice.ROOT / "bench" / f"{args.bench}.sp"
    if os.environ.get("SIGNOFF_DIR"):
        folder = spice.prepare(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = split_cells(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        (folder / "ip").mkdir(exist_ok=True)
        for name, text in cells.items():
            (folder / "ip" / f"{name}.sp").write_text(text)
    else:
        folder = spice.prepare(spice.ROOT / "build" / "bench" / args.bench / args.corner)
        header = spice.corner_header(args.corner)
        link = folder / "ip"
        if link.is_symlink() or link.exists():
            link.unlink()
        os.symlink(spice.ROOT / "ip", link)
    header += "".join(f".param {item}\n" for item in args.param)
    (folder / "corner.inc").write_text(header)
    shutil.copy(deck, folder / deck.name)

    try:
        output = spice.run(deck.name, folder)
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in spice.figures(output).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
