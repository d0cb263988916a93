"""Noise check: the ring's kick sensitivities against a transient with seeded noise currents."""

import argparse
import math
import re
import sys
import time

import numpy as np

from . import calibrate, measure, model, noise, spice
from . import noise_budget as budget

DECK = spice.ROOT / "bench" / "noise_seeded.sp"
SOURCES = ("p0", "rail")
WAVES = ["lane0", "p0", "i(vnz_p0)", "i(vnz_rail)"]

# Each trrandom value is a breakpoint, so the hold sets the run's CPU: 10 ps is a 20th of a
# period at 5 GHz, the spacing of the kicks in the cycle.
HOLD = 10e-12
STEP = noise.STEP
# edges in the first nanosecond are left out while the snapshot start settles
SETTLE = 1.0e-9
SEEDS = 8
PERIODS = 64
# periods in each block of the accumulated edge variance
BLOCK = 4
# The floor run scales both sources by this, so its physical jitter is 1e-4 of theirs and
# whatever it shows beyond that is the simulator's own. It runs at the first seed, so its
# currents also show that a seed repeats its sequence.
FLOOR_SCALE = 0.01
# an injected current's sample sigma must come within this many of its standard errors
SIGMA_ERRORS = 5


def held_sigma(density, hold=HOLD):
    """Sigma (A) of a held gaussian current with the one-sided white density (A^2/Hz)."""
    if not (math.isfinite(density) and density > 0):
        raise ValueError(f"the noise density must be positive, got {density}")
    return math.sqrt(density / (2 * hold))


def predicted_variance(h_rms, density, frequency):
    """Edge variance per period (s^2) of white current into a node of rms sensitivity h_rms.

    The phase diffuses at h_rms^2 * density / 2 (rad^2/s, density one-sided), which is the
    white term of budget.oscillator_noise.
    """
    return h_rms ** 2 * density / 2 / frequency / (2 * math.pi * frequency) ** 2


def edge_shifts(reference, noisy, period):
    """Edge times of a noisy run less the reference run's, edge by edge."""
    reference = np.asarray(reference, dtype=float)
    noisy = np.asarray(noisy, dtype=float)
    if abs(reference.size - noisy.size) > 1:
        raise ValueError(f"{reference.size} reference edges against {noisy.size} noisy ones")
    count = min(reference.size, noisy.size)
    shifts = noisy[:count] - reference[:count]
    if np.any(np.abs(shifts) > 0.4 * period):
        raise ValueError("a noisy edge moved by more than 0.4 period from the reference; "
                         "an edge was lost or gained")
    return shifts


def block_variance(shifts, block=BLOCK, periods=None):
    """Accumulated edge variance per period (s^2) from the shifts of one run.

    The shifts are cut into blocks of whole periods; each block's change is one sample of a
    random walk over block periods. Returns the variance per period and the block count.
    """
    shifts = np.asarray(shifts, dtype=float)
    if periods is not None:
        if shifts.size < periods + 1:
            raise ValueError(f"{shifts.size - 1} periods in the run, {periods} asked")
        shifts = shifts[:periods + 1]
    count = (shifts.size - 1) // block
    if count < 2:
        raise ValueError(f"{shifts.size - 1} periods give fewer than two blocks of {block}")
    ends = shifts[::block][:count + 1]
    changes = np.diff(ends)
    return float(np.mean(changes ** 2) / block), count


def ratio_stats(variances, predicted):
    """Ratio of the mean variance to the prediction and its statistical error over the seeds."""
    variances = np.asarray(variances, dtype=float)
    if variances.size < 2:
        raise ValueError("the ratio's error needs at least two seeds")
    if not predicted > 0:
        raise ValueError(f"the predicted variance must be positive, got {predicted}")
    ratio = variances.mean() / predicted
    error = variances.std(ddof=1) / math.sqrt(variances.size) / predicted
    return float(ratio), float(error)


def seeded_header(header, seed):
    """The corner header with its .option seed line set to seed.

    The seed must be the deck's one .option seed line: `set rndseed`, in the control block or
    in .spiceinit, gave a different sequence on each run of one deck.
    """
    text, found = re.subn(r"(?im)^\s*\.options?\s+seed\s*=\s*\S+\s*$", f".option seed={seed}",
                          header)
    if found > 1 or re.search(r"(?im)^\s*\.options?\b[^\n]*\s\w+=[^\n]*\bseed\s*=", text):
        raise ValueError("the corner header sets the seed on more than one line")
    if not found:
        text = text.rstrip("\n") + f"\n.option seed={seed}\n"
    return text


