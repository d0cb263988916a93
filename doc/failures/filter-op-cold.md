# filter: no operating point at -40 C

## What failed
The filter bench found no operating point at slow-cold (ss models, 0.665 V, -40 °C) or with ff
devices and slow passives (ff models, 0.735 V, -40 °C). Dynamic and true gmin stepping, source
stepping and the transient operating point all failed, and ngspice named ref as the node in
trouble. The same circuit converged at tt, ss and ff, and at both 125 °C crossings.

## Cause
At the start of the bench the preset code is 00, so the filter is released, and the pump is
disabled at code 0. Several nodes then sit between two off devices, with nothing but subthreshold
leakage to set them: the inner nodes of the filter's preset decode (lx and mx in the two NOR
gates, hx in the NAND), and in the pump xm, d0 to d5, the replica's island, the idle output
switches and the diode loads of its amplifiers. At -40 °C that leakage is far below a picosiemens
and the BSIM-CMG devices add no gmin of their own, so the matrix is close to singular.

We found the nodes that matter by adding 1 GOhm to vss on groups of nodes in a copy of the deck
and taking the transient operating point. A resistor on every node converged, so did one on each of
the filter's own nodes, and lx, mx and hx alone were enough at both failing crossings and at ff.
A resistor on every one of the pump's 34 inner nodes was not enough at slow-cold, nor were the pump
nodes together with the comparators' and canceller's. The pump's nodes still hang while it is
disabled, but they are not what stopped this bench.

## Fix
lx, mx and hx each have a 1 MOhm bleeder to vss. Released, each bleeder carries no current, since
both presets are low and the node sits at vss. While presetting, a bleeder whose node is pulled up
draws under 1 µA against the ladder's 0.7 mA. With the bleeders the operating point was found at
tt, ss, ff and all four crossings, and also at four more cold points where it failed before
(ss at 0.735 V and -40 °C, tt at -40 °C, ff at 0.665 V and -40 °C with slow passives).

## Run that showed it
`python3 -m tyrwake.crossings` (doc/crossings.md) before the change, then the transient operating
point of the filter bench's circuit, schematic, with and without the resistors, at every corner and
crossing. The bench's figures after the change are in the filter block note.
