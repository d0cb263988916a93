# Spur windows taken while the loop still moved charge onto C1

## What failed
The spur bench ran one 96 ns lock run, eight cycles in bypass from 2.5 cycles after the first
reference edge and eight with the canceller on from four cycles after cancel_req. In the clean-clone
run at tt the loop still moved 0.12 fC a cycle onto C1 in the first window and -0.03 fC (up to
-0.06 fC in its last cycles) in the second, and the phase error fell from 7.0 to 3.4 ps in the first.
At ss the windows moved 0.33 and 0.12 fC a cycle. The sidebands then carried the loop's settling
rather than its lock. A window in which the tail changes sign reads far too low: one trial run at tt
gave -94.6 dBc in bypass with 0.007 mV at 250 MHz, against -82 to -83 dBc from settled runs.

## Cause
Four start errors, each of which the loop takes out through the slow pole near 1/(R C1), 112 ns at
tt:

- The presets of the canceller, pump and filter nodes were taken at the calibration's vctrl before
  the retune moved it (by 12.7 mV at tt and 34 mV at ss). A, C and pump_out started that far under
  the retuned vctrl and pulled vctrl 5 mV under C1 for the first nanoseconds, which took 0.11 mV
  (0.8 fC) off C1 at tt.
- align() scales the probe run's delay from ring_en to the first fdiv edge by the retuned period.
  That delay is mostly the ring's start-up, which does not scale, and with the pump enabled the
  first edge came 4.9, 6.8 and 7.6 ps later than predicted at tt, ss and ff. The loop started that
  far off lock.
- The retune comes from a probe run whose pump is disabled, and the whole deck then runs a few
  hundred ppm off the locked loop at the same mean vctrl (about 280 ppm at tt). C1 starts some
  tenths of a millivolt off its locked voltage (0.5 mV under it at ss).
- Between the windows the canceller changed the static phase offset, so the on window started a
  new settling.

## Fix
The spur bench lays the presets again at the retuned vctrl (vctrl then stays within 2 mV of C1 from
the start), runs the deck once to a quarter cycle past its first reference edge
(lockrun.trim_start, 23 to 31 s of CPU) and moves ring_en by the first fdiv edge's error. From that
start it runs one lock run in each canceller mode side by side, the on run with cancel_req up
before its first S2, so that neither window follows a change of mode. The figures of the three
corners are in the measurement document (Spur bench runs). At tt both windows move under 0.06 fC a
cycle. At ss they still move 0.12 to 0.15 fC a cycle, and at ff 0.03 fC (bypass) and 0.065 fC
(canceller on) on average, with single cycles up to 0.11 and 0.16 fC.

What was left then came mostly from the ring itself. The vctrl that gives zero frequency error,
taken over each pair of cycles in the lock runs, fell by 1.2 mV at tt and 2.7 mV at ss over the
first 40 ns after ring_en, and a probe run at tt extended to 30 ns showed the open ring speeding up
by about 200 ppm between 8 and 29 ns at constant vctrl, while none of the ring's bias nodes (nb, n1d,
vbd, cmid, rail, vcas, vmid, ibias_ring) moved by more than 1 mV. The first cycles of a run therefore
did not give C1's locked voltage either: three cycles of the bypass run put it 0.7 mV too high at tt.

The slow node was the band bank's open bottom plates, which found their level after ring_en only
through 1 MOhm bleeders and the switches' reverse conduction (failure note "Band bank: open plates
that drifted for 20 ns after ring_en"). Bleeders that give every open plate 2 ns were tried (d75e0b2):
the open ring came within 20 ppm of its final frequency about 8 ns after ring_en, but that moved the
drift into the loop's first reference cycle rather than removing it, and the change was not kept
(below). Counted from the ring start runs at ss (band 3,
vctrl fixed), over 1.1 to 5.1 ns after ring_en, which is where the spur bench's first reference
cycle falls, the open ring lags its settled period by 8.4 ps, against 3.3 ps with the 1 MOhm
bleeders, which then lagged a further 0.86, 0.37 and 0.18 ps over the next three cycles. With
bleeders ten times smaller again (0.2 ns, which slow the ring by 5 %) the first cycle still lags
4.4 ps, which is the ring's own start. The start run trims only the first fdiv edge, so the loop
now begins its second cycle 9.2 ps late at ss, 7.8 ps at tt and 3.5 ps at ff (band 20, with bits
4 and 2 set), and pulls that in through C1 over the windows.

