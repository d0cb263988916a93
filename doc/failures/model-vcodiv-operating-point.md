# vcodiv started with a huge excess phase

## What failed

A check of model/vcodiv.sp alone at tt (vctrl 0.1 V above vc0, vdd 10 mV high, ks = 8 GHz/V)
gave a divided output at 493 MHz with 4 ns edges instead of a 259 MHz square. The excess phase
node sat at 4.5e12 V from the operating point on.

## Cause

The phase integrator's current was gated with u(time) so that the capacitor, which has no DC
solution when fed by a current, stays at zero in the operating point. ngspice evaluates u(0) as
0.5, so half the current flowed into the 1e15 Ohm leak and set the node to I*R. The loop deck
never showed it, because it presets vctrl to vc0, where the current is zero.

## Fix

The gate is written as (time > 0 ? 1 : 0). The same check then gives 259.000 MHz and a
20 to 80 % edge of 12 ps, and the loop figures at tt are unchanged.
