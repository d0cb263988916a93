# Behavioural PFD latch lost its state

## What failed

The first behavioural loop run (model/loop.sp at tt, N = 20, canceller on, 1 us) diverged.
The phase error grew from 107 ps to over 6 ns in 60 reference cycles and the divider slipped
cycles. The up latch rose on the reference edge and fell again 27 ps later with dn still low,
and dn then stayed high for almost a whole cycle.

## Cause

Each PFD latch was a B-source with positive feedback behind 1 kOhm into 2 fF (2 ps). The full
charge on 2 fF is 1.4 fC, below ngspice's default chgtol of 10 fC, so the truncation error check
never limited the step on those nodes. The solver took 8 to 16 ps steps across a 2 ps node,
and the trapezoidal rule rang it below ground, where the latch settled low.

With the latches mended, the phase error sequence still moved by up to 6 ps between runs with
a 25 ps and a 1 ps maximum step, because the default reltol of 1e-3 let the pump charge on the
hold capacitor drift by a fraction of a picosecond's worth per step.

## Fix

The latch and edge-delay nodes are now picofarads behind ohms (the same time constants), and the
deck sets `.options reltol=1e-4 chgtol=1e-18`. The divider output of model/vcodiv.sp got the
same treatment (1 Ohm into 1 pF). With a 25 ps maximum step the first 60 cycles of the phase
error sequence then differ from a run at reltol = 1e-5 by 0.04 ps RMS (0.13 ps worst), and a
1 us run takes about 11 s.

## Run that showed it

The deck at tt, N = 20, canceller on, run with ngspice in a scratch folder and its ref and fdiv
edges paired with tyrwake.measure. Before the fix the pairing failed with no fdiv edge within half
a period. After it, `python3 -m tyrwake.model --n 20` locks with phase_error_ps = 0.048.
