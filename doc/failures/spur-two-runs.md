# Spur bench split into two runs

## What failed

To cut the spur bench's wall clock, its one whole-deck run (bypass, then the canceller) was split
into two runs side by side from the same start: one in bypass for its two settling and eight
measured cycles, and one with cancel_req rising half a cycle after the first reference edge, four
settling cycles and eight measured ones. At ff the line with the canceller on came out at
-68.4 dBc, where the single run gives -76.8 dBc, so cancel_gain_db fell from 15.5 to 7.1 dB
(ripple 0.138 mV against 0.052 mV). The bypass figures matched the single run (-61.32 against
-61.31 dBc). The two runs also simulate more: 45.8 and 53.8 ns, against 93.8 ns for the single
run, since each repeats the start. They took 584 and 714 s of CPU with the loop bench running
beside them; the single run took 1091 s in the clean-clone sign-off run, which ran under another
load, so the two CPU figures do not compare like for like.

## Cause

The window with the canceller on came 20.8 ns after the start instead of 60.8 ns, while the start
of the loop still moved vctrl; the detrending takes out a line, not that curve.

## Fix

The spur bench keeps its single run. Its wall clock was cut by the shorter probe run instead
(Measurement, section "Loop and spur benches").

## Run that showed it

`python3 -m tyrwake.spur --corner ff` with the split, schematic, while the loop bench ran at ff
beside it (build/run/spur/ff).
