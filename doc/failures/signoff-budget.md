# Sign-off over its time and CPU budget

## What fails

The whole sign-off must finish in 30 minutes on 8 cores and within 3 hours of CPU, so that a
2-core machine still finishes CI in its 120 minutes. Three recorded attempts, each a clean-clone
`.ci/run` on this 8-core machine (`/usr/bin/time -v`, user plus system CPU of the whole run):

| Attempt | What changed | Wall | CPU |
|---|---|---|---|
| 1, at 781bb6e | TSPC divider, settling run without 5 GHz edges, ff charge tolerance set per deck, the logic bench's clock and step cut | 49:38 | 12,174 s (3.38 h) |
| 2, at 043cb48 | independent runs of a bench side by side (loop, model, bands), the charge path at 4 ps, the probe run cut from 18 to 9.6 ns | 35:31 | 12,659 s (3.52 h) |
| 2, at c3284a9 | the same, each run taking a core lock when one is free | 35:41 | 12,692 s (3.53 h) |
| 3, at 812c2e1 | runs beside a bench's chain wait while the machine is full, calibration runs stop at 1.55 ns | 35:11 | 11,866 s (3.30 h) |
| at 7eafa47 | the noise and spacing benches added to the sign-off | 41:18 | 15,527 s (4.31 h) |

## Cause

The work itself. At 8 cores the sign-off is paced by its longest chains: the spur bench at ff
(24 minutes, a 94 ns run of the whole transistor deck) and the loop bench at ff (22 minutes, the
245 ns settling run), which cannot start before the bands and model benches have freed their slots.
The faults then take 6 more minutes, since each circuit fault reruns its bench at every corner.

Most of the CPU is in runs whose step is set by the device model, not by the signals:

- The whole deck and the settling deck both run at their 4 ps largest step: the transistor check
  took 12,278 time points for 47.9 ns and the settling run 62,804 for 245 ns, 3.9 ps apart on
  average (tt, `rusage all`). With a larger step the
  settling deck stops without an error message: at 16.8 ns with 6 ps, 5.9 ns with 8 ps and 2.9 ns
  with 10 ps at tt. The whole deck follows the kit notes' 50 steps a cycle at 5 GHz.
- At ff the tighter charge tolerance that keeps the device model out of NaN costs 40 to 55 % over
  tt on the whole deck (transistor check 584 against 418 s, spur run 1230 against 795 s) and 39 %
  on the settling deck (856 against 617 s), in attempt 3. 1e-15 for the whole deck ended its runs early
  (failure note "Whole deck stopped at ff").
- The per-process CPU rises with the machine's load: one oscillator deck took 9.9 s alone,
  12.3 s with eight copies running and 14.0 s with twelve. Attempt 2 ran up to 13 processes at
  once and its CPU rose, although it simulated less.

## On a 2-core machine

CI later ran on a 2-core machine and failed after 6,435 s with SIGNOFF FAIL on spec, at the
commit after the release check at 6834e9f (only the tail of its log was available). On two cores
the sign-off runs two benches at once. A run beside a bench's chain waited at most five minutes
for a core and then started anyway, so the chains shared the cores, and the loop bench at ff,
whose own runs add up to about 45 minutes of one core, could pass its 60-minute time-out. Lone
runs on this machine (`python3 -m tyrwake.BENCH --corner C`, schematic, a few other processes)
put the sign-off's work at about 14,000 s of CPU with the faults, which two cores cannot finish
in 120 minutes.

Attempt 4 cut the work where a figure did not move, or moved by a known small amount:

