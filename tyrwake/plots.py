"""Small PNG plots for the datasheet, made from bench runs."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402


def lock_transient(edges, path, title, cancel_at=None):
    """vctrl and the phase error of each reference cycle against time."""
    t, vctrl = edges.waves["vctrl"]
    cycles = min(edges.ref.size, edges.fdiv.size) - 1
    errors = measure.phase_errors_ps(edges.ref[1:], edges.fdiv, cycles=cycles)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(t * 1e9, vctrl * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(edges.ref[1:][-cycles:] * 1e9, errors, ".", markersize=3)
    bottom.axhline(20, color="grey", linewidth=0.6)
    bottom.axhline(-20, color="grey", linewidth=0.6)
    bottom.set_ylabel("t(fdiv) - t(ref) (ps)")
    bottom.set_xlabel("time (ns)")
    if cancel_at is not None:
        for axis in (top, bottom):
            axis.axvline(cancel_at * 1e9, color="tab:red", linewidth=0.6, linestyle="--")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def band_ranges(f_low, f_high, path, title):
    """Each band's range from vl to vh against its code, with the 4.0 to 5.0 GHz target."""
    codes = np.arange(len(f_low))
    low = np.minimum(f_low, f_high) / 1e9
    high = np.maximum(f_low, f_high) / 1e9
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.axhspan(4.0, 5.0, color="tab:green", alpha=0.15, linewidth=0)
    axis.vlines(codes, low, high, linewidth=3)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency, vl to vh (GHz)")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def agreement(model_ps, transistor_ps, path, title):
    """The model's and the transistors' phase error at each reference edge after the step."""
    cycles = np.arange(len(transistor_ps))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(cycles, transistor_ps, "o", markersize=4, label="whole transistor deck")
    axis.plot(cycles, model_ps, "x-", markersize=4, linewidth=0.8, label="model")
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("reference cycle after the step")
    axis.set_ylabel("t(fdiv) - t(ref) (ps)")
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
