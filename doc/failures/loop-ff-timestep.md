# Whole deck stopped at ff

At ff (0.735 V, -40 °C) the whole transistor deck stopped with "Timestep too small" under ngspice's
default charge tolerance (chgtol 10 fC). The node that ngspice names has no part in it: three runs
of one deck named clk500, pump_en and ring_en. The stop came from a stacked node of the divider, and
the divider was rebuilt so that no inner node of a stack floats between edges (section "Cure in the
divider"). The spur bench's decks and the loop bench's probe, start and drift decks now run at the
default tolerance. The loop bench's check still stopped there, this time in the lock window, so it
keeps 1e-17 (section "The check after the cure").

Before the cure the loop decks ran at ff with a tighter tolerance (`CHARGE_TOLERANCE` in
tyrwake/top.py), which cost 67 to 148 % more CPU than tt in the clean-clone run at 45529bd (the loop
bench's check 1,565 s against 631 s, the spur bench 1,133 s against 680 s).

## Where it stops

We traced the stop with a copy of the kit's BSIM-CMG source compiled by OpenVAF, with one `$strobe`
added: instance, time and terminal voltages whenever a terminal voltage leaves ±1.5 V or a current
or charge is not finite. The copy is numerically the kit's model, since the stop fell on the same
time point (23.70 ns) with it and with the kit's OSDI file, and the sweep below ran on it. The deck
was the loop bench's check deck from the clean-clone run at ff, cut to 30 ns, at the default
tolerance.

The first device to leave the rails was Nc2d_n1 in the divider, between c2d_x and c2d_nm of cell
2's first stage, in the Newton solve of a 4 ps step (23.702 to 23.706 ns). Its two nodes swung in
turn from one iteration to the next:

| Iteration | 0 | 1 | 2 | 3 | 4 | 5 | 8 |
|---|---|---|---|---|---|---|---|
| c2d_nm, V | 0.45 | -0.46 | 0.41 | -0.50 | 0.50 | -3.33 | 64.9 |
| c2d_x, V | 0.54 | 0.53 | -0.30 | 0.75 | -0.59 | 2.50 | -183.6 |

By the eighth iteration the swing had spread through cells 1 to 3, and at about 100 V the model
returned a non-finite value (first at Nc2d_zp). Every stop in the sweep below was the same: cell
2's first stage, at 23.71 ns from the check's preset and at 31.67 ns from the spur bench's.

## Cause

At N = 20 cell 2 is the only cell with its ratio bit set, so pb2 is low, Nc2d_n3 is off and c2d_nm
is held by Nc2d_n2 alone. Between edges c2d_nm floats and charges through Nc2d_n1 to about 0.45 V.
When mb2 and qb2 rise in the same step, Nc2d_n2 discharges c2d_nm, and c2d_x with it, in under a
picosecond (about 150 µA into 0.2 fF). The step control never sees that edge: the charge moved is
about 0.1 fC against the 10 fC tolerance, so the 4 ps largest step alone sets the step. Newton
starts from the old point across a step four times longer than the edge and overshoots on both
sides of Nc2d_n1. The kit's model limits no terminal voltage between iterations (it has no
`$limit`), so the swing grows until the model overflows at -40 °C.

ngspice then cuts the step by eight and tries again, but an OSDI device reads its voltages from the
last iterate, which now holds NaN. Every retry fails at once down to a 5e-24 s step, and ngspice
names the first node that fails its test, which is any node. The divider bench's stall at ss
(failure note "Divider bench: timestep too small at ss") fits the same mechanism.

No load is missing. Every net inside the blocks carries its 0.15 fF wire capacitor, c2d_nm
included. The kit's own extracted cells put far less on a stack's inner diffusion: the NAND2xp33's
has 0.0007 fF to ground and 0.012 fF to each of its two gates, the NAND3xp33's about 0.017 fF to
each gate. They carry no junction areas, and the model cards have no junction section.

## What was tried

Each run is the whole transistor deck at ff, schematic, 40 ns from the clean-clone run's presets
(loop bench's check and spur bench's lock deck), 4 ps largest step, with vctrl0 moved by 0 and ±1
mV and the clock start moved by -50 ps to vary where the edges fall. CPU is per run through, one
thread.

| Deck | chgtol | Runs stopped | CPU of a run through, s |
|---|---|---|---|
| as drawn | 1e-14 | 3 of 8 (23.71, 31.67 and 31.67 ns) | 223 to 241 |
| junction areas on every device | 1e-14 | 0 of 8 | 214 to 253 |
| as drawn | 1e-16 | 0 of 8 | 382 to 424 |

The junction areas were asej = adej = nfin × 27 nm × 33 nm and psej = pdej = 2 × (nfin × 27 nm + 33
nm), one fin pitch by the 33 nm of diffusion between 54 nm-pitch gates. With the model's default
coefficients they add about 0.06 fF per one-fin terminal and 0.09 fF per two-fin terminal, so
c2d_nm more than doubles. They also slowed the ring at ff by 7 to 21 % (oscillator decks at 368 mV:
band 0 from 9.43 to 7.41 GHz, band 19 from 5.18 to 4.66 GHz, band 31 from 4.04 to 3.78 GHz), and
the loop bench's calibration moved from band 20 to band 16. That capacitance is five to ten times
what the kit's extraction shows on a comparable diffusion, so it is an artificial load, and it was
not kept.

Earlier attempts, before the start-up repairs of the note "Start-up state of the loop decks":
`rshunt`, `gear` and a larger gmin left the stop in place. A 2 ps step, a 3 ps step at the default
tolerance, and 1e-16 at 4 ps ran 30 ns through (298 s and 360 s of CPU for the last two). 1e-15
ended the loop bench's check at 6.83 ns and the spur bench's run at 10.64 ns without a message:
ngspice spent 1414 iterations on the last time point, ended the transient and exited 0. Every loop
deck's data are now checked against the run's stop time (`spice.reached_end`), as are the model's
fit and run decks. A stalled run was once repeated at half the step, but sign-off voids such a run,
so the retry is gone and a stalled run fails its bench.

## First fix: a tighter tolerance

The cure was a step that follows the sub-femtocoulomb nets, and a charge tolerance near their own
charge is the setting that gives it. At ff the whole deck ran at 1e-16, and the loop bench's check
and the settling deck at 1e-17 (`CHARGE_TOLERANCE` in tyrwake/top.py), and the model's
charge-path decks at 1e-17 (`CHARGE_TOLERANCE` in tyrwake/model.py). tt and ss keep the default,
and a largest step over 4 ps stalled the settling deck at tt within 0.15 ns even at 1e-17.
The settling deck has no divider, but its own stop at ff under the default came from the same
kind of node in the lock window's sampling flops (failure note "Settling deck at ff at the
default charge tolerance").

The check had been at 1e-17 since it stalled at 1e-16 at 2.9 ns in the clean-clone run at 8c1a31d,
before the reference delay and the pump of 45529bd. On these circuits it ran through at 1e-16 in
the sweep above and in the full bench (`python3 -m tyrwake.loop --corner ff --check-only`,
schematic):

| chgtol of the check | Check and drift CPU, s | Last phase error, ps | Charge onto C1, fC | Count, sign |
|---|---|---|---|---|
| 1e-17 (clean-clone run at 45529bd) | 1,565 | -20.5 | 2.91 | 0, right |
| 1e-16 | 1,045 | -14.2 | 9.86 | 0, right |

The first errors agree (108.1 and 107.3 ps), and the pump-off drift run was at 1e-16 in both (0.29
ps a cycle). The later cycles differ by up to 9.1 ps (tenth cycle), so the tolerance alone moves
the check's trajectory by that much at ff. Both runs count N in every cycle and correct in the
right direction. The model's agreement is measured against this check's phase errors, and a
change of that size moves agreement_pct by several points, so the check keeps 1e-17 and its CPU
stays on the pending list. A run at 1e-18 to show that 1e-17 has converged was not made.

The same bench at tt, where nothing changed, gave the clean-clone run's phase errors exactly (104.9 to
-9.8 ps, 10.29 fC onto C1) in 639 s against 631 s.

