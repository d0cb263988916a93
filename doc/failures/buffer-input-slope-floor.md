# Buffer input stage cannot reach the rebuilt ring's steepest edge

## What failed

With the rebuilt ring (slvt inverters on a rail near 0.36 V at tt, 60 to 130 fF on each node),
the buffer's input pull-down (Ni*n) is the largest group in the phase spacing error, and no static
sizing that we tried brought its share near what the ring's edge allows. Ten sizings, the previous
one included, gave a per-edge rms between 0.73 and 0.82 ps (group runs, tt), and the input pull-down alone moved a lane
by 1.39 to 1.58 ps for +15 mV on its four instances. The kept sizing gives 1.43 ps.

## Cause

A threshold offset on a device whose gate is the ring node acts as a time shift of its current,
the offset divided by the node's slope at the moment the device decides the edge. The rebuilt
ring's node rises fastest between 0.15 and 0.21 V, at 12 mV/ps, and at only 6.8 mV/ps at 0.30 V
and 3.6 mV/ps at 0.33 V. Even a stage that switched exactly at the steepest point would move by
15 mV / 12 mV/ps = 1.25 ps, so the input pull-down's share of an edge has a floor near 0.62 ps.
Mid crosses vdd/2 when the node is at 0.29 V with six-fin input devices and at 0.27 V with ten.
Getting it down to 0.2 V would take several times the pull-down current into the same mid load,
which the 3 fF input limit does not allow. A stronger input pull-up, to share the weight of the
offset between the two devices, moved the crossing back up the edge and lost more than it gained
(sizings d1 and d2 in the buffer's block document).

## Fix

The input pull-down went from six to ten slvt fins, which takes the crossing from 0.29 to 0.27 V
and the per-edge rms from 0.82 to 0.74 ps. Buffer-only spacing over seeds s01 to s05 at tt went
from 1.04 to 0.93 ps rms. The rest of the spacing error has to come out of the ring, whose
inverters draw their offsets against the same slope.

## Run that showed it

Trial decks under build/try in this worktree: the oscillator deck at tt, band 10 at 0.331 V, 1 ps
step, with +15 mV on one group in each odd buffer, and `tyrwake.spacing.run_seed` with offsets on
the buffer only (seeds s01 to s05). Both are described in the buffer's block document.
