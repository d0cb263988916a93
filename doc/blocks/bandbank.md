# bandbank

One bank sits on each of the eight ring nodes. It holds a fixed 25 fF capacitor and five
binary-weighted capacitors (2.55 fF times 1, 2, 4, 8 and 16), each with its bottom plate behind an
lvt nMOS switch to vss whose gate is the band bit. A set bit grounds its capacitor, so band 0 is
the fastest and band 31 the slowest.

The switches sit at the bottom plates because the ring node swings to a rail of up to 0.38 V. A
switch between the node and its capacitor, gate at vdd, would have only vdd less the node voltage of
gate drive near the top of the swing, so its capacitor would follow the node over only part of each
edge and its weight would move with vdd and with the band (design review, finding 31). At the
bottom plate the switch's source is at vss and its gate drive is the whole vdd whatever the node
does. Switch fins are binary with the capacitors (8 to 128), so each switch's resistance times its
capacitor is the same, about 1.3 ps, well under the 25 ps phase step.

An open bit leaves its capacitor in series with the switch's off capacitance and its own wire load,
which weighs about a tenth of the capacitor, for every bit alike, so the weights stay binary. Each
bottom plate has a 1 MOhm bleeder to vss, because without it the open plates have no DC path and the
operating point fails. A bleeder draws nothing while its bit is set.

The capacitors are about thirteen times those of the bank before this revision, because the ring
now runs about five times the current at the same frequency and the node capacitance must grow with
it. The fixed capacitor sets the range. With the ring's own load of about 20 fF a node, band 0 is
about 2.6 times as fast as band 31, which covers 4.0 to 5.0 GHz at ss, tt and ff and leaves the
spread of the seeds under mismatch (up to 12 % slow at tt) inside the bands at every corner.

Because the weights are binary, the frequency step is largest near band 0 and shrinks toward band
31.

## Ports

| Port | Direction | Function |
|---|---|---|
| node | inout | ring node |
| band0..band4 | in | band code, band4 the most significant bit |
| vdd, vss | supply | |

Each bank contains 5 transistors, 6 capacitors and 5 resistors besides the wire loads.

## Measured figures

Schematic, from `python3 -m tyrwake.bands --corner CORNER`. The bands bench runs bench/oscillator.sp
(bias, ring, eight banks, eight buffers into their lanes, tapload on every tap) once for each band
at vl = 0.3 vdd and once at vh = 0.7 vdd, with vctrl behind R and C2. Each run starts from a snapshot
of the running ring, skips one lane0 period and measures the next three, at a 4 ps maximum step.
overlap_pct is the least overlap of adjacent bands that reach 4.0 to 5.0 GHz, as a share of the
narrower band.

| Figure | ss | tt | ff |
|---|---|---|---|
| fmin_ghz, band 31 at vl | 2.1739 | 2.9192 | 3.8788 |
| fmax_ghz, band 0 at vh | 6.0411 | 7.7861 | 9.7839 |
| overlap_pct | 23.13 | 54.28 | 68.98 |

From the clean-clone sign-off run at ea20226 on two cores. With the ring's parallel devices written
as m lines the bands bench at tt printed the same figures (`python3 -m tyrwake.bands --corner tt`).

## Open plates after ring_en

An open plate finds its running level after ring_en through its 1 MOhm bleeder and the switch's
reverse conduction when the plate dips below vss, which takes about 20 ns and shows as a creep of the
ring's frequency (118 ppm slow 10 ns after ring_en at ss, band 3; `python3 -m tyrwake.creep --corner
ss`, schematic). Bleeders of 2 ns on every plate were tried and not kept, because the model bench's
ring fit then read its bands with the plates still moving (failure note "Band bank: open plates that
drifted for 20 ns after ring_en").
