# tyrwake datasheet

tyrwake multiplies a 250 MHz reference, made by halving a 500 MHz input, by N = 16 to 20 and gives
eight phases at 4.0 to 5.0 GHz, 25 ps apart at 5.0 GHz, each into 30 fF of lane wiring. Every figure
on this page is from ngspice on the schematic (no layout exists) unless it says model, and each names
the run that made it. The loop figures come from `signoff run signoff/tyrwake.toml` and the block
figures from the block benches (`make bench-NAME CORNER=...`).

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.7 V ±5 % (corners at 0.665 and 0.735 V) |
| Temperature | -40 to 125 °C (ss runs at 125 °C, ff at -40 °C) |
| Reference input | 500 MHz, halved inside to 250 MHz |
| Divide ratio | 16 to 20 (ports n3..n0 = N - 16) |
| Loads | 30 fF on each phase output, 0.15 fF on every local net |

## Loop

From the clean-clone sign-off run at 45529bd (schematic, model rows model).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Band chosen for 5.0 GHz, pump code | 11, 23 | 3, 25 | 20, 22 | loop bench calibration |
| Kvco at the chosen band (GHz/V) | 1.356 | 1.230 | 1.397 | loop bench calibration |
| Phase error, last ten reference cycles after a 100 ps step (ps) | 2.90 | 1.76 | 2.78 | loop bench, settling run with the behavioural oscillator and divider |
| Frequency error, same cycles (ppm) | 29.6 | 33.8 | 33.1 | same |
| Model against the whole transistor deck, normalised RMS difference (%) | 10.49 | 14.18 | 5.37 | loop bench, model bench's fit at the corner against the twenty-cycle check; not from the clean-clone run (see the model document, "Comparison with the transistor loop") |
| Divider count less N, twenty-cycle transistor check | 0 | 0 | 0 | loop bench, whole transistor deck |
| Phase error at the check's start and end (ps) | 104.9, -9.8 | 106.8, -3.0 | 108.1, -20.5 | same, from the 100 ps step |
| Drift with the pump off (ps a cycle), and the loop's correction net of it (ps) | 1.44, -143.4 | 4.30, -195.8 | 0.29, -134.4 | same, with its pump-off run |
| Reference spur, canceller on (dBc) | -73.48 | -74.95 | -74.34 | spur bench, whole transistor deck, eight cycles detrended |
| 500 MHz sideband, canceller on (dBc) | -71.13 | -67.63 | -66.43 | same run |
| Reference spur, canceller off (dBc) | -65.53 | -56.87 | -62.67 | same run, eight cycles before the canceller is asked for |
| Largest phase error over the spur's cycles (ps) | 1.07 | 7.74 | 2.48 | same |
| Supply power at 5.0 GHz, eight lanes (mW) | 3.29 | 2.69 | 4.03 | same |
| Closed-loop bandwidth over N = 16 to 20 (MHz) | 11.66 to 11.89 | 10.54 to 10.81 | 12.94 to 13.50 | model bench, model |
| Peaking (dB) | 1.16 | 1.01 | 1.35 | model bench, model |
| Wake to lock with the kept codes (ns) | 444.5 | 516.7 | 376.4 | model bench, model, with the pump's start fitted from its wake deck |
| Frequency error at the end of the wake window (ppm) | 0.38 | 1.99 | 9.59 | model bench, model |
| Jitter for 5 mV peak-to-peak supply ripple at 100 kHz (ps) | 2.23 | 4.51 | 1.28 | model bench, model |
| Random jitter, 10 kHz to 100 MHz (ps rms) | 2.30 | 2.92 | 1.89 | noise bench, schematic estimate |
| Worst adjacent phase spacing error, 20 mismatch seeds (ps) | 5.97 | 5.63 | 6.10 | spacing bench, every seed tuned to 5.0 GHz (limit 3 ps, not met) |

