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

What is left comes mostly from the ring itself. The vctrl that gives zero frequency error, taken
over each pair of cycles in the lock runs, falls by 1.2 mV at tt and 2.7 mV at ss over the first
40 ns after ring_en, and a probe run at tt extended to 30 ns shows the open ring speeding up by
about 200 ppm between 8 and 29 ns at constant vctrl, while none of the ring's bias nodes (nb, n1d,
vbd, cmid, rail, vcas, vmid, ibias_ring) moves by more than 1 mV. The loop follows that drift by
moving C1, and that slow node was not found. The first cycles of a run therefore do not give C1's
locked voltage either: three cycles of the bypass run put it 0.7 mV too high at tt.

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
deck run to 30 ns with the ring's bias nodes written out (schematic).