## Cure in the divider

The divider's flops no longer merge the cell logic into their first stage. A static gate ahead of
each flop computes its next state, so the first stage has one data input, and 25 one-fin keepers
hold the stack nodes that were left alone (divider block note, "Stack nodes"). c2d_nm is gone: the
node that took its place, c2d_k in cell 2's data gate, sits on a static output when it is not at
ground. The divider went from 129 to 160 devices, with the same load on its input tap and a delay
2.7 to 3.9 ps shorter at every corner. The divider bench counts right at every corner and crossing
from 2.0 to 10 GHz at the default tolerance and starts from an operating point with the flops' state
set.

## Runs at the default tolerance

Each run below is the bench named, schematic, on the circuits of 1d08391 (the new divider, the whole
deck at ff at the default tolerance, the check included), held to two cores beside one other bench.
CPU is the bench's own figure (bench_cpu_s). The first column is the clean-clone run at ea20226 on two
cores (doc/datasheet.md), with the old divider and the whole deck at 1e-16. The third column
isolates the tolerance: the new divider with the whole deck set back to 1e-16 for that run alone.

| Spur bench at ff | ea20226, 1e-16 | 1d08391, default | 1d08391, 1e-16 |
|---|---|---|---|
| spur (250 MHz, canceller on), dBc | -79.591 | -78.402 | -79.968 |
| spur_second (500 MHz), dBc | -90.074 | -83.349 | -89.750 |
| spur_locked, ps | 1.714 | 1.847 | 2.033 |
| spur_cancel_gain, dB | 14.702 | 10.528 | 9.893 |
| spur_crosscheck, dB | 6.458 | 1.976 | 7.443 |
| 250 MHz, canceller off, dBc | -64.889 | -67.874 | -70.075 |
| 500 MHz, canceller off, dBc | -75.173 | -77.897 | -79.202 |
| bench CPU, s | 1,238 | 696 | 1,145 |