The pump keeps its bias loops running in standby, so it reaches its current within 25 ps of
pump_en (pump wake bench) and draws its operating power while the loop sleeps, up to 0.2 mW at
code 63 at ff (pump block note).

A band kept in standby tolerates 3.97, 3.14 and 4.93 % of ring drift at tt, ss and ff (model
bench, drift_tolerance_pct). The rebuilt ring runs 2.3 % slower at 125 °C and 2.5 % faster at
-40 °C than at 25 °C (model bench at tt, sign-off run), and a band kept from ss or ff does not hold lock when the
part is woken at the other end of the temperature range, where the logic's timeout reruns the
search. The logic bench's wake_drifted case shows that rerun.

## Power by block at tt

This table splits the supply power at tt, 5.0 GHz (N = 20), in lock with all eight lanes loaded and
the canceller on. It comes from `python3 -m tyrwake.power --corner tt` (schematic, whole transistor
deck), run before the last change to the ring, which raised the control pair's resistors from 5 to
6.2 kOhm and the band bank's unit from 2.7 to 2.55 fF; the ring's current moved by under 1 % with
it (ring bench). It was not run again after the reference delay and the pump's standby bias were
changed; the spur bench's supply power at tt was 3.29 mW both before and after. The bench runs the spur bench's calibration and lock run, but every block's
vdd port is fed through a 0 V source of its own kind, and each block's power is averaged over the
same eight reference cycles that give the spur bench's supply power. The parts add up to the
deck's own supply current to within 0.0001 %.

| Block | Power (mW) | Share (%) |
|---|---|---|
| ring | 2.349 | 72.4 |
| buffer (eight) | 0.763 | 23.5 |
| pump | 0.059 | 1.8 |
| bias | 0.030 | 0.9 |
| wincomp | 0.020 | 0.6 |
| divider | 0.012 | 0.4 |
| phasegen | 0.006 | 0.2 |
| lockwin | 0.002 | 0.1 |
| pfd | 0.002 | 0.1 |
| canceller | 0.0003 | 0.0 |
| filter | 0.0000 | 0.0 |
| bandbank (eight) | 0.0000 | 0.0 |
| tapload (seven) | 0.0000 | 0.0 |
| Total | 3.244 | 100 |

The band banks and the tap loads hold only capacitors and gates, so their own vdd carries no net
charge. The charge that switches them is drawn by the ring and the buffers, which drive them, and
is counted there. The run chose band 10 with Kvco 1.669 GHz/V and pump code 19, and its lock run simulated 95.9 ns
in 1,194 s of CPU (12.5 s a nanosecond, on a machine with every core busy). The spur bench on the
same cells (`make spur CORNER=tt`) gave the same 3.2444 mW, and its lock run took 949 s for nearly
the same number of time points (24,572 against 24,591), so we put most of the difference in CPU
down to the machine's load rather than to the 0 V sources.

## Blocks at the three corners

