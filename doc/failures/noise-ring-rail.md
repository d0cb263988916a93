# The ring's rail source sets the random jitter

## What failed
The first complete run of the noise bench at tt (schematic estimate) gave rj_ps = 8.49, against
the specification's 4 ps rms over 10 kHz to 100 MHz. The rail term alone was 7.7 ps and the
eight stage nodes 3.5 ps, while pump, filter resistor, buffers and reference together stayed
under 0.9 ps. The free-running ring came out at -67.6 dBc/Hz at 1 MHz offset.

## Cause
The ring's frequency follows its rail current, and charge kicks into the rail show a sensitivity
of 0.119 rad/fC that hardly changes over the cycle (0.111 to 0.125 rad/fC). That is about
19 MHz per µA of rail current, close to the 15 MHz/µA that Kvco over the control share's
current per volt gives. The rail source's own noise current is about 2.5e-22 A²/Hz white and
1.9e-20 A²/Hz at 10 kHz at tt. Whatever noise the rail mirror's reference side (vbp) carries is
copied into the rail at the mirror's ratio of 100/16, and so is its flicker, which the ring
turns into 1/f³ phase noise through the sensitivity's DC part. The loop high-passes it at about
12 MHz, and what is left peaks near 4 MHz offset, well inside the band of the row.

Part of the first figure was an overcount. The frozen points held the rail with one source, so
the inverters' pMOS noise was read both at their stage nodes and at the rail. The bench now
splits the rail (ring_split), so the rail term is the rail source's alone. The rail's white noise
fell from 3.5e-22 to 2.5e-22 A²/Hz, and the tt estimate from 8.49 to 7.91 ps. The row still
misses.

## Fix
Not made. The bench is correct as far as it is checked, and the circuit that sets the figure is
the ring's rail source. Two directions follow from the cause: filter vbp, the rail mirror's
gate, with a capacitor to vdd, so that the noise of everything that meets at vbp is cut above a
low corner, and make the mirror devices longer (stacked) against their own flicker. One frozen
point at tt, with ngspice's summary of each device's integrated output noise from 10 kHz to
100 MHz, ranks the supply-compensation path first (Nqo, Nqd, then Nq), then the rail mirror's
diode (Nd1 to Nd4), then the cascode replica (Nkc), the reference return mirror (Nmo, Nmd) and
only then the rail source itself (Nrs1 to Nrs4). So the compensation copy of ibias, which the
ring needs for its supply gain, is the first thing to quiet.

## Run that showed it
`python3 -m tyrwake.noise --corner tt --workers 1`, before and after the rail was split in the
frozen deck.
