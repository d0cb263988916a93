"""Run a block bench from bench/ at one corner, outside signoff.

The deck includes 'corner.inc' and the blocks it needs as 'ip/NAME.sp';
both are laid into the run folder.
"""

import argparse
import os
import pathlib
import shutil
import sys

from . import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--param", action="append", default=[],
                        help="NAME=VALUE, added after the corner header")
    args = parser.parse_args(argv)

    deck = spice.ROOT / "bench" / f"{args.bench}.sp"
    folder = spice.prepare(spice.ROOT / "build" / "bench" / args.bench / args.corner)
    header = spice.corner_header(args.corner)
    header += "".join(f".param {item}\n" for item in args.param)
    (folder / "corner.inc").write_text(header)
    link = folder / "ip"
    if link.is_symlink() or link.exists():
        link.unlink()
    os.symlink(spice.ROOT / "ip", link)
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
