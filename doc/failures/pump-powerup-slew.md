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

Two parts, since the pump spends its first microsecond after reset partly disabled and partly
enabled.

While the pump is disabled a second tail of 20 uA (eight one-fin rvt devices from the pump's bias
diode, switched in by enb through a two-fin rvt device that leaks little while the pump is
enabled) joins the amplifier's 2.5 uA. A disabled pump has no pulses, since both currents run into
dum, so the faster loop winds nothing, and while the pump is enabled the amplifier has its 2.5 uA
alone, as before. With it the up source stays within 2 % of the down source from 0.16 to 0.72 us
after power-up at every corner and crossing when the pump stays disabled.

That alone was not enough (first attempt, bd3288c). The logic enabled the pump for its first trial
16 + 5 cycles after rst_n, and from then on pg moved at the enabled tail's rate again. The first
version of the cold start bench took pg's whole course from the disabled transient and showed
every cold start locking; once the loop model carried pg as a state that moves at the rate of the
pump's own state (the power-up deck's second transient gives the enabled rate), 2 of 10 runs ended
in cal_fail at tt and 5 of 10 slow and cold, all with rst_n at 10 ns.

So the sequencer now waits 375 cycles (1.5 us) after reset before its first search, with the pump
disabled, whatever is written to the registers meanwhile: twice the slowest settling of the
disabled loop. The wait alone, with the enabled tail only, would have to be about 8 us to cover
slow and cold, which every case of the logic bench's d_cosim runs would pay for in CPU and which
would leave the slow loop in place; the tail alone leaves a prompt release of rst_n to chance.

The disabled loop was checked for ringing on copies of the power-up deck outside the project's
benches: 2 uA for 20 ns into dum, after the loop had settled, moved dum by 22 to 40 mV and the loop
brought it back within 50 ns at tt, ff, fast and hot and slow and cold, with one overshoot of
about a quarter of the step at slow and cold.

Tried and not built: a replica clamp that pulls pg down towards an eighth-size copy of the up
source, whose pull weakens exponentially just where the up current grows.

Cold starts that ended in cal_fail, of ten at each corner (the model bench's fit at the corner,
the power-up deck on the pump named, and the loop model with pg as a state at the rate of the
pump's state; the enabled tail alone is the pump of 8564b19):

| Balance amplifier | Logic | tt | slow and cold |
|---|---|---|---|
| enabled tail alone | search 16 cycles after reset | 2 | 10 |
| second tail while disabled | search 16 cycles after reset | 2 | 5 |
| enabled tail alone | search 375 cycles after reset | 0 | 10 |
| second tail while disabled | search 375 cycles after reset | 0 | 0 |

With both parts none of the 70 cold starts at the three corners and four crossings ended in
cal_fail (pump block note, Power-up).

## Runs that showed it

`python3 -m tyrwake.coldstart --corner C` and the model bench's own cold starts. The figures of
the failing pump and of the first attempt come from the same steps (the model bench's fit, then
the power-up deck and coldstart.run) called from a script on the commits named, the first before
the command existed.