def seeded_run(ctx, name, band, vctrl, stop, seed, sigmas):
    """One run of bench/noise_seeded.sp; its waveforms by name."""
    folder = noise.lay(ctx, name)
    (folder / "corner.inc").write_text(seeded_header(ctx.header, seed))
    values = {"band": band, "vctrl": vctrl, "stop": stop, "step": STEP, "hold": HOLD}
    values.update({f"sigma_{source}": sigmas.get(source, 0.0) for source in SOURCES})
    text = calibrate.set_params(DECK.read_text(), values)
    (folder / "seeded.sp").write_text(text)
    spice.run("seeded.sp", folder)
    waves = model.read_table(folder / "seeded.txt", WAVES)
    spice.reached_end(waves["lane0"][0][-1], stop, f"{name}/seeded.sp")
    return waves


def held_values(waves, source, stop):
    """The injected current at the middle of each hold."""
    middles = (np.arange(int(stop / HOLD) - 1) + 0.5) * HOLD
    return np.interp(middles, *waves[f"i(vnz_{source})"])


def lane_edges(waves, vdd):
    edges = measure.crossings(*waves["lane0"], vdd / 2, "rise")
    return edges[edges > SETTLE]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds 1 to this for each source")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help="output periods after the first nanosecond")
    args = parser.parse_args(argv)
    if args.seeds < 2 or args.periods < 2 * BLOCK:
        print("error: at least two seeds and two blocks of periods are needed", file=sys.stderr)
        return 1
    spice.WORKERS = 1

    ctx = spice.Context("noise_check", args.corner, blocks=noise.CELLS)
    own_start = time.process_time()
    seeds = list(range(1, args.seeds + 1))
    try:
        # the noise bench's sensitivities and noise densities
        cal = calibrate.find(ctx, target=noise.TARGET)
        unkicked = noise.oscillator_run(noise.lay(ctx, "unkicked"), cal.band, cal.vctrl, "p0",
                                        0.0, noise.TARGET)
        kicked = {"p0": noise.oscillator_run(noise.lay(ctx, "kick_p0"), cal.band, cal.vctrl,
                                             "p0", noise.STAGE_CHARGE, noise.TARGET),
                  "rail": noise.oscillator_run(noise.lay(ctx, "kick_rail"), cal.band,
                                               cal.vctrl, "rail", noise.RAIL_CHARGE,
                                               noise.TARGET)}
        charges = {"p0": noise.STAGE_CHARGE, "rail": noise.RAIL_CHARGE}
        frequency = noise.run_frequency(unkicked, ctx.vdd)
        h_rms = {}
        for source in SOURCES:
            x, h = noise.sensitivity(unkicked, kicked[source], charges[source], frequency,
                                     ctx.vdd)
            h_rms[source] = budget.isf_stats(x, h)[0]
        phases, voltages = noise.frozen_points(unkicked, ctx.vdd)
        f_frozen, s_stage, s_rail, _ = noise.freeze_noise(noise.lay(ctx, "freeze"), cal.vctrl,
                                                          phases, voltages)
        density = {"p0": float(np.mean([budget.white_floor(f_frozen, row) for row in s_stage])),
                   "rail": float(np.mean([budget.white_floor(f_frozen, row) for row in s_rail]))}
        sigma = {source: held_sigma(density[source]) for source in SOURCES}
        predicted = {source: predicted_variance(h_rms[source], density[source], frequency)
                     for source in SOURCES}
        kick_cpu = spice.cpu_seconds()

        # the seeded transients
        stop = SETTLE + (args.periods + 1.5) / frequency
        reference = seeded_run(ctx, "reference", cal.band, cal.vctrl, stop, 1, {})
        ref_edges = lane_edges(reference, ctx.vdd)
        floor_run = seeded_run(ctx, "floor", cal.band, cal.vctrl, stop, 1,
                               {source: FLOOR_SCALE * sigma[source] for source in SOURCES})
        floor_var, _ = block_variance(edge_shifts(ref_edges, lane_edges(floor_run, ctx.vdd),
                                                  1 / frequency), periods=args.periods)
        found = {}
        for source in SOURCES:
            rows = []
            injected = []
            for seed in seeds:
                waves = seeded_run(ctx, f"{source}_seed{seed}", cal.band, cal.vctrl, stop, seed,
                                   {source: sigma[source]})
                values = held_values(waves, source, stop)
                sample = float(np.std(values))
                tolerance = SIGMA_ERRORS / math.sqrt(2 * values.size)
                if abs(sample / sigma[source] - 1) > tolerance:
                    raise ValueError(f"seed {seed} injected {sample * 1e6:.3f} uA rms into "
                                     f"{source}, {sigma[source] * 1e6:.3f} uA asked")
                if any(np.max(np.abs(values - other)) < 1e-3 * sigma[source]
                       for other in injected):
                    raise ValueError(f"seed {seed} injected the same current into {source} as "
                                     "an earlier seed; the seed is not reaching trrandom")
                if seed == seeds[0]:
                    repeat = held_values(floor_run, source, stop) / FLOOR_SCALE
                    if np.max(np.abs(values - repeat)) > 1e-3 * sigma[source]:
                        raise ValueError(f"seed {seed} gave {source} other currents in the floor "
                                         "run; the seed does not fix the sequence")
                injected.append(values)
                shifts = edge_shifts(ref_edges, lane_edges(waves, ctx.vdd), 1 / frequency)
                variance, blocks = block_variance(shifts, periods=args.periods)
                period_var, _ = block_variance(shifts, block=1, periods=args.periods)
                rows.append((seed, sample, variance, period_var, blocks,
                             shifts[args.periods] - shifts[0]))
            found[source] = rows
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# corner {ctx.corner}, band {cal.band}, vctrl {cal.vctrl:.4f} V, oscillator "
          f"{frequency / 1e9:.4f} GHz; seeds {seeds[0]} to {seeds[-1]}, {args.periods} periods "
          f"after {SETTLE * 1e9:.0f} ns, blocks of {BLOCK}, hold {HOLD * 1e12:.0f} ps; schematic")
    print(f"# kick and .noise runs: CPU {kick_cpu:.0f} s")
    for source in SOURCES:
        print(f"# {source}: sensitivity rms {h_rms[source] * 1e-15:.4f} rad/fC, white noise "
              f"{density[source]:.3g} A^2/Hz, so sigma {sigma[source] * 1e6:.3f} uA held "
              f"{HOLD * 1e12:.0f} ps")
    print(f"# floor run, both sources at {FLOOR_SCALE:g} of their sigma: "
          f"{floor_var * 1e30:.2f} fs^2 a period")
    print(f"floor_var_fs2 = {floor_var * 1e30:.3f}")
    for source in SOURCES:
        rows = found[source]
        variances = [row[2] for row in rows]
        ratio, error = ratio_stats(variances, predicted[source])
        blocks = rows[0][4]
        expected_error = ratio * math.sqrt(2 / (len(rows) * blocks))
        print(f"# {source}: seed, injected uA rms, accumulated variance fs^2 a period, ratio, "
              f"period-to-period variance fs^2, drift over the run fs")
        for seed, sample, variance, period_var, _, drift in rows:
            print(f"#   {seed:3d}  {sample * 1e6:7.3f}  {variance * 1e30:9.1f}  "
                  f"{variance / predicted[source]:6.3f}  {period_var * 1e30:9.1f}  "
                  f"{drift * 1e15:8.1f}")
        print(f"# {source}: {len(rows)} seeds of {blocks} blocks, so a gaussian walk would give "
              f"an error of {expected_error:.3f} on the ratio")
        print(f"sigma_{source}_ua = {sigma[source] * 1e6:.4f}")
        print(f"var_{source}_predicted_fs2 = {predicted[source] * 1e30:.2f}")
        print(f"var_{source}_transient_fs2 = {np.mean(variances) * 1e30:.2f}")
        for seed, _, variance, _, _, _ in rows:
            print(f"ratio_{source}_seed{seed} = {variance / predicted[source]:.4f}")
        print(f"ratio_{source} = {ratio:.4f}")
        print(f"ratio_{source}_error = {error:.4f}")
    print(f"cpu_s = {spice.cpu_seconds() + time.process_time() - own_start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
