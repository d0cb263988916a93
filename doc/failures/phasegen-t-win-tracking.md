# Lock window and reference delay part at the crossings

## What failed

With ss devices and ff passives (0.665 V, 125 °C), `make crossings` gave phasegen's t_pre 161.6 ps
and the lock window's t_win 157.0 ps, so t_pre - t_win was 4.5 ps where the phase generator's
block note asks for at least 50 ps. Fast and hot kept 67.0 ps, and the three locked corners pass.

## Cause

t_pre, the delay from S1 opening to the reference edge, is set mostly by an RC, which gets faster
with fast passives. t_win, a 10 kOhm and 6 fF RC into four inverters, is mostly device delay, which
gets slower with slow devices. When the passives move against the devices the two part, and the
pump's pulses can start before S1 opens.

## Fix

Not made yet. Either make t_win set by an RC in the same way as t_pre, so that the two track, or
centre t_pre higher in its range. The item stands in `signoff/pending` (phasegen_twin_tracking).

## Run that showed it

`python3 -m tyrwake.crossings` at commit 812c2e1, schematic (doc/crossings.md).
