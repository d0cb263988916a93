# Phase spacing bench

The spacing bench measures how far the eight lane clocks stand from their ideal 25 ps spacing at
5.0 GHz when every transistor carries its own threshold offset. It runs the bias block, the ring,
eight band banks, eight buffers into their 30 fF lanes and a tap load on every tap, as the
oscillator bench does, and no phase trim. `python3 -m tyrwake.spacing --corner CORNER` runs it
outside sign-off in build/run/spacing/CORNER. Under signoff it is a command bench and takes its
cells and corner header from SIGNOFF_NETLIST and SIGNOFF_HEADER.

## How it works

1. The oscillator without mismatch is calibrated to 5.0 GHz with `calibrate.find`, which gives the
   band nearest the target at vm and the vctrl for 5.0 GHz in it.
2. For each of 20 fixed seeds (named s01 to s20, numpy seeds 4101 to 4120) the deck
   bench/spacing.sp is written with every cell instance on its own renamed copy of the cell. Each
   transistor line of each copy gets `delvtrand={z*vt_sigma}`, with z drawn from
   `numpy.random.default_rng(seed)` in deck order, so the eight buffers and the eight band banks
   each get their own draws and vt_sigma (15 mV) comes from the corner header. The bench's own two
   diode loads on the unused bias outputs carry no offset. A cell line with m=k stands for k
   devices, so it is first written out as k lines, each with its own draw, in the order the
   devices had as separate lines. A series pair of m=k lines, such as the ring's Nfa and Nfb on
   their middle node xf, is written out a pair at a time, each copy on a middle node of its own
   (xf, xf_2 and so on). Only the first copy's middle node carries the pair's wire load.
3. Each seed is tuned to 5.0 GHz within 0.1 %, as the band search and the loop would do, with short
   4 ps runs: secant steps on vctrl, and a move to the band that the nominal bands, scaled by the
   seed's own frequency, put nearest the target when vctrl would leave the loss-of-lock taps
   (0.2 and 0.8 of vdd). Seeds that need vctrl outside the search window (0.3 to 0.7 of vdd) are
   listed.
