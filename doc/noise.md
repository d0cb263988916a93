# Random jitter estimate

ngspice's devices make no noise in a transient and it has no periodic noise analysis, so the
random jitter of tyrwake is an estimate. We take each source's sensitivity from a simulation and
its noise from a small-signal .noise analysis at the bias it sees in lock, and a Python budget
turns the two into phase noise at the output and integrates it from 10 kHz to 100 MHz. The jitter
of a noiseless transient is never read as random jitter here. Every figure below is a schematic
estimate, and the buffer and reference rows are the architecture's noise budget figures, not
simulations.

The bench is `python3 -m tyrwake.noise --corner tt|ss|ff` (tyrwake/noise.py, with the budget in
tyrwake/noise_budget.py). Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs
in $SIGNOFF_DIR; outside it the run folder is build/run/noise/CORNER. It prints `rj_ps` (the
specification's random jitter row and its stretch row), one comment line for each source and
`cpu_s`, and writes spectra.txt, the phase noise of every source on the integration grid. When
a figure fails one of the checks below, the bench prints its comment lines and the reason and
exits non-zero without `rj_ps`.

## Operating point

The bench first tunes the transistor oscillator (bias, ring, band banks, buffers and tap loads)
to 5.0 GHz with the calibration the loop bench uses (`calibrate.find`): a binary search on the
band at vm, then vctrl from the local gain. The pump code is the logic's gain trim for N = 20
at that gain. The loop's transfer functions come from `model.fit_step` at the same band, code
and corner, which measures the charge path on transistors: Icp·R, g_c, the canceller's carry and
hand-over delay, and the detector's reset delay. `linear.Loop` then gives G(f).

## Ring

The ring's sensitivity comes from charge kicks. bench/noise_isf.sp is the oscillator bench with
the ring's internal rail brought out as a port (`ring_probe`, made from the ring cell's own text)
and a current source into one node. One transient carries 20 triangular kicks of 1 fC (4 ps wide)
into p0, one every three periods and each a twentieth of a period later in the cycle. The first
comes at 0.6 ns, by when the ring's period has settled to within 0.1 ps. Their sign
alternates, so that the mean sensitivity does not drift the later kicks away from an even spread
of phases. A second transient kicks the rail with 5 fC, and a third has the same pulses at zero
height, so that it keeps the same breakpoints. The edge shift after a kick is lane0's mean shift
against the unkicked run from 1.5 periods after it to the next kick, and the kick's own share is
the change from the shift before it. A later edge is a phase lag, so

    h(x) = -2π f0 Δt / q    (rad/C, with x the kick's phase after p0's rising edge)

which is Γ(x)/q_max in the terms of Hajimiri and Lee (A general theory of phase noise in
electrical oscillators), without the need to know q_max.

The noise current comes from bench/noise_freeze.sp. It holds all eight ring nodes and the rail
at the voltages that the unkicked run passes through at 16 points of its last cycle, and reads
the current of the holding sources through a noiseless 1 V/A current-controlled source. Its ring
is `ring_split`, the ring cell with the rail cut in two: the devices whose drain is on the rail
(the rail source's cascode, the stop switch) keep `rail`, and every inverter draws from
`rail_ring`. Both are held at the rail's voltage, so the current into `rail` is the rail
source's own noise, and the inverters' noise is counted once, at their stage nodes. At each
point one .noise analysis gives the noise current into p0 and one the noise current of the rail
source, from 1 kHz to 10 GHz. Every .noise deck uses the sparse solver, because KLU gives wrong
noise results. Plain Newton never finds a frozen point's operating point, so the frozen deck
goes straight to gmin stepping (`noopiter`), which takes a third or more off its CPU. The white
floor of each point is its lowest value above 100 MHz and the rest is taken as flicker. The
free-running phase noise of one node is then

    S_φ(f) = [ <h²·S_white> + <h·sqrt(S_flicker(f))>² ] / (2πf)²

with < > the mean over the cycle and S_φ one-sided, so L(f) = S_φ/2. The second term is how the
sensitivity's DC part turns 1/f current into 1/f³ phase noise. The eight stage nodes are alike,
shifted by an eighth of a period, so the stage term is taken eight times. The loop high-passes
the ring's noise by |1/(1+G)|².

## Pump and filter

bench/noise_pump.sp holds the pump's output at the lock voltage with up and dn both on at the trim
code, and reads its output current noise the same way. The pump's balance loop is open while the
pump is on, so the deck first finds the loop's nodes (pg, dum and the amplifier's input) with both
currents in dum, holds them there, and then turns the steering on. With pg held, the down source's
low-frequency noise reaches the output from the down side alone, where in lock the loop makes the
up source follow it below the loop's own bandwidth, so the pump term is an upper bound there.
In lock both sources drive the output only
for about the reset delay of each reference cycle, so the on-state noise is scaled by
t_reset·f_ref, with t_reset from the charge-path fit. The noise reaches the filter as the pump's
charge does, scaled by g_c and the canceller's carry. A second deck holds vctrl with the presets
off and reads the filter's own noise current, which is the Norton equivalent of the series
resistor's noise (4kT/R at high frequency). Both are turned into phase by |Z(f)|·Kvco/f and the
loop's |1/(1+G)|².