Every deck of the spur bench ran through at the default tolerance, in 44 % less CPU than the
ea20226 run. The tolerance moves the small lines, though. Between 1e-16 and the default, on the same
circuits, the 500 MHz line moved by 6.4 dB and the control-line estimate against the zero crossings
by 5.5 dB, while the 250 MHz line moved by 1.6 dB. The kit notes give the whole deck's numerical
floor at tt as about 0.4 dB on lines that far down, so at ff the small lines are not settled in the
tolerance, and the stretch rows spur_crosscheck and spur_cancel_gain are decided by it. No run
tighter than 1e-16 was made to find which value is converged. At 1e-16 the new divider alone moved
the canceller-off lines by 4 to 5 dB (third column against the first), and with them the
canceller's gain; that was not traced further. Every locked spur row stays far inside its limit in
all three runs.

## The check after the cure

The loop bench at ff (`python3 -m tyrwake.loop --corner ff`, 1d08391) ran its calibration, probe and
start decks at the default tolerance, and its check stopped at 68.91 ns with "Timestep too small"
(node clk500, 1,321 s of the bench's CPU by then). We traced it as above, with the kit's BSIM-CMG
source compiled by OpenVAF and a `$strobe` whenever a terminal of a device passes ±1.5 V or is not
finite, on the check deck cut at 70 ns. The copy stopped at the same time point, 68.914 ns. The
first Newton iterate with any terminal past 1.5 V came in the step to 68.918 ns, and by then it had
34 devices past it: 22 in the lock window, 8 in the pump, 4 in the pfd and none in the divider. The
largest swings were in the lock window's dn sampling flop, whose first-stage node fdx was at 69 V,
evaluate stack node fdz at 104 V, precharged node fdy at -54 V and output dq at 26 V, with its
clock ckd (the delay cell behind fdiv) at 14.7 V. The strobe does not show the iterates below 1.5 V,
so which lock window node moved first is not known. The lock window's
flops are TSPC flops with the same single-device stacks that the divider had, and its own bench has
needed a charge tolerance of 1e-18 at ff since its first run (failure note "lockwin: transient
stops at ff"). Earlier in the same run two Newton iterates took cell 1's new pu node to 1.5 V (at
27.67 and 51.64 ns) and came back within the step, which the kit's model survives.

The lock window was not changed here, so the check keeps 1e-17 at ff, as before, and its reason is
given above `CHARGE_TOLERANCE` in tyrwake/top.py. The same cure as the divider's (a data gate or
keeper on every flop stack node) would apply to the lock window and is the next step.

With the check back at 1e-17 and every other whole deck at the default, the loop bench at ff ran
through (`python3 -m tyrwake.loop --corner ff` at 09cae93, schematic, held to two cores, beside the
spur bench's 1e-16 run for its first 20 minutes):

| Loop bench at ff | ea20226 (whole deck 1e-16, check 1e-17) | 09cae93 (default, check 1e-17) |
|---|---|---|
| check_count_error | 0 | 0 |
| check_sign_ok | 1 | 1 |
| phase error at the check's start, ps | 108.161 | 107.787 |
| phase error at the check's end, ps | -20.603 | -28.208 |
| drift with the pump off, ps a cycle | 0.184 | 0.418 |
| correction net of the drift, ps | -132.45 | -144.35 |
| charge onto C1 over the check, fC | -1.396 | -9.822 |
| agreement_pct | 5.630 | 4.406 |
| settling run phase_error_ps (lock_phase) | 3.662 | 3.727 |
| settling run freq_error_ppm (lock_frequency) | 37.071 | 38.289 |
| check and drift CPU, s | not in the datasheet | 1,675 |
| bench CPU, s | 3,070 | 2,620 |

The drift run now runs at the default tolerance. The model fits the new divider's delay at 31.5 ps.
The check's first error moved by 0.4 ps and its later cycles by up to 7.6 ps (last cycle), about as
far as the tolerance alone moved them in the sweep above; which part comes from the divider was not
separated. The bench took 450 s less CPU. The check and its drift run took 1,675 s, against 1,565 s
at 45529bd (the only earlier figure for them), so the check at 1e-17 is still about two thirds of
the bench.
