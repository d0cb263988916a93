# Window comparator bench stopped at the first clock edge

## What failed

The first runs of the window comparator bench at tt stopped early with "Timestep too small,
trouble with node clk", once near 0.17 ns and once just after the first clock edge at 1 ns. The
comparator outputs also sat at about 0.35 V at the operating point.

## Cause

Two things. The four logic stand-in gates on the outputs were written with their drain on the
output and no gate, so the outputs had no proper load and the operating point left each output
latch at its metastable point. With the gates mended the operating point was clean, but the
transient still failed at a 20 ps and at a 10 ps maximum step and ran through at 5 ps. The
StrongARM nodes carry only 0.15 fF of wire load, and a long step across a clock edge leaves the
solver no way back.

## Fix

The stand-in gates now load each output with one nMOS gate, an initial condition sets the four
outputs to 0 so the latches start away from their metastable point, and the transient runs with
a 5 ps maximum step.

## Run that showed it

`python3 -m tyrwake.block wincomp --corner tt`, before and after, and 6 ns cuts of the same deck
at 20, 10 and 5 ps maximum step.