The filter runs in a deck of its own, bench/noise_filter.sp, because at ff (-40 °C) a deck with
bias, pump and filter together found no operating point ("Timestep too small" on the bias's enable
node after gmin and source stepping), while each part alone finds one at once.

## Buffers, divider and reference

These are not simulated. The eight buffers are given their noise budget figure, 0.5 ps, as flat
phase noise at the output. The divider's edge and the reference path (phasegen) are given 0.5 ps
as well, shaped by the closed loop |G/(1+G)|². The 500 MHz input's own noise is outside the IP and
is left out.

## Checks on the figures

A sensitivity or a noise current near zero would give a small jitter without any complaint
(with the rail's sensitivity near zero, 0.92 ps at tt). So the bench checks its inputs against
what the circuit's own gains and currents allow, and fails when they fall outside.

The rail's sensitivity must lie within a factor of two of what the oscillator's gains imply. A
constant current dI into the rail acts as a move of vctrl by dI/(dI_rail/dvctrl), so

    h_rail ≈ 2π·Kvco / (dI_rail/dvctrl)    (rad/C)

Both gains are measured on the transistor ring at the calibrated band, with two runs of
bench/noise_rail.sp at vctrl 20 mV either side of the calibrated value. Its ring is
`ring_feed`, the ring cell cut at the rail the other way round from `ring_split`: the devices
whose drain is on the rail (the rail source's cascode and the stop switch) drain into
`rail_source`, and a 0 V source carries that current into `rail`, where the inverters and the
rail capacitor stay. The rail current is its mean over four whole periods of p0 after 0.5 ns, and
Kvco comes from lane0's frequency in the same runs. The kicks' cycle mean of h_rail is compared
with the result.

Every white noise current must lie at or above a floor set by the current that its path carries.
A path that carries a current I with at most vdd across it conducts at least I/vdd, whether it
is a resistor, a triode channel or a saturated one, so its own thermal noise is at least
4kT·γ·I/vdd with γ of at least 2/3. The floor is 2kT·I/vdd, which leaves a margin of 4/3, at
the corner's temperature.

| Noise current | White level compared | Current for the floor |
|---|---|---|
| stage node | mean over the frozen points | an eighth of the rail current |
| rail source | mean over the frozen points | the rail current |
| pump, on state | its white floor | 2·Icp (both sources on), Icp from the fit's Icp·R at the code |
| filter | its white floor | none: the floor is 2kT/R for the filter's series resistor |

At tt the stage, rail and pump currents clear their floors by factors of 117, 119 and 35, and
the filter's by exactly two, since its noise is 4kT/R.

## Rail noise by device

ngspice's integrated `onoise_total_<device>` entries are not the noise of an OSDI device (at one
frozen point their squares summed to about a thousand times the total), so the bench does not
rank devices with them. It runs one more .noise analysis of the rail at frozen point 0, from
100 MHz to 10 GHz, with a summary count of 1, and writes its spectrum plot as an ASCII raw file.
That plot holds a density vector for every device (`onoise_n.xring.nda`) and for every noise
source of it (`onoise_n.xring.nda_id`, `_1overf`, `_rg` and so on for BSIM-CMG, `_thermal` and
`_1overf` for a resistor). An m=4 line is one device there. The bench sums the devices' power
at 100 MHz by family (names that differ only in a trailing number), checks that they add up to the
total and to the frozen point's own white level within 1 %, and prints the six largest families
with their largest source as comment lines. It also prints how much of each ring term's variance over the band is white, with the
white level taken at 100 MHz, since the held rail's noise rolls off above 1 GHz.

## What the estimate leaves out

- Noise of a pMOS inverter device flows from the rail into its stage node. It is counted at the
  stage node only. That overstates it, because the same charge leaves the rail, whose
  sensitivity has the same sign.
- The flicker of all devices on one node is treated as one source with one modulation over the
  cycle.
- The kicks are linear only for small charges. 1 fC is a sizeable share of a stage node's charge
  swing (the nodes swing from 0 to the rail, about 0.38 V at tt), and 5 fC moves the rail by
  about 25 mV. Linearity has not been checked with smaller kicks. The alternating sign largely
  cancels the even-order error in the mean.
- The switch noise of the band banks, the window comparator's kickback and the canceller's kT/C
  noise are not counted.
- The white floor is the lowest value above 100 MHz, and the held rail's noise rolls off above
  1 GHz, so at tt its floor (2.51e-22 A²/Hz, at 10 GHz) is half its level at 100 MHz. The rest
  is counted in the flicker term with the cycle mean of the sensitivity, which for the flat
  rail sensitivity gives nearly the same phase noise. The stage nodes' noise is flat to 10 GHz.
- The seeded transient check below injects stationary white current, so it bears out the
  sensitivities and the diffusion rule, not the frozen noise levels, their change over the cycle
  or the flicker term.

## Results

Schematic estimates from the noise bench in the clean-clone sign-off run at f2f6a71
(`signoff run signoff/tyrwake.toml`, the same as `python3 -m tyrwake.noise --corner CORNER`).
Jitter is rms over 10 kHz to 100 MHz at 5.0 GHz, N = 20. The buffer and reference rows are the
noise budget's figures, not simulations.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, total (limit 4, stretch 3) | 2.420 | 3.110 | 2.016 |
| ring rail, the rail's feed currents | 1.824 | 2.502 | 1.435 |
| ring stage nodes (eight) | 1.181 | 1.453 | 1.037 |
| pump, on for the reset delay | 0.716 | 0.796 | 0.588 |
| filter resistor | 0.349 | 0.407 | 0.289 |
| reference and divider, buffers (budget) | 0.500 each | 0.500 each | 0.500 each |
| free-running ring at 1 MHz, dBc/Hz | -80.2 | -78.2 | -81.9 |
| band, vctrl (V), Kvco (GHz/V), pump code | 11, 0.398, 1.356, 23 | 3, 0.257, 1.230, 25 | 20, 0.329, 1.397, 22 |
| rail current and its gain per volt | 1282 µA, 524 µA/V | 986 µA, 377 µA/V | 1524 µA, 625 µA/V |
| rail sensitivity implied, and from the kicks, rad/fC | 0.0158, 0.0151 | 0.0192, 0.0170 | 0.0141, 0.0138 |
| white noise over its floor: stage, rail, pump, filter | 97.6, 56.9, 39.6, 2 | 78.8, 36.6, 25.1, 2 | 122, 76.9, 55.7, 2 |
| bench CPU, s | 182 | 153 | 209 |

The row is met at every corner, and its 3 ps stretch at tt and ff but not at ss. Against the run at
47073cf every term grew. The bench's own loop comes from the model fit at the corner, and with the
pump's balance loop that fit gives a narrower loop (10.43 MHz at tt; the model bench's
bandwidth_low went from 11.99 to 10.24 MHz), which lets more of the ring's noise through, and the
pump term rose from 0.607 to 0.716 ps at tt because the deck holds the balance loop (see above).
The ring's rail current is about 1.3 mA at tt, against 0.18 mA in the first ring, and the rail term
is 1.82 ps at tt where it was 7.04 ps then. At tt
the rail's white noise at 100 MHz comes most from the cascode's replica bias (Rsk 15.7 %, Rk
13.0 %, Nk 7.1 %), which reaches the rail current through the rail source's drain voltage, then the
control diode Ncd (9.1 %). The bias block is no longer among its sources (failure note "The bias
block's noise reached the rail through two Widlar stages").

Before the ring was rebuilt the bench gave 7.906, 7.437 and 7.648 ps at tt, ss and ff, with the
rail term 7.04, 6.35 and 6.94 ps (`python3 -m tyrwake.noise --corner CORNER --workers 1`, schematic),
and the rail's noise came from the rail-mirror diode Nd (24.9 %), the Widlar resistor Rw (20.2 %),
the supply-compensation copy Nq, Nqo and Nqd (33.5 %) and the rail source Nrs (5.7 %).

![phase noise by source at tt](plots/noise_tt.png)

The plot is drawn from the spectra.txt of the sign-off run's noise bench at tt by
`python3 -m tyrwake.noise_plot SPECTRA doc/plots/noise_tt.png` (`make noise` does the same from
build/run/noise/tt/spectra.txt).

## CPU

Half of the bench's CPU goes into the three 13 ns kick runs, and about a third into the
calibration and the charge-path fit (`calibrate.find` and `model.fit_step`), which were left as
they are. The kick runs keep their 2 ps step and three periods between kicks (failure note
"Kicks every two periods under-read the rail's sensitivity"). Three cuts were made:

- The first kick comes at 0.6 ns, not 1 ns. That is two periods earlier, so the kicks fall at the
  same phases of the cycle, and each kick run has 3 % fewer time points.
- The rail's gain runs average four periods after 0.5 ns, not eight after 1 ns. They stop at
  1.7 ns instead of 3 ns, with 43 % fewer time points. On the same waves Kvco moved by under
  0.1 % and the rail's gain per volt by under 0.02 % at tt and ff.
- The frozen deck skips plain Newton (see Ring). Its noise currents moved by under 1e-7 of their
  value at ff.

The table gives the CPU of each group of runs before and after, from `python3 -m tyrwake.noise
--corner CORNER --workers 2` on the circuits of 6dc3402 (schematic), one corner at a time on a
machine that was running other benches. The calibration and the fit ran the same
decks before and after, so their change is the machine's load.

| Runs, CPU in s | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| kick runs (three) | 146.6 | 138.2 | 167.1 | 154.4 |
| rail gain runs (two) | 19.5 | 11.6 | 23.1 | 15.7 |
| frozen deck | 7.6 | 5.0 | 8.5 | 5.1 |
| pump and filter | 0.1 | 0.1 | 0.2 | 0.3 |
| calibration | 29.3 | 31.4 | 33.1 | 28.4 |
| charge-path fit | 76.7 | 75.6 | 112.1 | 120.8 |
| bench (its cpu_s line) | 282.4 | 264.3 | 346.9 | 327.5 |
| rj_ps | 2.2799 | 2.2759 | 1.8751 | 1.8734 |

The bench's own runs came down by 11 % at tt and 12 % at ff. ss was not run.

## Seeded transient check

The estimate rests on the kicks' sensitivities and on the rule that a white current of one-sided
density S into a node of sensitivity h(x) lets the phase diffuse at <h²>·S/2 (rad²/s), which is
the white term of the formula for S_φ above. `make noise-check CORNER=tt` (tyrwake/noise_check.py)
checks both against transients in which the noise is really injected. It runs outside sign-off,
one ngspice run at a time, in build/run/noise_check/CORNER, and it does not change the noise
bench or its figures.

The check first repeats the noise bench's calibration, its unkicked and kicked runs of p0 and the
rail, and its frozen .noise runs, so that the prediction and the transients come from one run at
one band and vctrl. The transients run bench/noise_seeded.sp, which is the kick deck with two
trrandom current sources in place of the kicks, one into p0 and one into the rail, each holding a
gaussian value for 10 ps. A source held for DT with one-sided density S has
sigma = sqrt(S / (2·DT)). S is the white level that the noise bench holds against its floor (the
mean over the frozen points of each point's lowest value above 100 MHz), which at tt gives
3.03 µA into p0 and 6.55 µA into the rail.

Each source runs alone at seeds 1 to 8 for 64 periods of lane0 after the first nanosecond. Note
that trrandom injects nothing when it starts late, so the sources start at t = 0 and the first
nanosecond is left out. A reference run holds both sources at zero sigma, so that it keeps the
same breakpoints, and every noisy edge is taken against the reference's. The edge shifts are cut
into blocks of four periods, and the mean square of the blocks' changes, divided by four, is the
accumulated edge variance per period. For the same stationary source the sensitivities predict

    σ² = h_rms² · S / (2 f0) / (2π f0)²    (s² a period)

with h_rms the rms of the kicks' sensitivity over the cycle. The ratio is the seeds' mean
against this, and its error is the standard error over the eight seeds. A floor run at seed 1
with both sources at 1/100 of their sigma shows the simulator's own edge noise, since its
physical share is only 1e-4 of the two sources'.

The seed is the corner header's `.option seed`, set for each run. A `set rndseed` in the control
block or in .spiceinit gave another sequence on every run of one deck. The check fails when a
seed injects the same currents as an earlier one, when seed 1 does not repeat the floor run's
sequence, or when a source's sample sigma is more than five standard errors from the asked one.

The figures below are schematic, from `make noise-check CORNER=CORNER` (8 seeds, 64 periods, the
same as `python3 -m tyrwake.noise_check --corner CORNER --seeds 8 --periods 64`) at tt, ss and ff
on the circuits of the clean-clone sign-off run at 45529bd. Variances are per period of the
5.0 GHz output.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl (V), oscillator (GHz) | 11, 0.398, 4.991 | 3, 0.257, 4.968 | 20, 0.329, 5.003 |
| injected sigma into p0 and the rail, µA | 3.03, 6.55 | 2.83, 5.47 | 3.19, 7.16 |
| p0: predicted and transient, fs² | 2943, 2927 | 4124, 4768 | 2285, 2447 |
| p0: ratio and its error | 0.99 ± 0.12 | 1.16 ± 0.09 | 1.07 ± 0.13 |
| p0: ratio by seed, 1 to 8 | 1.54, 0.81, 0.56, 0.93, 1.13, 0.63, 1.25, 1.11 | 1.23, 0.68, 1.02, 1.36, 1.29, 1.02, 1.46, 1.20 | 1.37, 0.91, 1.09, 0.63, 0.87, 0.65, 1.51, 1.53 |
| rail: predicted and transient, fs² | 19955, 19484 | 17789, 17892 | 19816, 19408 |
| rail: ratio and its error | 0.98 ± 0.13 | 1.01 ± 0.13 | 0.98 ± 0.12 |
| rail: ratio by seed, 1 to 8 | 0.50, 1.09, 0.38, 0.86, 1.13, 1.39, 1.28, 1.19 | 0.57, 1.15, 0.39, 0.97, 1.06, 1.47, 1.18, 1.26 | 0.54, 1.10, 0.41, 0.87, 1.18, 1.41, 1.13, 1.22 |
| period-to-period variance over the prediction, p0 and rail | 1.07, 0.65 | 1.28, 0.59 | 1.17, 0.73 |
| floor run, fs² | 1.23 | 1.06 | 1.76 |
| CPU, s | 1502 | 1342 | 1618 |

Every ratio lies within its error of one except the stage node's at ss, where the transient comes
out 16 ± 9 % above the prediction, a little under two standard errors. Taken at face value, that
makes the stage term 8 % low in jitter at ss. In the clean-clone sign-off run at 45529bd the
stage term at ss was 1.363 ps and rj_ps 2.920 ps, which would become 1.47 ps and 2.97 ps, still
under the 4 ps row and just under the 3 ps stretch row. The kicks into
p0 carry 1 fC, a sizeable share of a stage node's swing, and they have not been tried smaller, so
a sensitivity read slightly low at ss cannot be ruled out. The rail's ratios are 0.98, 1.01 and
0.98. With eight seeds of sixteen blocks each ratio is known to about ±12 %, so an error in the
sensitivities smaller than about 6 % in jitter would go unseen.

Note that a seed draws the same gaussian sequence at every corner, scaled by its sigma, so the
corners are not independent trials and the seeds' ratios repeat from corner to corner. This is
plainest at the rail, whose sensitivity is flat over the cycle, so its edges follow the charge
each block receives: at tt, seed 3 put 0.42 of the expected variance of charge into the rail's
blocks and gave a ratio of 0.38.

The period-to-period variance (blocks of one period, printed as a comment) is not the figure
the estimate predicts. At the rail it is 0.59 to 0.73 of the prediction, as is to be expected of a
node whose charge moves the phase over more than one period. At p0 it is 1.07 to 1.28, as is to
be expected of noise near an edge that moves the edge more than the phase. Neither was traced
further. The accumulated variance over four periods is the figure to set against the estimate.
