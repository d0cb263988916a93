"""Phase noise by source from the noise bench's spectra file, as a small PNG."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import noise_budget as budget  # noqa: E402

LABELS = {"ring_stages": "ring stages", "ring_rail": "ring rail", "pump": "pump",
          "filter": "filter resistor", "reference": "reference and divider (budget)",
          "buffers": "buffers (budget)", "total": "total"}


def draw(spectra, path, title):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name, (f, s) in spectra.items():
        level = 10 * np.log10(np.maximum(s, 1e-30) / 2)
        style = dict(color="black", linewidth=1.4) if name == "total" else dict(linewidth=0.9)
        axis.semilogx(f, level, label=LABELS.get(name, name), **style)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_xlim(10e3, 100e6)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", help="spectra.txt of a noise bench run")
    parser.add_argument("png")
    parser.add_argument("--title", default="phase noise at 5.0 GHz by source, schematic estimate")
    args = parser.parse_args(argv)
    try:
        spectra = budget.read_spectra(args.spectra)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    draw(spectra, args.png, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
