# Settling deck at ff at the default charge tolerance

## What failed

At ff the settling deck (bench/loop.sp: behavioural oscillator and divider, the rest transistors)
ran at a charge tolerance of 1e-17, which made it about half again as costly as at the default.
At the default it ran through in three runs of four and stopped in one. At 1e-16 one run stopped
at 5.74 ns, which fits the stop at 5.79 ns that the note "Sign-off over its time and CPU budget"
records.

Every run below is the loop bench's own settling deck at ff, written by its own functions
(calibration, preset, probe run, alignment, `top.write_deck`) at 87c3bac: band 20, pump code 22,
vctrl 0.3294 V, Kvco 1.397 GHz/V, 211.8 ns. ngspice ran it alone, one thread, schematic, CPU by
`/usr/bin/time` (user and system). At 1e-17 the run gave the sign-off's figures at ea20226 to
every printed digit, so the deck is the sign-off's.

| Run | chgtol | End | CPU, s | phase_error_ps | freq_error_ppm | First error, ps |
|---|---|---|---|---|---|---|
| as drawn | 1e-17 | 211.8 ns | 481 | 3.662 | 37.07 | 102.96 |
| as drawn | 1e-16 | 211.8 ns | 332 | 3.538 | 35.80 | 101.81 |
| as drawn | 1e-14 | 211.8 ns | 314 | 3.269 | 45.21 | 100.90 |
| vctrl0 +1 mV | 1e-14 | 211.8 ns | 312 | 3.296 | 45.49 | 101.06 |
| vctrl0 -1 mV | 1e-14 | 211.8 ns | 295 | 3.235 | 44.70 | 100.73 |
| clock 50 ps earlier | 1e-14 | stopped at 72.86 ns | 130 | | | |
| clock 50 ps earlier | 1e-16 | stopped at 5.74 ns | 10 | | | |

The stopped run at the default is the kit's own OSDI file. The other runs with a moved start used
a copy of the kit's BSIM-CMG source compiled by OpenVAF, with one `$strobe` that prints the instance, time and terminal voltages whenever a terminal
leaves ±1.5 V, as in the note "Whole deck stopped at ff". The kit's file stopped at 72.86 ns
with "Timestep too small ... trouble with node clk500". The copy came through that point and
stopped at 88.87 ns (152 s). The +1 mV and -1 mV runs
printed nothing, so no terminal left ±1.5 V in any Newton iteration.

## Where it stops

At the default the copy printed three events, at 72.868, 84.868 and 88.868 ns, each about 100 ps
after a rising edge of fdiv, on the rising edge of ckd in the lock window's dn flop. The first
device to leave the rails was Nfd6, with fdz at -2.85 V, and with it fdy at 1.71 V, fdx at 1.65
V and ckd at 0.65 V. dn was low (4 mV), so this was the flop's ordinary evaluation in lock. The
first two events came back. At 88.868 ns the swing spread through the flop, its windelay cell
and the window NAND to about 100 V, and the run stopped.

At 1e-16 the stop was on the falling edge of ref (5.72 ns), when the output flop first cleared
in_window. The first nodes out were ob (2.15 V) and in_window (4.26 V), the lock window's output
inverters. In the settling deck in_window carried only its 0.15 fF wire.

## Cause

In the dn flop's evaluate stack (Nfd5 from fdy to fdz with fdx on its gate, Nfd6 from fdz to
vss with ckd on its gate) fdz sits about a threshold below fdy between edges, held only through
Nfd5. When ckd rises with fdx high, which is every cycle in lock, Nfd6 discharges fdz and fdy in
under a picosecond. That is the divider's mechanism of the note "Whole deck stopped at ff": a
charge of well under 1 fC against the 10 fC tolerance, so the 4 ps step never shortens, and
Newton overshoots on both sides of the stack. The up flop (Nfu5, Nfu6) is built the same way
and showed the same kind of swing, smaller and recovered, at 1e-16 (below).

The 1e-16 stop is the hazard of the note "Decks stop at ff with trouble with node clk500": a
2-fin inverter driving in_window, a net that the deck left without its logic input.

## What was tried

With Nfd5 and Nfd6 swapped (clock device on top, data device on vss) the run with the clock 50
ps earlier went through its 72.86 and 88.87 ns edges at the default to 92 ns with nothing
printed. The swap was not kept. fdz is then held at 0 in lock, but when dn is still high at the
sampling edge fdy shares its charge with it. In a 13 ns run of the lock window bench's circuit
with fdiv 300 ps early (and ref 300 ps early for the up flop), the sampled node fell while the
clock was high to:

| Corner | as drawn | swapped |
|---|---|---|
| ss (0.665 V) | 0.673 V | 0.420 V |
| ff (0.735 V) | 0.759 V | 0.487 V |

and the flop's output rose to 50 to 56 mV against 8 to 9 mV. in_window still read 0, but with
far less margin, so the swap makes the flop weaker. A keeper on fdy and fuy (a pMOS from vdd
with dq and uq on its gate) would restore it, and with the swap would let the deck run at the
default. That needs the lock window bench at every corner and its window edges again, and was
not done.

## Fix

in_window now carries one logic input in the settling deck, as in the lock window's own bench
(Nlogic_p and Nlogic_n, written as gate load). With it the same four starts at 1e-16, on the
copy with `$strobe`:

| Run | chgtol | End | CPU, s | Printed |
|---|---|---|---|---|
| as drawn | 1e-16 | 211.8 ns | 348 | fuy at 1.67 V, 12.94 ns |
| vctrl0 +1 mV | 1e-16 | 211.8 ns | 343 | nothing |
| vctrl0 -1 mV | 1e-16 | 211.8 ns | 370 | fuy at 1.63 and 1.68 V, 12.94 and 20.94 ns |
| clock 50 ps earlier | 1e-16 | 211.8 ns | 341 | fuy at 1.55 and 1.59 V, 12.89 and 20.89 ns |

