# buffer

Each phase has one buffer. The input stage is an inverter with lvt nMOS and rvt pMOS, so its trip
point sits low enough for the ring's swing (vss to a rail near 0.46 V at tt) and the pMOS is nearly
off while the input is high. It drives the lane driver, an inverter into {clane} (30 fF), and a small
tap inverter. The tap on p0 drives the divider and the other seven drive tapload dummies, so every
ring node and every lane sees the same load. The input stage and lane driver are four repeated
instances each. The tap inverter is a single instance, because only the divider sees its edge.

## Ports

| Port | Direction | Function |
|---|---|---|
| in | in | ring phase |
| out | out | lane clock, carries {clane} |
| tap | out | divider input on p0, tapload dummy elsewhere |
| vdd, vss | supply | |

## Measured figures

Schematic, from `python3 -m tyrwake.block ring --corner CORNER` (band 16, vctrl = 0.5 vdd). The eight
buffers run from their own source in that bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| frequency (GHz) | 4.720 | 3.695 | 5.263 |
| buffer_mw, eight buffers with lanes and taps | 0.663 | 0.465 | 0.830 |
| step01_ps, lane0 to lane1 | 26.4 | 33.6 | 23.7 |

At tt this is 0.70 mW scaled to 5.0 GHz, against 1.5 mW in the budget. Each buffer contains 18 devices.
