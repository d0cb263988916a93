# pump: pg from the supply at power-up

## What failed

A cold start soon after power-up could end in cal_fail. The pump's up source takes its gate, pg,
from the balance amplifier, whose 2.5 uA tail drives 32 pF that hangs from vdd. At power-up pg
rises with the supply, so the up source starts off, and the logic starts its search 16 cycles after
rst_n with the pump at code 28. The first trials then ran with almost no up current: in a band
that was too slow vctrl could not rise to vh, neither comparator fired, and the search stopped in
the wrong band.

The pump's power-up deck (model/fit_powerup.sp: bias and pump at the corner, pump_en low at code
28 as in reset, out held at vdd/2, pg starting at the supply) and the model bench's cold starts
(tyrwake/coldstart.py: the logic's RTL in Icarus around the loop fitted at the corner, with the up
source's share of the down current taken from that deck, rst_n 10 ns and 1 us after power-up,
N = 16 to 20), on the pump of 8564b19:

| Corner | pg slew (mV/us) | dum within 5 mV of out after (us) | Cold starts ending in cal_fail |
|---|---|---|---|
| tt | 74 | 2.92 | 2 of 10 (N = 19 and 20, rst_n at 10 ns) |
| slow and cold | 42 | 5.84 | 10 of 10 |

ss, ff and the other crossings were not run on that pump.

## Cause

The balance loop was made slow (at most 0.08 mV/ns on pg) so that the pump's charge in one cycle
barely moves pg, and nothing brought pg to its working point at power-up. Every pump, balance,
loop and canceller bench starts from an operating point, where pg is already settled, and the
logic bench runs around the model with an ideal pump, so no bench had started the pump from the
supply.

## Fix

While the pump is disabled a second tail of 20 uA (eight one-fin rvt devices from the pump's bias
diode, switched in by enb through a two-fin rvt device) joins the amplifier's 2.5 uA. A disabled
pump has no pulses, since both currents run into dum, so the faster loop winds nothing, and while
the pump is enabled the amplifier has its 2.5 uA alone. The pump is disabled in reset and in the
search's set-ups, so pg comes down from the supply at the disabled tail's rate from the moment the
bias is up, whenever rst_n rises. The switch was first drawn slvt and changed to rvt before any
run of the fix, so that it leaks little into the enabled tail.

With the fix the up source stays within 2 % of the down source from 0.16 to 0.72 us after
power-up at every corner and crossing, and every cold start locks (pump block note, Power-up).
With rst_n at 10 ns the first trial still starts 94 ns after power-up, before the up source has
settled slow and cold, and the runs lock in the same bands as with rst_n at 1 us.

The disabled loop was checked for ringing on copies of the power-up deck outside the project's
benches: 2 uA for 20 ns into dum, after the loop had settled, moved dum by 22 to 40 mV and the loop
brought it back within 50 ns at tt, ff, fast and hot and slow and cold, with one overshoot of
about a quarter of the step at slow and cold.

Tried and not built: a longer wait in the logic's start, about 8 us so as to cover slow and cold
with the enabled tail alone, which every case of the logic bench's d_cosim runs would pay for in
CPU, and which would leave the slow loop in place; and a replica clamp that pulls pg
down towards an eighth-size copy of the up source, whose pull weakens exponentially just where
the up current grows.

## Runs that showed it

`python3 -m tyrwake.coldstart --corner C` and the model bench's own cold starts. The figures of
the failing pump above come from the same steps (model.fit, then coldstart.run) called from a
script at 8564b19, before the command existed.