The run as drawn gave 3.538 ps and 35.77 ppm against 3.538 ps and 35.80 ppm without the load.
At 1e-17, on the kit's own file, the deck with the load gave 3.663 ps and 36.19 ppm in 472 s
against 3.662 ps and 37.07 ppm in 481 s without it, and ran to its end.
Every print was the up flop's evaluation, recovered at once, so at 1e-16 the sampling flops still
overshoot, only less. The deck therefore keeps 1e-17 at ff until the sampling flops are mended,
and the 150 s a run that 1e-16 would save waits for that.
The whole deck (bench/pll.sp) leaves in_window with its wire alone too, and was not changed.

## Charge-path decks of the model

The model bench's four charge-path runs (phasegen, detector, pump, canceller and filter; no
lock window) went through at the default at ff (`python3 -m tyrwake.model --corner ff`,
model figures from schematic decks). The bench's count for the charge path, start deck
included, was 82.4 s of CPU against 106.4 s at 1e-17:

| Fit | 1e-17 | default |
|---|---|---|
| up gain, A/s | 5.393e-5 | 5.398e-5 |
| dn over up | 1.039 | 1.043 |
| g_c | 1.136 | 1.135 |
| share in S2 | 0.561 | 0.560 |
| reset, ps | 44.3 | 44.7 |
| t_pre, ps | 215.6 | 216.3 |
| fdiv offset, ps | 80.7 | 80.3 |
| charge at zero error, fC | -0.022 | -0.066 |

| Model bench row | 1e-17 | default |
|---|---|---|
| bw_min_mhz | 13.34 | 13.35 |
| bw_max_mhz | 13.84 | 13.85 |
| peaking_db | 1.323 | 1.323 |
| margin_min_deg | 65.52 | 65.52 |
| bypass_margin_min_deg | 71.55 | 71.55 |
| step_difference_pct | 12.94 | 15.16 |
| wake_ns | 372.4 | 372.4 |
| wake_ppm | 13.02 | 14.43 |
| supply_pp_ps | 1.106 | 1.106 |
| supply_transient_pp_ps | 1.897 | 1.731 |
| drift_tolerance_pct | 4.826 | 4.826 |
| drift_room_mv | -24.49 | -24.49 |
| cpu_s (bench's own count) | 261.5 | 247.4 |

The 1e-17 column agrees with the datasheet's figures at ea20226 wherever it prints one. The
gains and delays move by under 1 %, but the charge at zero error, a small difference like Ks
(note "Ks from the ring deck at the default charge tolerance"), triples, and step_difference_pct
moves by 2.2 points. At
1e-17 it agreed between 2 and 4 ps steps (note "Charge-path fit deck stopped on clk500"). For 24
s of CPU that was not kept, and the charge path stays at 1e-17 at ff. Only one set of four
runs was made at the default, with no moved start. The whole bench took 275 s of CPU before and
262 s after by `/usr/bin/time`.

## Runs

The decks came from the loop bench's functions in a run folder outside sign-off and were run
with `ngspice -b` alone. The model bench ran as `python3 -m tyrwake.model --corner ff`, once as
it stands and once with the charge path at the default. The lock window's droop runs were 13 ns
decks of the lock window bench's circuit at 2 ps and chgtol 1e-18. tt was not run, nor the
whole loop bench, nor the lock window bench with the swap.

## Second fix: the sampling flops

The keeper that the swap wanted was then built. Each sampling flop's evaluate stack has its clocked
device next to the sampled node (Nfu5, Nfd5) and the data device at vss (Nfu6, Nfd6), and one
high-Vt pMOS fin from vdd restores the sampled node while the flop's output (uq, dq) is low (Nfuk,
Nfdk). The inner node then sits at vss whenever the stage before is high, and nothing on it turns
over at a sampling edge in lock. The lock window block note gives its bench at tt, ss and ff and
how far the sampled node falls now.

Every run below is the loop bench's check deck at ff from the sign-off run of 0d4257b held to two
cores (band 20, code 22, 87.8 ns), run with `ngspice -b` alone on one core at ngspice's default
charge tolerance, with the lock window as named and everything else unchanged; CPU by
`/usr/bin/time` (user). The sign-off's check at 1e-17 took 1,479 s with its drift run.

| Lock window | tmax | End | CPU, s |
|---|---|---|---|
| as drawn | 4 ps | stopped at 80.914 ns, "trouble with node clk500" | 432 |
| as drawn | 2 ps | 87.8 ns | 756 |
| a pMOS on fux and fdx, gated by fuy and fdy, holding them high while the clock is high | 4 ps | stopped at 80.914 ns | 442 |
| a pMOS precharging fuz and fdz while the clock is low | 4 ps | stopped at 80.914 ns | 449 |
| both of the two above | 4 ps | stopped at 80.914 ns | 424 |
| clocked device next to the sampled node, keeper of one rvt fin | 4 ps | 87.8 ns | 448 |
| clocked device next to the sampled node, keeper of one high-Vt fin (kept) | 4 ps | 87.8 ns | 412 |

The settling deck at ff of the same run at the default tolerance ran to its end as drawn (382 s)
and with the kept flops (379 s), against 516 s at 1e-17 in the sign-off run. So the check and the
settling deck at ff now run at the default, as the whole deck in the spur bench does, and the loop
bench's agreement fit gives the ring's band table the check's tolerance, so that the ring's
0.11 % between 1e-17 and the default does not show as a model error. The model's charge-path decks
keep 1e-17 at ff for the charge at zero error above; they never stopped at the default.
