# The bias block's noise reached the rail through two Widlar stages

## What failed

With the rebuilt ring taking its first Widlar diode current from ibias alone, the noise bench at tt
gave rj_ps = 2.81 (schematic estimate), with the ring's rail at 2.37 ps. The rail's noise by device
at 100 MHz named the bias block first: Ncp 24.6 %, R1 14.3 %, Ncn 9.0 %.

## Cause

A Widlar stage passes the relative noise of its input current reduced by about nUt/(dV + nUt), a
fifth, so two stages take it down by about 25 in amplitude. The bias block's 10 uA output comes from
a constant-gm core at 5 uA a branch, whose relative noise is so large that even a 25th of it was
the rail's largest part.

## Fix

The first diode takes 40 uA from its own resistor and ibias joins it as a fifth share. The noise
bench at tt then gave 2.17 ps, with the rail at 1.57 ps, and the bias block no longer among the
rail's largest sources.

## Run that showed it

`python3 -m tyrwake.noise --corner tt --workers 2`, before and after.
