# Divider bench: timestep too small at ss

## What failed
The first run of the TSPC divider bench at ss stopped in its 2.4 GHz run at 37.8 ns with "Timestep
too small ... trouble with node phase" (the node between the clock inverter and the phase buffer).
The same deck cut at 34.5 ns stopped there instead, so the place moved with the step history. tt ran
through.

## Cause
Not fully found. No net lacks its wire capacitor, no node leaves the rails by more than 55 mV, and
at ff a cut of the deck without the divider runs through where the whole deck stalls, so the stall
comes from the divider switching, not from the named node. With the default chgtol of 10 fC the
truncation error never limits the step, and a chgtol of 1e-15 C stalled even sooner, at the start
from rest. The run went through with `method=gear` and, separately, with a chgtol of 1e-17 C. Gear
damps the point-to-point ringing that trapezoidal steps leave on stiff nodes, which fits a stall
that follows the step history.

## Fix
The bench uses `method=gear` with a chgtol of 1e-16 C from its first step at every corner. It is the
integration method of every run, not a retry. With it the bench counts right at tt, ss, ff and both
crossings.

## Run that showed it
The divider bench at ss in its first form (five segments of 3N + 6 cycles), and short cuts of its
2.4 GHz run with gear and with chgtol of 1e-15, 1e-16 and 1e-17 C.

## Later: start from an operating point
With the held stack nodes of the divider (divider block note, "Stack nodes") the bench starts from an
operating point with the flops' state set by `.ic`, and runs trapezoidal at the default charge
tolerance. Its largest step of a twentieth of the input period (25 ps at 2.0 GHz) then stopped the
2.0 GHz run near the first input edge at ff and ss ("Timestep too small" at 40 and 80 ps, node
phase). The ff deck cut at 39.6 ps ran there with a 0.1 ps largest step, and no divider node went
more than 50 mV outside the rails. The bench now takes the whole deck's largest step of 4 ps in both runs and runs
through at every corner and crossing (`python3 -m tyrwake.block divider --corner CORNER`, schematic,
runs listed in the block note). Neither gear nor the tighter tolerance is used any more.

