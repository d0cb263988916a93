# Transistor check read the wrong sign at ff

## What failed
The ten-cycle transistor check at ff counted 20 every cycle and its phase error fell from 16.3 to
1.7 ps, yet check_sign_ok read 0: the mean of vctrl over the last cycle was 0.3 mV under its mean over
the first, while fdiv was late and vctrl should have risen.

## Cause
vctrl is a poor record of the correction. It carries the pump's pulses, the canceller's steps and
the ring's start-up kick (about +270 mV on vctrl at tt), which relaxes into C1 through R over
several nanoseconds, that is, into the first cycles of the check. The correction over ten cycles
at a 20 ps error is a few femtocoulombs, about 1 mV on C1, so a mean of vctrl over one cycle at each
end can take either sign.

## Fix
The check takes the charge moved onto C1 (the change of the C1 node voltage times C1) from a quarter
cycle before its third reference edge to a quarter cycle before its last, and leaves out the first
two cycles, while the kick still flows into C1. check_sign_ok is 1 only when that charge has the sign
of the phase errors over the same cycles and the error falls from the first of those cycles to the
last (`measure.correction_ok`). The bench also prints the charge as check_c1_charge_fc.

## Read wrong again at tt, when the error crossed zero

In a later clean-clone run (the probe run shortened, so the retune moved by a few parts per million)
the check at tt started early and the loop carried the error through zero: -6.6, -4.1, -1.8, 0.4,
2.0, 3.1, 4.3 and 5.0 ps over the third to tenth cycles, with -1.49 fC moved onto C1. The charge
was right for an early divider, and the error fell, but check_sign_ok read 0, because the sign was
taken from the sum of the errors (+2.3 ps), which the overshoot had turned. The run before had the
same start (-7.0 ps in its third cycle) and a sum of -4.4 ps, and read 1.

Fix: the charge must have the sign of the error that the cycles start from, that is, the sign
that corrects it; the error must still be smaller at the end than at the start
(`measure.correction_ok`, with this run's sequence among its tests). Per cycle, the charge onto C1
followed the error at 0.057, 0.043 and 0.012 fC/ps at tt, ss and ff in that run (a line through
each cycle's charge against its error), so the loop's sign is right at all three; the fit is not
used as a figure, because C1 takes each cycle's charge through R over about 2.4 ns and lags the
error.

Later the check itself was moved (design review finding 22): from a start 20 ps off lock the
drift was as large as the correction, so neither the charge nor the falling error could tell a ring
of the wrong sign. The check now starts from the 100 ps step and takes its sign from the error's
change less the drift of a pump-off run (`measure.correction_ok`); the charge onto C1 is printed
only.
