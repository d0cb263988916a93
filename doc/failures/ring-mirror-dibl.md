# Supply gain and headroom missed at slow devices with fast passives

## What failed

In the rebuilt ring, slow devices with fast passives (ss models, 125 C, R -15 %, C -10 %) gave a
supply gain of 5.15 GHz/V and 95 mV across the rail source, against finding 13's 4 GHz/V and
100 mV. Every other corner and crossing held both.

## Cause

Fast passives raise the Widlar's current by the resistor spread, so the slow devices need more
gate drive and the rail rises. The rail source and the Widlar's output then worked with 0.1 to
0.13 V across them, where these short devices' drain-induced barrier lowering is large. A trial deck
that reads the currents through 0 V sources put the rail current up 9.1 % for 6 % more supply: the
second Widlar 3.8 %, of which the DIBL of its output devices was most, and the rail mirror's ratio
5 % as the rail source's drain voltage grew faster than the diode's.

## Fix

The Widlar's output devices and the rail mirror are series pairs of twice the fins, which act as
twice the gate length (the mismatch count stays at eight devices a side), the mirror's pMOS are
wider so that they need less gate drive, the cascode's replica bias is degenerated and lets the rail
source keep about 0.13 V, and the vdd/2 reference of the control pair is returned at 1.5 times.
A cascode on the diode side of the mirror and a stacked rail cascode were tried and dropped: the
first made the drift worse and the second took the headroom. The ring bench now gives at most
2.59 GHz/V and at least 113 mV over ss, tt, ff and the four crossings, and the ring supply bench
splits that into its terms (ring block note, "Supply gain by term").

## Run that showed it

`python3 -m tyrwake.block ring` at each corner, and the crossing headers from tyrwake/spice.py.