All from the block benches, schematic. Each block's page in `doc/blocks/` has the bench, its
loads and the full list of figures.

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| pump | Icp·R at code 14, 28 and 63 (V) | 0.460, 0.900, 1.951 | 0.437, 0.848, 1.817 | 0.487, 0.954, 2.072 |
| pump | worst up/down mismatch over 0.3 to 0.7 vdd (%) | 0.28 | 1.40 | 0.19 |
| canceller | g_c, share of the net pump charge reaching the filter | 0.975 | 0.976 | 0.958 |
| canceller | 250 MHz line on vctrl, on against bypass (dB) | -55.4 | -58.2 | -54.0 |
| filter | preset settling to 2 mV (ns) | 11.4 | 16.1 | 8.1 |
| phasegen | t_pre - t_win (ps), required at least 50 | 159.0 | 223.1 | 113.3 |
| phasegen | t_pre + t_win + reset, the end of the pump's activity after S1 opens (ps), required within S1 | 509.9 of 910.6 | 716.1 of 873.3 | 364.8 of 933.5 |
| phasegen | least gap between slots (ps) | 81.5 | 115.1 | 60.0 |
| pfd | reset delay (ps), required 40 to 80 | 54.9 | 72.3 | 44.2 |
| pfd | dead zone (ps) | 0 | 0 | 0 |
| lockwin | t_win (ps) | 135.7 | 188.7 | 96.9 |
| lockwin | window edges (ps) | -42.2, +48.4 | -67.2, +70.3 | -23.4, +26.6 |
| divider | wrong counts, N = 16 to 20 at 2.0 and 10 GHz | 0 | 0 | 0 |
| divider | input edge to fdiv (ps) | 43.3 | 56.2 | 34.2 |
| wincomp | ladder current idle, presetting (µA) | 28.0, 732 | 23.2, 566 | 34.6, 943 |
| ring | frequency at band 8, vdd/2 (GHz) | 5.410 | 4.115 | 6.981 |
| ring | Kvco at band 8, vdd/2 (GHz/V), designed 0.5 to 1.8 at the band that holds 5.0 GHz | 1.384 | 0.988 | 1.873 |
| ring | Ks at band 8, vdd/2 (GHz/V), required under 4 | 1.15 | 1.54 | 1.03 |
| ring | least headroom of the bias, V-to-I and rail devices (mV), required 100 | 129.5 | 121.6 | 139.9 |
| ring | ring block and banks, supply current at vdd/2 (mA) | 3.36 | 2.84 | 4.06 |
| buffer | eight buffers into their lanes at band 8 (mW) | 0.83 | 0.58 | 1.21 |

The ring was also run at slow and cold (ss models, 0.665 V, -40 °C), fast and hot (ff models,
0.665 V, 125 °C) and with the passives' spread against the transistors': Kvco 1.13, 1.52, 1.25 and
1.47 GHz/V, Ks 0.95, 2.16, 2.59 and 0.60 GHz/V, headroom 127.5, 118.2, 113.5 and 148.9 mV (ring
block note).
The PFD and the divider pass their benches at both crossings. The phase generator's reference
delay, two copies of the lock window's delay cell, keeps t_pre - t_win at 132.9 ps or more at the
four crossings, and the pump's activity ends at most 696.1 ps after S1 opens (slow and cold, S1
892.2 ps), from `make crossings` (doc/crossings.md), which runs every block bench there. Every
bench passes at the four crossings. The pump bench's code 23 run at slow and cold lost its operating
point once the pump kept its bias in standby, and the bench now starts each operating point from a
nodeset on its bias stand-in (failure note "pump bench: no operating point at code 23 at
slow-cold"). The canceller's figures above come from its bench before the
pump's pass gates were added; with them the canceller bench's balanced pulses leave -3.02 fC in
bypass at tt against -1.92 fC before (pump block note).

## Plots

| Plot | Run |
|---|---|
| `doc/plots/lock_tt_n20.png` | lock transient, loop bench settling run at tt (behavioural oscillator and divider) of the first loop's blocks, drawn by `tyrwake/plots.py`; not yet redrawn for the repaired blocks |
| `doc/plots/lock_tt_n20_transistors.png` | lock transient of the whole transistor deck of the first loop's blocks at tt, single run, drawn by `tyrwake/plots.py` |
| `doc/plots/agreement_tt.png` | phase error after the 100 ps step, model fitted at tt against the whole transistor deck, `python3 -m tyrwake.loop --corner tt --folder build/run/loop/tt --runs 1 --agreement-plot doc/plots/agreement_tt.png`, drawn by `tyrwake/plots.py` (agreement_pct 10.49 %) |
| `doc/plots/bands_tt.png` | band ranges from vl to vh of the repaired ring, `make bands CORNER=tt` (fmin 3.167, fmax 6.647 GHz, least overlap 60.9 %) |
