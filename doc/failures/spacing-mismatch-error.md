# Phase spacing error with threshold mismatch

## What failed

The first run of the spacing bench at tt (`python3 -m tyrwake.spacing --corner tt`, schematic,
4 ps step) gave a worst adjacent spacing error of 9.08 ps over the 19 seeds that could be tuned
to 5.0 GHz, with a sigma of 2.68 ps over all pairs. The specification allows 3 ps. The worst seed,
s03, has 15.9 ps from lane 7 to lane 0 of the next period and 33.2 ps from lane 6 to lane 7.

## Cause

The ring and the buffers set the error in about equal parts. Seed s03 at tt with the offsets of one
block at a time, each seed tuned to 5.0 GHz as in the bench:

| Offsets on | Worst error (ps) | Worst pair |
|---|---|---|
| every block | 9.08 | lane 7 to lane 0 |
| ring only | 4.32 | lane 7 to lane 0 |
| buffer only | 4.44 | lane 0 to lane 1 |
| band banks only | 0.08 | lane 4 to lane 5 |

| ring main inverters (Nm0p1 to Nm7n4) only | 4.49 | lane 7 to lane 0 |
| ring cross-coupling (Nx) only | 0.33 | lane 7 to lane 0 |
| buffer input stage (Ni) only | 3.56 | lane 0 to lane 1 |
| buffer lane driver (No) only | 2.06 | lane 6 to lane 7 |

The bias block's offsets alone, on seed s19 with vctrl held, gave 0.07 ps. The ss and ff runs
give 8.95 and 9.50 ps, with the same seeds among the worst.

The four repeated instances were expected to bring the error to about 2 ps. We think the reason
they do not is the low swing. The ring's inverters run from a rail near 0.38 V, and the buffer's
input stage switches on that swing, so the edge-setting devices work near threshold. There a
7.5 mV offset (15 mV over four instances) changes the drive current by about a fifth, not by the
few per cent of a hand estimate in strong inversion. This mechanism is an estimate and has not
been simulated device by device.

## Fix

None in the circuits yet. A remedy must cut the error by about three, either by more gate drive
on the edge-setting devices (a higher rail or lower-threshold inverters and buffer input) or by
about nine times as many repeated instances, which the CPU budget cannot carry. The ring and buffer
notes need the next revision to be checked with this bench at tt, ss and ff.

## Run that showed it

`python3 -m tyrwake.spacing --corner tt --workers 1`, then one seed with the offsets of a single
block, or of one group of its devices, through the same functions (`tyrwake.spacing.run_seed`
with `blocks`).
