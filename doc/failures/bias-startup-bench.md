# Bias bench lost its start-up transient

## What failed

The first runs of the bias bench printed the output currents and power at the operating point,
but the start-up transient stopped at 14.5 ns (tt) and 15.5 ns (ff) with "Timestep too small,
trouble with node xfast.enb", during the 10 ns supply ramp. Before that, the start-up figures
were empty even where the transient finished, because the diode currents were read as device
quantities that ngspice does not keep in a transient.

## Cause

The copy on the 10 ns ramp has its en tied to the ramping supply, so its enable inverter moves
with the supply and its output node carries only wire load. A 1 ns and then a 50 ps maximum step
across the ramp left the solver unable to follow that node. The circuit itself was not at fault.

## Fix

The diode currents are now read through 0 V sources in series with each consumer diode, and the
transient runs with a 10 ps maximum step, which takes about 3.5 minutes a corner.

## Run that showed it

`python3 -m tyrwake.block bias --corner tt` and `--corner ff`, before and after.
