# pump: no operating point when disabled at -40 C

## What failed
The filter bench at ff (-40 C) found no operating point. Gmin stepping, source stepping and the
transient operating point all failed, and every node voltage came back as NaN. The same happened
to the pump alone, disabled, at ff and at slow-cold (ss models, 0.665 V, -40 C), with its output
held by a source or floating and with or without its bias current. At tt the same deck converged.

## Cause
With pump_en low, pr is pulled to vdd, so both devices of every trim source stack are off and
the midpoints b0 to b5 have no DC path but subthreshold leakage. At -40 C that is a conductance
far under a picosiemens, and the Newton iterates carried those nodes outside the rails, where the
device model returns NaN. A 1 GOhm resistor from each b node to vss let the deck converge, and one
to vdd did not, which pointed at these six nodes.

A second, smaller cause was in the bench. It set an initial voltage on pump_out as well as on
vctrl, while the canceller's bypass switch joins the two, and with that extra constraint the
operating point still failed after the pump was mended.

## Fix
Each trim stack midpoint now has a one-fin rvt nMOS to vss, gated by enb, so the b nodes sit at
vss whenever the pump is disabled. Enabled, the pull-downs are off, and the pump bench's Icp*R
per code at ss (125 C) shows what their leakage costs. The filter bench no longer sets pump_out, and it lost the 1 TOhm node
shunt that it had carried for this case.

## Run that showed it
`python3 -m tyrwake.block filter --corner ff` before the change, then operating points of the
disabled pump alone at ff and slow-cold, with 1 GOhm shunts on groups of nodes, and the filter
bench at ff after it.

## Later
The pull-downs went again when the pump started to keep its bias loops running in standby (failure
note "pump: bias loops collapsed in standby, slow start at wake"). pr then stays at its operating
value whatever pump_en is, so the b nodes always sit between two conducting devices.
