# pfd: no DC operating point at ff

## What failed
The pfd bench stopped at its first analysis at the ff corner with "Transient op failed, timestep too
small" (trouble with node ref, then with the internal node between the two series pMOS of the up flop
when the sources drove ref directly). At tt and ss the gmin and source stepping also failed and only the
transient operating point converged.

## Cause
The TSPC flops of the pfd have nodes that are isolated at DC, for example the precharged node that
neither the precharge pMOS nor the evaluate stack holds while ref is low. With the BSIM-CMG OSDI model
the operating-point iteration produces NaN on such nodes. An `.option rshunt` of 1e10 ohm did not help
and 1e8 ohm did, but a shunt that strong discharges a dynamic node within a nanosecond, so it cannot be
used in a transient. Moving the delay-matching pass gate from the dynamic node to the static inverter
output removed the failure at tt and ss but not at ff.

## Fix
Every timing bench (pfd, lockwin, phasegen) starts its transient with `uic`, from all nodes at 0 V with
the supply applied, and measures only after two reference cycles, by which time every flop has been
clocked. A deck that joins these blocks needs the same start or initial conditions on the flops.

## Run that showed it
`python3 -m tyrwake.block pfd --corner ff`, log build/bench/pfd/ff/pfd.log, before the change.
