# pump: up and down unequal under mismatch

## What failed

A type-II loop settles where the pump's net charge over a reference cycle is zero, so its static
phase offset is set by the detector and pump as built. With a 15 mV threshold offset on every
device of the bias, detector, pump and lock window, that balance point lay outside the lock window
on a quarter to a half of the seeds, where in_window never reads high in lock and the logic would
time out and end in cal_fail. The balance bench of f2f6a71 (`python3 -m tyrwake.balance --corner
C`, schematic, 20 fixed seeds, pump code 24, out at vdd/2) on a copy with the pump of 4afc15b:

| Corner | Seeds outside the window | Short of 10 ps to an edge | Worst balance point (ps) | Sigma (ps) | Without mismatch (ps) |
|---|---|---|---|---|---|
| tt | 5 | 6 | 134.82 | 46.67 | 0.96 |
| ss | 2 | 2 | 113.15 | 43.23 | 1.09 |
| ff | 10 | 12 | 153.94 | 52.19 | 0.80 |
| fast and hot | 10 | 13 | 103.97 | 39.27 | 0.58 |

## Cause

The up and down currents came from separate mirror chains: the down sources mirrored the trim sum,
and a replica loop set the up sources' gate so that an eighth-size replica of the up source matched
an eighth-size replica of the down source. The replica matched only itself. Its devices and the
main sources run at low overdrive, so each 15 mV offset moved a current by tens of percent, and the
two gains read by the bench (charge per ps of skew on the late and the early side, the up and the
down current) differed by up to 88 % of their mean at tt. The static offset is about the reset
time times (I_down/I_up - 1), and the reset is about 55 ps, against a window of roughly ±20 to
±45 ps.

## Attempts

Every attempt below is the balance bench, in the form it had then (four cycles a run at the
default reltol), on a copy of the project with the pump changed as stated, 20 seeds, schematic.
Seeds are not comparable between attempts with different m, because the offsets are drawn device
by device in deck order.

1. The replica removed and the amplifier moved to compare dum with out, the dum follower kept
   (10 uA tail, 100 fF on dum, 2 pF on pg). At fast and hot seed m12 stopped with 625 ps of
   residual after three window runs: the pump's first cycle moved -44.6 fC, with the follower at
   its limit.
2. The same with four devices a side in both amplifiers, a 2.5 uA balance amplifier, 8 pF on pg and
   500 fF on dum: one seed of 20 outside at tt (50.72 ps) and one at fast and hot (35.55 ps), the
   others within ±10 ps. On seed m08 at tt the amplifiers' offsets alone gave 9.96 ps and the rest
   of the pump's 1.14 ps, and at fast and hot the detector's offsets alone gave 2.7 to 5.8 ps on
   four seeds.
3. Sixteen devices a side in both amplifiers: 0 and 2 seeds outside at tt and fast and hot with a
   5 uA follower (worst 25.00 and 32.52 ps), 1 and 3 with a 10 uA follower (61 ps). On the worst
   seed at tt the follower supplied its whole 10.55 uA tail with dum only 1.7 mV above out. A
   follower on dum supplies the difference between its own offset and the amplifier's, up to its
   tail current, so the loop balances the sources to that difference and not to zero.
4. No follower: dum has no path at DC but the sources, and the amplifier holds it at out. 0 seeds
   outside at tt, ss, ff and fast and hot, worst 6.37, 8.57, 5.05 and 6.72 ps. But with up held
   high for 40 ns the pump wake bench took 37.2 ns to come within 1 % of its current, which crept
   from 56 to 70 uA: dum still took the dn current and ran away, and the loop wound pg down.
5. A switch between dum and the amplifier, closed only while both currents flow into dum: 0 seeds
   outside at every corner of 4 (worst 5.44, 7.38, 4.32 and 5.61 ps at tt, ss, ff and fast and
   hot), and the wake bench back at 0.015 ns. But the model bench's charge fit then read a carry of
   0.62 at tt and 0.80 at ff, and peaking rose to 1.81 dB at tt and 5.65 dB at ff (limit 2). The
   fit's canceller run holds fdiv about 80 ps late for six cycles. The loop answered that repeated
   one-sided charge within the run, so the delivered charge still grew by more than 2 % of the
   bypass charge in every cycle, which is when the fit takes a carry from the steps' ratio. With
   the pump as it was the steps fell by about a third each cycle and the last fell under 2 %.
6. A 2.5 uA follower added back to attempt 5: carry 0.58 at tt (0.53 with no capacitor on dum),
   so the follower was not what the fit saw.
7. Attempt 5 with 16 pF and with 32 pF on pg: carry 0.76 and peaking 4.02 dB at ff with 16 pF,
   carry 0 and peaking 1.505 dB at ff with 32 pF.

## Fix

Attempt 7 with 32 pF is kept (pump block note). The pump's up and down currents are matched on
the main sources by a slow loop at dum, and its on-state noise deck holds the loop's nodes, since
the loop is frozen while the pump is on. In the clean-clone sign-off run at f2f6a71 held to two cores (schematic) the balance
bench gave:

| Corner | Seeds outside | Short of 10 ps | Worst (ps) | Sigma (ps) | Without mismatch (ps) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 5.43 | 2.27 | 1.12 |
| ss | 0 | 0 | 7.38 | 2.83 | 1.47 |
| ff | 0 | 0 | 4.40 | 2.11 | 0.91 |

At the crossings (`python3 -m tyrwake.balance --corner C` at f2f6a71, schematic) no seed fell
outside the window or short of 10 ps either: the worst balance point was 6.87 ps at slow and cold,
5.61 ps at fast and hot, 7.71 ps with ss devices and ff passives and 5.58 ps with ff devices and ss
passives (sigma 2.71, 2.35, 2.77 and 2.90 ps).

The sign-off then took 30:07 on eight cores (spec 1,375 s and faults 432 s, in a clean-clone
`.ci/run` of 10d0571 that took 30:17 in all), over its 30 minutes. The bench's first run now carries the lock window and
samples 16 ps either side of the balance point without mismatch, and a seed whose balance point
lies 10 ps inside those samples with the window high at all three needs no other run. At tt every
seed then took one run, and the bench's CPU fell to 129 s against 220 s in the run held to two
cores (worst balance point 5.58 against 5.43 ps, the point interpolated rather than run).

## What it leaves

A step of the trim code moves pg by tens of millivolts, which the loop covers at 0.08 mV/ns, and
dum leaves out for that time. On a copy of the pump in a short deck at tt (not a project bench), a
step from code 14 to 31 with both currents in dum took about 1.2 us to bring dum back within 3 mV
of out. The logic sets the trimmed code before the final closing, so that closing starts with the
pump out of balance; the wake keeps its code and starts balanced. At code 63 with out at 0.7 vdd
the up source runs out of room with slow devices, and the balance amplifier's input pair limits
how far pg can fall: the pump bench's up/down mismatch there is -4.75 % at ss and -10.44 % with ss
devices and ff passives (it was 3.25 % at that crossing before). The charge fit's carry is 0
unless the delivered charge grows by more than 2 % of the bypass charge in every cycle of its run,
which is a threshold the pump's own loop crossed at 8 and 16 pF. These stand in `signoff/pending`.
