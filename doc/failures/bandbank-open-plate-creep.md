# Band bank: open plates that drifted for 20 ns after ring_en

## What failed
With the ring started from its stop state at fixed vctrl, its frequency kept rising for about 20 ns
after ring_en. At ss, band 3 and vctrl 0.2565 V (the calibration's 5.0 GHz point), it ran 118 ppm
slow 10 ns after ring_en, 42 ppm slow at 15 ns and 13.5 ppm slow at 20 ns, against its frequency
over the last 10 ns of an 80 ns run. The loop follows such a drift by moving C1, which is what the
spur windows showed at ss (failure note "Spur windows taken while the loop still moved charge onto
C1").

## Cause
Every open bit's bottom plate was held by a 1 MOhm bleeder to vss, 41 ns with bit 4's 40.8 fF and
2.6 ns with bit 0's 2.55 fF. When the ring starts, the node's mean rises from its stopped value to
about 0.17 V and carries the open plates up with it. The plates then settle to a level where the
bleeder's current balances the switch's reverse conduction at the bottom of each swing, when the
plate dips below vss and the switch, gate at vss, turns slightly on. The mean of bank 0's bit 4
plate rose from 68 mV in the first nanosecond to 108 mV after about 15 ns, and the ring sped up as
the plate's off capacitance fell with it. The switch's conduction makes this faster than the 41 ns
of the bleeder alone, but still slow next to the spur windows, which start about 11 ns after
ring_en.

With every bleeder ten times smaller (100 kOhm, 4.1 ns for bit 4) the same run was 15 ppm slow at 10
ns and within 2 ppm from 15 ns on.

## Tried, and not kept
Each bleeder was sized in inverse proportion to its capacitor, 800 kOhm for bit 0 down to 50 kOhm
for bit 4, so every open plate had the same 2 ns, each 64 times its capacitor's impedance at 5 GHz
so the open bit keeps its series weight (d75e0b2). A switch from the plate to a rail would define
the plate at once but ground the bit. The ring then came within 20 ppm of its final frequency about
8 ns after ring_en and within 5 ppm from 10 ns on. The plate sat lower (57 against 108 mV for bit
4), so the ring at band 3 ran 0.51 % slower at the same vctrl, and in the bands bench the largest
move of one band was 0.77, 0.82 and 0.94 % at ss, tt and ff.

It did not serve, for two reasons. The drift moved into the loop's first reference cycle, where the
ring still fell 8.4 ps behind its settled periods at ss, about half of it from the plates, and the
spur windows at tt moved more charge onto C1 than before (failure note "Spur windows taken while
the loop still moved charge onto C1"). And the model bench's ring fit, which steps through its
bands every 1.5 ns, read each band with its plates still moving: the loop bench at tt gave
agreement_pct 46.5 % (limit 20), the model drifting 5.96 ps a cycle at the check's preset against
the transistors' 0.33. The bleeders are back at 1 MOhm. A bleeder that settles the plates faster
needs a ring fit that waits for them and a loop start in which the ring runs a few nanoseconds
before the divider's first counted edge; neither is built (pending, spur_settled).

## Run that showed it
`python3 -m tyrwake.creep --corner ss --scales 1,0.1` at 87c3bac and
`python3 -m tyrwake.creep --corner ss --band 3 --vctrl 0.2565` at d75e0b2 (bench/creep.sp: bias, ring,
eight banks, buffers and tap loads, the ring started from its operating point with ring_en low, 2 ps
maximum step, 80 ns), schematic, 230, 229 and 221 s of CPU.