| Change | Lone run before | After | Figures |
|---|---|---|---|
| whole transistor deck on KLU | spur bench at tt: lock runs about 12 % less | | identical at tt and ss to every printed digit; at ff small moves over whole runs (spur -80.12 to -79.59 dBc, agreement_pct 5.69 to 5.63 %) |
| a run beside a chain waits up to 30 minutes for a core of the process's CPU set, and the transistor check leads the loop bench's pair | | | none |
| noise bench: the frozen deck without plain Newton, first kick at 0.6 ns, rail runs over four periods | 282 s at tt, 347 s at ff | 264 s, 328 s | rj_ps moved by 0.004 ps at most |
| model bench: Verilog-A compiled once, divider deck to 6 ns, band table at the default tolerance at ff (Ks and drift points keep 1e-17), ripple run 1.1 periods | 386 s at ff | 277 s | identical at tt and ss; at ff the bandwidths moved by 0.04 MHz and wake_ppm from 11.29 to 13.02 |
| spacing bench: KLU, with a rerun on the default solver where its operating point fails; the tuning run that meets the tolerance is the measurement, over four periods | 391 s at tt | 256 s | error_ps 5.967 to 5.959 ps at tt |
| flow bench: one thread, no IR drop or skew reports, no GDS merge | 693 s | 675 s | identical |

Tried and not kept:

- The transistor check at ff at 1e-16 with KLU took 1,150 s with its drift run against 1,755 s
  at 1e-17, but agreement_pct at ff rose from 5.69 to 14.11 %. The check's errors fell more
  slowly (107.7, 91.3, 73.2 ps against 108.2, 89.2, 69.2 ps), while the model's charge path, fitted
  at 1e-17, was unchanged, so 1e-17 stays for the check.
- The settling deck at ff at 1e-16 stopped at 5.79 ns without a message.
- The whole deck at reltol 2e-3 stopped a 12 ns lock run at ff after 3,096 of its 16,403 rows.
- A spur window of six or four cycles in place of eight, read from the tt and ff runs' own data:
  the binding rows hold by over 35 dB, but the small lines moved by up to 6 dB (the bypass spur
  at tt from -82.26 to -76.64 dBc, the 500 MHz line at ff with the canceller on from -90.43 to
  -78.59 dBc), so the stretch rows would follow the window rather than the canceller.
- KLU on the settling deck took 4 % less CPU and moved its waveforms by microvolts, so it was left
  on the default solver.

A clean-clone `.ci/run` of ea20226 held to two cores of this machine (`taskset -c 0,1`, empty
HOME, no other job) ended SIGNOFF OPEN with exit 0, as before only phase_spacing open, but took
2:10:19 and 14,620 s of CPU: spec 6,717 s, the faults 1,091 s (README CPU table). The loop bench
at ff took 3,070 s of CPU and 52 of its 60 minutes. So a 2-core CI still cannot finish in 120
minutes; about 1,500 s of CPU more must go, and most of what is left is in the whole-deck and
settling runs of the loop and spur benches.

## Attempt 5: m lines, the divider's floating node and the ff tolerance

Three cuts changed the circuits rather than the settings (design review, findings 36 and 39):

- Identical parallel devices written once with m=k (ring, bias, buffers). The whole transistor deck
  fell from 1,055 to 806 device lines, and with the divider below to 829. At tt the spur bench's
  lock runs took 4.25 s of CPU a simulated nanosecond against 5.8 s (two 48 ns runs, 204 against
  279 s each; `python3 -m tyrwake.spur --corner tt`, schematic), the bands bench 60.7 against
  155.4 s, and the bands and spacing benches printed every figure the same. The spur bench's small
  lines moved by up to 0.4 dB, which a control run with the merged middle nodes given their old
  wire loads moved as much, so it is the whole deck's numerical floor and not the dropped loads.
- The divider's 2/3 cell with a static gate ahead of each flop and keepers on its stack nodes
  (divider block note). The whole deck then runs at the default charge tolerance at ff: the spur
  bench at ff took 607 s against 1,238 s. The loop bench's check and the settling deck still stop
  at the default at ff, on the lock window's dn sampling flop, and keep 1e-17 (failure notes "Whole
  deck stopped at ff" and "Settling deck at ff at the default charge tolerance"), so the loop bench
  at ff fell only from 3,070 to 2,637 s.