4. Each tuning run after the untuned one goes on for four more periods of lane 0, and the run
   that meets the tolerance is the measured run. It starts from the oscillator bench's snapshot,
   drops the first 0.6 ns, and the rising crossings of every lane at vdd/2 over the four periods
   give the eight adjacent spacings, lane k to lane k+1 and lane 7 to the next edge of lane 0.
   Each spacing is averaged over the four periods. Over ten periods the figure at tt was 5.967 ps
   against 5.959 ps over four (spacing bench, schematic; the solver is in the failure note "Spacing bench:
   KLU's operating point fails at ff").

Lane k follows lane k-1 by T/8, because ring node p(k+1) lags p(k) by one inverter delay and each
buffer inverts twice. A lane whose edge does not fall between its neighbours', or a missing edge,
fails the measurement.

The bench prints every seed's band, vctrl, tuning runs, frequency and spacings as comments, then:

| Figure | Meaning |
|---|---|
| error_ps | worst abs(spacing - 25 ps) over the eight pairs and all seeds |
| mean_ps | mean spacing over all pairs and seeds |
| sigma_ps | standard deviation of the spacings over all pairs and seeds |
| cpu_s | CPU of every ngspice run of the bench, calibration included |

The worst seed and pair follow as a comment, after two comment lines on the frequency spread
that mismatch gives before any tuning. Each seed's first tuning run is at the band and vctrl
of the oscillator without mismatch, and its frequency is read as a share of that oscillator's
own frequency in the same short run (the `nominal` folder). A seed too slow to count in the
short run is run once more, long enough for 1.5 GHz. The lines give every seed's share, then
the lowest and highest with their seeds, the mean share and the rms departure from 1. A seed
slower than 1.5 GHz is named and left out of the figures. A seed that no band brings to 5.0 GHz with vctrl
between the taps has no spacing at 5.0 GHz, so the bench then prints the other seeds' figures only
as comments and exits non-zero. Any simulation error or a run that ends before its stop time fails
the bench too.

`--seeds`, `--blocks` (offsets on some blocks only), `--held` (band and vctrl of the oscillator
without mismatch, not tuned), `--step` and `--workers` serve diagnosis. Seeds run in chains beside
each other through `spice.parallel` (four by default).

## Diagnosis by device group

`python3 -m tyrwake.spacing --corner tt --diagnose s01` runs outside sign-off and prints no
figure that a row reads. It runs one seed once for each group below, with that group's offsets
only, each tuned to 5.0 GHz and measured as above. The draws are the seed's own in every run, so
a device has the same offset alone as with all the others. For each group the table gives the
number of devices with offsets, band, vctrl, frequency, the worst pair's error and the rms
error over the eight pairs.

| Group | Transistors |
|---|---|
| every device | all of the bias block, ring, band banks, buffers and tap loads |
| ring inverters | ring devices named Nm* with a drain, gate or source on a phase node p0 to p7 |
| cross-coupling | ring devices named Nx* on a phase node |
| ring bias and bias block | the rest of the ring cell, and the bias block |
| buffer input stage | buffer devices named Ni* |
| lane driver | buffer devices named No* |
| band banks | every band bank device |
| taps and tap loads | buffer devices named Nt*, and the tap loads |

The phase-node rule keeps the control pair's mirror (Nm, Nmd, Nmo), which sits in the ring's bias,
out of the inverters. A transistor that fits no group is listed as "other devices", and the
grouping is tested in tests/test_spacing.py.

Seed s01 at tt, `python3 -m tyrwake.spacing --corner tt --workers 2 --diagnose s01` (schematic,
199 s of CPU with the calibration):

| Group | Devices | Band | vctrl (V) | Worst pair (ps) | RMS over pairs (ps) |
|---|---|---|---|---|---|
| every device | 383 | 5 | 0.3639 | 3.038 | 1.374 |
| ring inverters | 64 | 9 | 0.2990 | 2.664 | 1.280 |
| cross-coupling | 64 | 9 | 0.3130 | 0.498 | 0.272 |
| ring bias and bias block | 55 | 5 | 0.3653 | 0.036 | 0.025 |
| buffer input stage | 64 | 9 | 0.3068 | 1.657 | 0.959 |
| lane driver | 64 | 9 | 0.3068 | 1.980 | 0.990 |
| band banks | 40 | 9 | 0.3068 | 0.073 | 0.044 |
| taps and tap loads | 32 | 9 | 0.3068 | 0.049 | 0.032 |

The ring's inverters, the buffers' input stages and the lane drivers set the error. The ring's
bias moves the frequency (band 5 instead of 9) and hardly the spacing.

That run was on the ring and buffer before their rebuild. On the rebuilt ring (its control pair
still at 5 kOhm), with the buffer's input pull-down still at 6 fins, the worst seed of the whole
bench at tt was s03
(`python3 -m tyrwake.spacing --corner tt --diagnose s03`, schematic, 262 s of CPU):

| Group | Devices | Band | vctrl (V) | Worst pair (ps) | RMS over pairs (ps) |
|---|---|---|---|---|---|
| every device | 442 | 10 | 0.3454 | 5.936 | 2.422 |
| ring inverters | 64 | 10 | 0.3562 | 3.951 | 1.653 |
| cross-coupling | 64 | 10 | 0.3423 | 0.403 | 0.199 |
| ring bias and bias block | 114 | 10 | 0.3210 | 0.072 | 0.039 |
| buffer input stage | 64 | 10 | 0.3366 | 1.969 | 0.980 |
| lane driver | 64 | 10 | 0.3367 | 0.260 | 0.158 |
| band banks | 40 | 10 | 0.3366 | 0.084 | 0.042 |
| taps and tap loads | 32 | 10 | 0.3367 | 0.073 | 0.041 |

The ring's own inverters now set most of the error, and the rebuilt bias no longer moves the band.

## Threshold offset in the model

The ASAP7 BSIM-CMG OSDI model takes `delvtrand` on the instance line. A one-device deck at tt
(nmos_rvt and pmos_rvt, 2 fins, 0.35 V gate drive, 0.7 V across) shows that an offset of +15 mV
gives exactly the drain current of a device without offset and 15 mV more gate drive (within
0.1 %), and -15 mV that of 15 mV less. A positive offset strengthens nMOS and pMOS alike. At this
bias 15 mV moves the current by about 35 % (nMOS, 2.85 to 5.41 uA around 4.00 uA). The check is
`test_delvtrand_moves_the_current_as_a_gate_shift` in tests/test_spacing.py.

## Step size

Seed s01 at tt, tuned at 4 ps and measured at three largest steps (schematic). These runs took
their ten periods after 1.0 ns; the bench now starts at 0.6 ns and gave s01 the same spacings at
4 ps within 0.01 ps.

| Largest step | error of s01 (ps) | frequency (GHz) | CPU of the seed (s) |
|---|---|---|---|
| 1 ps | 3.002 | 5.0084 | 32 |
| 2 ps | 3.010 | 5.0065 | 23 |
| 4 ps | 3.043 | 4.9988 | 11 |

The 4 ps figure agrees with the 1 ps one within 0.05 ps, so the bench runs at 4 ps. Most of the
difference is the frequency, which is tuned at 4 ps; against T/8 of each run the worst pair agrees
within 0.01 ps. A run without mismatch settles from the snapshot to within 0.01 ps of its final
spacings by 0.75 ns.

## Results

Schematic. The rebuilt ring and buffer (ring and buffer block notes) are judged here. All twenty
seeds now tune to 5.0 GHz.

| Run | error_ps | sigma_ps | Worst seed and pair | Seeds tuned | CPU (s) |
|---|---|---|---|---|---|
| tt, attempt 1: rebuilt ring, old buffer | 11.87 | 2.82 | s11, lane 2 to 3 | 20 | 628 |
| tt, attempt 2: slvt buffer | 5.97 | 2.07 | s03, lane 6 to 7 | 20 | 743 |
| tt, attempt 3: buffer input pull-down at 10 fins | 5.67 | 1.98 | s04, lane 4 to 5 | 20 | 736 |
| ss, final ring (control pair at 6.2 kOhm), clean-clone sign-off run | 5.63 | 1.99 | s16, lane 7 to 0 | 20 | 696 |

The tt rows are `python3 -m tyrwake.spacing --corner tt --workers 2`, with the ring's control pair
still at 5 kOhm. In the clean-clone sign-off run of the final ring the bench at tt passed its
20-minute limit on a machine that ran every bench at once, and at ff one seed's tuning run stopped
with "timestep too small", the device-model stall at -40 °C that the loop decks also meet, so
neither gave a figure there.

The untuned spread at tt (attempt 2) runs from 0.883 (s11) to 1.078 (s06) of the oscillator
without mismatch, rms 5.2 %, where the ring before its rebuild gave 0.510 (s19) to 1.363 (s17),
rms 18.8 %. At ss in the clean-clone run the spread was 0.928 (s11) to 1.059 (s07), rms 3.9 %.

The row misses by about a factor of two, and the failure note on the phase spacing error has the
three attempts. Its first verdict, out of reach in this architecture, was withdrawn (design review,
finding 34): four times the ring's inverters and the buffers' input stages fit the specification's
power, and with m lines they cost CPU only in this bench. Before the rebuild the bench
gave 9.08, 8.95 and 9.50 ps at tt, ss and ff over the seeds that could be tuned, with one to three
seeds per corner reaching 5.0 GHz in no band.
