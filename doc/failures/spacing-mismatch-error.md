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

## Three attempts

Each attempt is the whole spacing bench at tt (`python3 -m tyrwake.spacing --corner tt --workers 2`),
schematic, every seed tuned to 5.0 GHz.

| Attempt | Change | error_ps | sigma_ps | Seeds tuned |
|---|---|---|---|---|
| before | lvt ring on a 0.38 V rail at 0.28 mA, rvt-driver buffer | 9.08 | 2.68 | 19 of 20 |
| 1 | ring rebuilt: slvt inverters (pMOS 32, nMOS 23 fins) at about five times the current, rail 0.36 V; old buffer | 11.87 | 2.82 | 20 of 20 |
| 2 | as 1, with the buffer's slvt input stage and slvt lane driver (buffer block note) | 5.97 | 2.07 | 20 of 20 |
| 3 | as 2, with the buffer's input pull-down at 10 fins, so it switches lower on the new ring's edge | 5.67 | 1.98 | 20 of 20 |

The three attempts ran with the ring's control pair at 5 kOhm. The final ring, at 6.2 kOhm, gave
5.63 ps (sigma 1.99 ps) at ss in the clean-clone sign-off run; tt and ff gave no figure there
(spacing bench note).

The worst seed of attempt 2, s03, by device group (`python3 -m tyrwake.spacing --corner tt
--diagnose s03`, each group's offsets alone, each run tuned to 5.0 GHz):

| Group | Devices | Worst (ps) | rms over the pairs (ps) |
|---|---|---|---|
| every device | 442 | 5.94 | 2.42 |
| ring inverters | 64 | 3.95 | 1.65 |
| buffer input stage | 64 | 1.97 | 0.98 |
| cross-coupling | 64 | 0.40 | 0.20 |
| lane driver | 64 | 0.26 | 0.16 |
| band banks | 40 | 0.08 | 0.04 |
| ring bias and bias block | 114 | 0.07 | 0.04 |
| taps and tap loads | 32 | 0.07 | 0.04 |

## Analysis

The ring's main inverters alone leave s03 at 3.95 ps worst, over the 3 ps that the row allows,
whatever the buffers do. Each adjacent spacing is one inverter's delay, which moves by the relative
change of its drive current, gm/I times the group's offset: 7.5 mV for four instances of 15 mV. The
slvt inverters run at gm/I of about 8 /V on the 0.34 to 0.38 V rail, which gives about 6 % of 25 ps
for each edge and the 1.65 ps rms that the diagnosis shows. The lower threshold that attempt 1 took
bought little, because the rail fell with it: the rail is where the inverters draw the rail current.
Halving the ring's part needs one of two things. The first is gm/I near 4 /V, a rail near 0.54 V,
which leaves the rail source and its cascode 60 mV each at 0.665 V where finding 13 asks 100 mV.
The second is four times the instances (sixteen of each edge-setting device at today's fins, four
times the area), which adds 192 devices to the ring, about a quarter to the CPU of every whole
transistor deck, on a sign-off that is already over its CPU budget. Both were turned down on the
project's own budgets, not the specification's (design review, finding 34): the specification allows
20 mW against the 3.29 mW drawn, and identical parallel devices now cost one evaluation as an m line,
so the larger ring costs CPU only in the spacing bench, which unrolls them. With every device's
offset halved, which is what four devices for each give to first order, the bench read 2.763, 2.869
and 3.172 ps at tt, ss and ff. So the row is not out of reach. It stays on the pending list with its
best figure, 5.67 ps (attempt 3, tt), until the larger ring and a buffer input at the ring's steepest
edge are tried. The buffer's
own floor is in the failure note "Buffer input stage cannot reach the rebuilt ring's steepest edge": the ring node rises at
12 mV/ps at best, so 15 mV on the input pull-down moves a lane by at least 1.25 ps.

## Run that showed it

`python3 -m tyrwake.spacing --corner tt --workers 1`, then one seed with the offsets of a single
block, or of one group of its devices, through the same functions (`tyrwake.spacing.run_seed`
with `blocks`).