- The noise bench's kick and rail decks on the default solver, where KLU failed their first time
  point with m lines (failure note "Noise decks: KLU failed the initial time point with the ring's m
  lines"): 224 against 319 s at tt.

A clean-clone `.ci/run` of 0d4257b held to two cores of this machine (`taskset -c 0,1`, empty
HOME, no other job) took 1:40:05 and 11,703 s of CPU (`/usr/bin/time -v`; spec 5,202 s, faults
791 s), against 2:10:19 and 14,620 s for ea20226. The benches' own CPU summed to 11,439 s. Every
specification row read as before (27 of 28, phase_spacing open), but the run ended SIGNOFF FAIL:
the planted band bank fault's bands run at ff stopped on KLU's operating point for band 0 at vh,
the same failure as the noise decks', so the fault had no value there. After the run the
oscillator deck went to the default solver; the faulted bands bench at ff then ran through
(overlap_pct -109.23, 81.8 s) and the unfaulted one printed the same figures at ss, tt and ff (77
to 82 s of CPU a corner). The whole sign-off was not run again. At about 100 minutes on two cores
the budget has no margin left: the loop bench at ff (2,328 s) is still the longest chain, because
its check and settling deck keep 1e-17.

Figures of the sign-off run at ea20226 (before, from its datasheet) and of the run above (after),
schematic unless the row is a model row:

| Row | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| range_low | 2.1739 | 2.1739 | 2.9192 | 2.9192 | 3.8788 | 3.8788 |
| range_high | 6.0411 | 6.0411 | 7.7861 | 7.7861 | 9.7839 | 9.7839 |
| band_overlap | 23.13 | 23.13 | 54.28 | 54.28 | 68.98 | 68.98 |
| spur | -78.886 | -77.86 | -77.53 | -77.824 | -79.591 | -78.341 |
| spur_locked | 8.155 | 6.753 | 3.052 | 2.694 | 1.714 | 1.932 |
| spur_second | -71.754 | -74.16 | -91.389 | -88.808 | -90.074 | -82.763 |
| power |  |  | 3.2943 | 3.2943 |  |  |
| spur_cancel_gain | 12.53 | 8.282 | -4.732 | -6.163 | 14.702 | 9.891 |
| spur_cancel_gain_worst | 5.398 | 4.582 | -4.732 | -6.163 | 14.702 | 9.891 |
| spur_crosscheck | 12.455 | 9.837 | 1.447 | 6.248 | 6.458 | 1.575 |
| random_jitter | 2.9223 | 2.9223 | 2.2759 | 2.2754 | 1.8734 | 1.8736 |
| random_jitter_stretch | 2.9223 | 2.9223 | 2.2759 | 2.2754 | 1.8734 | 1.8736 |
| phase_spacing | 5.666 | 5.666 | 5.959 | 5.959 | 6.089 | 6.089 |
| supply_jitter | 4.567 | 4.562 | 2.092 | 2.094 | 1.106 | 1.164 |
| bandwidth_low | 10.73 | 10.73 | 11.99 | 11.99 | 13.34 | 13.35 |
| bandwidth_high | 10.99 | 10.99 | 12.26 | 12.27 | 13.84 | 13.86 |
| peaking | 0.9975 | 0.9975 | 1.141 | 1.141 | 1.323 | 1.322 |
| wake_time | 512.7 | 512.7 | 436.5 | 436.5 | 372.4 | 372.4 |
| wake_error | 0.7417 | 2.303 | 0.4383 | 7.559 | 13.02 | 11.87 |
| lock_typical_phase |  |  | 3.58298 | 3.58287 |  |  |
| lock_typical_frequency |  |  | 20.9388 | 20.9394 |  |  |
| lock_phase | 2.57324 | 2.57328 | 3.58298 | 3.58287 | 3.66182 | 3.71659 |
| lock_frequency | 27.0902 | 27.0902 | 20.9388 | 20.9394 | 37.0709 | 37.0677 |
| lock_check_count | 0 | 0 | 0 | 0 | 0 | 0 |
| lock_check_sign | 1 | 1 | 1 | 1 | 1 | 1 |
| model_agreement | 16.7541 | 16.5234 | 11.7011 | 11.4835 | 5.63037 | 2.82902 |
| logic_failures |  |  | 0 | 0 |  |  |
| logic_cases |  |  | 16 | 16 |  |  |
| logic_reset |  |  | 0 | 0 |  |  |
| slack_slow |  |  | 50.57 | 50.57 |  |  |
| slack_fast |  |  | 22.71 | 22.71 |  |  |
| route_violations |  |  | 0 | 0 |  |  |

Every figure that moved by more than its printed precision is in the spur rows, the model rows at
ff and a few last digits. The spur rows' small lines and stretch gains (spur_second, the cancel
gains and the crosscheck) move with the whole deck's numerical floor, which the m lines alone moved
by up to 0.4 dB at tt in a control run, and at ff with the charge tolerance: there the divider's
runs put the 500 MHz line at -83.3 dBc at the default against -89.8 dBc at 1e-16 on the same
circuit (failure note "Whole deck stopped at ff"). The binding spur rows hold by more than 42 dB.
model_agreement and the lock rows at ff moved with the new divider, whose delay is 2.7 to 3.9 ps
shorter. wake_error moved from 0.44 to 7.56 ppm at tt and from 0.74 to 2.30 ppm at ss (limit 100);
its cause was not traced. The rest moved in their last printed digit.

