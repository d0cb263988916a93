# phasegen: runt reference edge at the start of the loop decks

## What failed
With ref taken through the two delay cells, the whole-deck probe run at tt gave a ref edge at
2.87 ns, 2.08 ns before the first regular one at 4.95 ns. The loop bench's ten-cycle transistor
check, started with fdiv 20 ps late, then read phase errors of -32.7, -154.3, -163.3 ps and on,
decaying to -39.8 ps, where it had started within 10 ps of lock before.

## Cause
The loop decks start from initial voltages with uic, and from zero volts the Johnson pair gives a
first S1 of only 180 ps (2.566 to 2.746 ns). The old reference delay, an RC of 31 kOhm and 8 fF,
swallowed it. Each delay cell's RC is 10 kOhm and 6 fF, and two of them pass a 180 ps pulse, so the
detector saw a reference edge with no divider edge near it and held up high until the next one.

## Fix
bench/pll.sp and bench/loop.sp start phasegen in S2 (A and B high, their delayed copies, the slot
gates and the reference chain to match) with clk500 low. S1 first opens at the third rising edge of
clk500, and ref first rises at 4.956 ns at tt, where the first regular edge was before. The
transistor check from the same calibration (band 11, code 23) then read 24.4, 23.5, 20.5 ps and on
down to 3.3 ps, with every count right and the charge onto C1 of the right sign (3.22 fC).

## Run that showed it
The probe and the transistor check of the loop bench at tt, schematic, before and after the change
(`python3 -m tyrwake.loop --corner tt --check-only` after it), the probe deck with s1 and ref
written out, and the probe of the old reference delay from the same start for comparison.
