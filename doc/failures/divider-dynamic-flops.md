# Divider miscounted with TSPC flip-flops

## What failed

The first divider was built from true single-phase clock (TSPC) flip-flops, nine transistors each
with the cell logic merged into the first stage, 127 transistors in all. A 20 ns transient at tt
with a 3 GHz input and ratio 20 (p = 0100) gave fdiv periods of 4 and 8 input cycles instead of 20.
Cells 2 and 3 both divided by 4 of the input and the mod signals never came back.

## Cause

The last stage of a TSPC flip-flop is precharged through the clock and discharged through its
middle node, so at every rising clock edge its output dipped low for a few picoseconds while the
middle node was still discharging. The dip on the first cell's mod flop was as deep as the whole
supply at our equal sizing. Every glitch on a cell output is an extra clock edge for the next cell.

Sizing the middle stage up would have narrowed the glitch but left a second problem. The
dynamic nodes hold for up to 4 ns in cells 2 and 3 at a 3 GHz input, and a single off device at
ss and 125 C leaks 0.29 nA (nMOS rvt) to 1.0 nA (pMOS rvt) per fin, up to 6 nA per fin for lvt.
That moves a 0.5 fF node by 0.3 V in well under a nanosecond.

## Fix

Every flip-flop is now a static master-slave flip-flop with transmission gates and clocked
keepers, so no node is left floating at any clock rate. The cell logic sits in front of each
flip-flop (an AOI21 for the divide state and a NAND for the mod state). The count rose to
202 transistors.

## Run that showed it

A scratch transient of the TSPC divider on its own at tt, 3 GHz, ratio 20, 16 ns, with each cell
output written out and its rising edges listed. After the fix, `python3 -m tyrwake.block divider
--corner tt` (and ss and ff) counted exactly 16 and 20 at 3 and 9 GHz and 31 at 3 GHz.