| Figure, canceller on (bypass) | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| charge a cycle onto C1, mean, fC | 0.147 (0.121) | 0.070 (0.034) | 0.032 (0.004) | 0.126 (0.093) | 0.065 (0.031) | 0.017 (-0.011) |
| largest cycle, fC | 0.168 (0.135) | 0.172 (0.124) | 0.055 (0.021) | 0.198 (0.143) | 0.156 (0.107) | 0.098 (0.057) |
| phase error at the window's first and last edge, ps | 8.0, 6.5 (8.1, 7.4) | 7.4, 2.3 (7.4, 3.4) | 3.1, 1.0 (3.6, 2.5) | 7.2, 2.9 (7.2, 4.0) | 4.9, -0.1 (5.1, 0.8) | 2.9, 0.0 (2.8, 1.3) |
| 250 MHz sideband, dBc | -78.89 (-66.36) | -81.61 (-82.47) | -77.53 (-82.26) | -80.48 (-67.42) | -81.58 (-77.40) | -80.52 (-75.22) |
| 500 MHz sideband, dBc | -71.75 (-81.01) | -79.88 (-92.38) | -91.39 (-90.46) | -70.57 (-82.37) | -72.51 (-94.37) | -78.95 (-83.90) |
| crosscheck_db | 12.46 | 0.45 | 1.45 | 6.83 | 15.98 | 2.40 |
| bench_cpu_s | 644 | 571 | 682 | 607 | 1167 | 1056 |

"Before" is the measurement document's table (Spur bench runs, outside sign-off, taken while other
simulations shared the machine; the clean-clone run at 47073cf gave the same charges at ss and tt
and -0.067 and -0.047 fC at ff), "after" is `python3 -m tyrwake.spur --corner CORNER` at d75e0b2,
held to two cores, schematic, whole transistor deck. At tt the calibration now picks band 10 instead
of band 11, since the faster bands slowed by up to 0.8 %. The windows are placed from the probe run's
reference edges (2.5 cycles after the first: 15.14, 14.96 and 14.83 ns at ss, tt and ff), which the
band bank does not move, and ring_en comes about 1.1 ns before the first reference edge (4.02, 3.87
and 3.83 ns).

With the 2 ns bleeders both windows at ff moved under 0.02 fC a cycle on average (under 0.1 fC in
every cycle), at ss the bypass window moved 0.034 fC but the canceller-on window 0.070 fC, and at tt
both windows moved more than before (0.093 and 0.126 fC), so the aim of 0.05 fC a cycle was met at
ff only. The same bleeders also broke the model's agreement at tt: the model bench's ring fit steps
through its bands every 1.5 ns, so with 2 ns plates it read each band with its plates still moving,
and the loop bench at tt (merged ring and new divider, `python3 -m tyrwake.loop --corner tt`,
schematic) gave agreement_pct 46.5 % against the 20 % limit, with the model drifting 5.96 ps a cycle
at the check's preset against the transistors' 0.33. The bleeders went back to 1 MOhm. After reset
the ring runs through the whole band search before the loop closes, so there the plates have long
settled. After a wake the ring starts with the loop closing at once, as in the bench, and its first
cycle's lag is a phase step of under 10 ps that the loop pulls in well inside the 1 µs wake. For the
windows it is a property of the bench's start, which starts the ring about a nanosecond before the
detector's first reference edge. Removing it needs a start in which the ring has run for a few
nanoseconds before the divider's first counted edge, which the divider (no reset) and the detector's
pairing from the first edges do not allow today. Presetting the open plates at their running level
would take out only the plates' half of the first cycle's lag. Neither was tried.

Tried and dropped:

- A second probe run at the retuned vctrl to refine the retune. It moved the preset up by 0.4 mV
  at tt, the wrong way, because of the probe's own offset above, and cost 49 s.
- Starting the canceller-on run from the C1 that the bypass run's window implies: vctrl's mean and
  the divider's mean frequency over the window, through Kvco, less the drop across R of what leaks
  off C1. The two runs then go one after the other at the same CPU. It moved the preset by -0.13 mV
  at tt, +0.52 mV at ss and -0.49 mV at ff, and the on window moved 0.054, 0.078 and 0.175 fC a
  cycle against 0.032, 0.147 and 0.065 fC from the retuned preset, better at ss only. The window's
  frequency error is mostly the loop pulling its phase error in, which a type-II loop does by
  running fast or slow with C1 where it is, so it says little about C1's own offset.

C1 still falls by 0.36 mV in the first 100 ps of every run at tt, before the ring starts, with vctrl
only 2 mV above it. This was not traced. It looks like charge taken by nodes that the uic start
leaves at 0 V, inside the large preset switches on C1. The canceller-on run's preset takes it in.

## Run that showed it
`python3 -m tyrwake.spur --corner tt` before and after each change, the same at ss, the
clean-clone runs at ss, tt and ff, with C1's node and vctrl read cycle by cycle, and the tt probe
deck run to 30 ns with the ring's bias nodes written out (schematic). For the open plates,
`python3 -m tyrwake.creep --corner ss` (bench/creep.sp, 80 ns from ring_en at 2 ps, 221 to 230 s of
CPU a run) at 87c3bac and at d75e0b2, a 12 ns copy of its deck at d75e0b2 and with bleeders of 0.2 ns, and
the spur bench at ss, tt and ff at d75e0b2, with the first fdiv edges read cycle by cycle.