## Attempt 6: the lock window's sampling flops

The loop bench at ff was the longest chain, because its check and settling deck kept 1e-17 for the
lock window's sampling flops. Those flops now have their clocked device next to the sampled node,
the data device at vss and a high-Vt keeper on the sampled node (lock window block note), and
every loop deck runs at the default charge tolerance at every corner (failure note "Settling deck
at ff at the default charge tolerance", second fix). The loop bench's agreement fit gives its band
table the check's tolerance, so at ff that is now the default too.

A clean-clone `.ci/run` of 5c9274b held to two cores of this machine (`taskset -c 0,1`, empty
HOME, no other job) took 1:29:30 and 9,805 s of CPU (`/usr/bin/time -v`; spec 4,533 s, faults
825 s) and ended SIGNOFF OPEN: 27 of 28 rows met, phase_spacing open, the four planted faults
caught. The benches' own CPU summed to 9,588 s against the plan's 11,250 s (README CPU table); the
loop bench at ff took 1,045 s against 2,328 s (check 438 s with its drift run against 1,479 s,
settling run 351 s against 516 s, model fit 186 s against 263 s). A clean-clone `.ci/run` of the
same commit on all eight cores (empty HOME, no other job) took 28:27 and 8,922 s of CPU (spec
1,284 s, faults 413 s), under the 30 minutes, with every figure the same as the 2-core run's.

Figures of the run of 0d4257b (before) and of 5c9274b (after), both clean clones held to two cores,
schematic unless the row is a model row:

| Row | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| range_low | 2.1739 | 2.1739 | 2.9192 | 2.9192 | 3.8788 | 3.8788 |
| range_high | 6.0411 | 6.0411 | 7.7861 | 7.7861 | 9.7839 | 9.7839 |
| band_overlap | 23.13 | 23.13 | 54.28 | 54.28 | 68.98 | 68.98 |
| spur | -77.86 | -77.86 | -77.824 | -77.824 | -78.341 | -78.339 |
| spur_locked | 6.753 | 6.753 | 2.694 | 2.694 | 1.932 | 1.932 |
| spur_second | -74.16 | -74.16 | -88.808 | -88.808 | -82.763 | -82.773 |
| power |  |  | 3.2943 | 3.2943 |  |  |
| spur_cancel_gain | 8.282 | 8.282 | -6.163 | -6.163 | 9.891 | 9.892 |
| spur_cancel_gain_worst | 4.582 | 4.582 | -6.163 | -6.163 | 9.891 | 9.892 |
| spur_crosscheck | 9.837 | 9.837 | 6.248 | 6.267 | 1.575 | 1.568 |
| random_jitter | 2.9223 | 2.9223 | 2.2754 | 2.2754 | 1.8736 | 1.8736 |
| random_jitter_stretch | 2.9223 | 2.9223 | 2.2754 | 2.2754 | 1.8736 | 1.8736 |
| phase_spacing | 5.666 | 5.666 | 5.959 | 5.959 | 6.089 | 6.089 |
| supply_jitter | 4.562 | 4.562 | 2.094 | 2.094 | 1.164 | 1.164 |
| bandwidth_low | 10.73 | 10.73 | 11.99 | 11.99 | 13.35 | 13.35 |
| bandwidth_high | 10.99 | 10.99 | 12.27 | 12.27 | 13.86 | 13.86 |
| peaking | 0.9975 | 0.9975 | 1.141 | 1.141 | 1.322 | 1.322 |
| wake_time | 512.7 | 512.7 | 436.5 | 436.5 | 372.4 | 372.4 |
| wake_error | 2.303 | 2.303 | 7.559 | 7.559 | 11.87 | 11.87 |
| lock_typical_phase |  |  | 3.58287 | 3.58312 |  |  |
| lock_typical_frequency |  |  | 20.9394 | 20.9389 |  |  |
| lock_phase | 2.57328 | 2.57307 | 3.58287 | 3.58312 | 3.71659 | 3.08298 |
| lock_frequency | 27.0902 | 27.0886 | 20.9394 | 20.9389 | 37.0677 | 39.8437 |
| lock_check_count | 0 | 0 | 0 | 0 | 0 | 0 |
| lock_check_sign | 1 | 1 | 1 | 1 | 1 | 1 |
| model_agreement | 16.5234 | 16.5234 | 11.4835 | 11.4836 | 2.82902 | 2.97365 |
| logic_failures |  |  | 0 | 0 |  |  |
| logic_cases |  |  | 16 | 16 |  |  |
| logic_reset |  |  | 0 | 0 |  |  |
| slack_slow |  |  | 50.57 | 50.57 |  |  |
| slack_fast |  |  | 22.71 | 22.71 |  |  |
| route_violations |  |  | 0 | 0 |  |  |

Moved by more than their printed precision: lock_phase at ff from 3.717 to 3.083 ps,
lock_frequency at ff from 37.07 to 39.84 ppm and model_agreement at ff from 2.83 to 2.97 %, because
the settling run, the check and the model's band table at ff run at the default charge tolerance
instead of 1e-17 (the check's last error went from -29.8 to -14.0 ps). Moved in their last digits
only: the other lock rows and model_agreement at tt and ss, spur, spur_second, the cancel gains
and spur_crosscheck at ff and spur_crosscheck at tt (6.248 to 6.267 dB), from the new sampling
flops in every loop deck. Every other figure printed the same.

## Fix, and what is left

Attempt 6 stands: the sign-off fits two cores with 10.5 minutes to spare and eight cores with 1.5
minutes to spare. The model bench (760 s against 600), the spur bench (1,611 against 1,600) and the
faults (1,226 against 1,150) still run over their shares of the plan's table, inside its total. On
eight cores the run is paced by its longest chains, so new work there needs cuts of its own. The larger ring and buffers of the next
change and a spur run under mismatch will spend part of the 1,662 s left under the total; the
single whole-transistor lock run (design review, finding 43) is budgeted in the plan's 3,400 s for
the loop bench.

The balance bench (design review, finding 44) added 637 s over its three corners. A clean-clone
`.ci/run` of f2f6a71 held to two cores took 1:35:56 and 11,012 s of CPU (spec 4,718 s, faults
1,025 s), so two cores keep 4 minutes of the 100.
