# phasegen: t_pre under its floor at ff

## What failed
The first phasegen gave t_pre of 233.8 ps at tt, 292.3 ps at ss and 176.3 ps at ff, so ff sat 4 ps
under the 180 ps floor while ss sat 8 ps under the 300 ps ceiling.

## Cause
ref was A delayed by an RC of 40 kOhm and 8 fF rising into a plain inverter. The RC alone spreads by
the ratio of its corners (1.15 x 1.10 against 0.85 x 0.90, 1.65), and the inverter threshold, crossed
from below, added to it. A delay chain test at the three corners gave 347 ps at ss against 200 ps at
ff for that stage (1.73), so no choice of R could fit the 180 to 300 ps range with margin.

## Fix
The RC now falls into an inverter of four pull-up fins against a stacked pair of one-fin
pull-downs. Its high threshold, crossed from above, is reached sooner at ss and later at ff, which
works against the RC's spread: the same test gave 310 ps at ss against 233 ps at ff (1.33). The RC
is driven from the NAND4 that opens S1, so the non-overlap delay is common to the slot and ref and
no longer adds its own spread. t_pre is now 248.4, 279.5 and 198.6 ps at tt, ss and ff.

## Run that showed it
`python3 -m tyrwake.block phasegen --corner CORNER` before and after, and a delay test of RC stages
into seven inverter variants at the three corners in build/phasegen/stall, schematic.

## Later
At the crossings this design left the 180 to 300 ps range (336.8 ps at slow-cold, 178.5 ps at
fast-hot, 161.6 ps with ss devices and ff passives), because the RC and the threshold offset each
other only when passives and devices move together, and t_pre - t_win fell to 4.5 ps. The RC was
then replaced by two copies of the lock window's delay cell and the range was struck (failure note
"Lock window and reference delay part at the crossings").
