# Noise decks: KLU failed the initial time point with the ring's m lines

## What failed

Once the ring's identical parallel devices were written as m lines, the noise bench at tt
(`python3 -m tyrwake.noise --corner tt`, schematic) stopped in every charge-kick run and in the
rail run: "Timestep too small; initial timepoint: trouble with node bias_en". The bands, spacing
and spur benches ran through on the same circuits.

## Cause

The kick and rail decks run KLU at reltol 1e-4. We ran one of them (the unkicked ISF deck at tt,
band 10) alone with ngspice in four forms:

| Ring | Solver | Result | CPU |
|---|---|---|---|
| before the merge, four lines a group | KLU | ran through | 37.4 s |
| m lines | KLU | stopped at the initial time point | |
| m lines, the merged middle nodes given their old k wire loads | KLU | stopped at the initial time point | |
| m lines | default sparse solver | ran through | 19.2 s |

So the circuit is not at fault: with the wire loads put back the m deck is the old circuit, and KLU
still fails its first point. We did not trace further inside KLU.

## Fix

The kick, rail and seeded-noise decks (bench/noise_isf.sp, bench/noise_rail.sp,
bench/noise_seeded.sp) run on the default solver, which takes half the CPU that the unmerged ring
took on KLU. The noise bench then gave rj_ps 2.348 ps at tt in 224 s of CPU (319 s in the
clean-clone run at ea20226, 2.276 ps, before the merge and the band bank's new bleeders) and 1.873
ps at ff in 239 s (379 s before, 1.88 ps), schematic estimates.
