# bandbank

One bank sits on each of the eight ring nodes. It holds a fixed 25 fF capacitor and five
binary-weighted capacitors (2.55 fF times 1, 2, 4, 8 and 16), each with its bottom plate behind an
lvt nMOS switch to vss whose gate is the band bit. A set bit grounds its capacitor, so band 0 is the
fastest and band 31 the slowest.

The switches sit at the bottom plates because the ring node swings to a rail of up to 0.38 V. A
switch between the node and its capacitor, gate at vdd, would have only vdd less the node voltage of
gate drive near the top of the swing, so its capacitor would follow the node over only part of each
edge and its weight would move with vdd and with the band (design review, finding 31). At the bottom
plate the switch's source is at vss and its gate drive is the whole vdd whatever the node does.
Switch fins are binary with the capacitors (8 to 128), so each switch's resistance times its
capacitor is the same, about 1.3 ps, well under the 25 ps phase step.

An open bit leaves its capacitor in series with the switch's off capacitance and its own wire load,
which weighs about a tenth of the capacitor, for every bit alike, so the weights stay binary.

Each bottom plate has a bleeder to vss. Without a DC path the open plates leave the operating point
unsolvable (failure note "Band bank: no operating point with open capacitors"), and the bleeder also
sets how fast an open plate finds its level when the ring starts. The node's mean then rises from
its stopped value to about 0.17 V and carries the open plates up with it, and the ring's frequency
moves until they settle. The bleeders are therefore sized in inverse proportion to their capacitors,
800 kOhm for bit 0 down to 50 kOhm for bit 4, so that every open plate has the same 2 ns. Each
bleeder is 64 times its capacitor's impedance at 5 GHz (780 Ohm for bit 4), so the open bit keeps
its series weight. A switch from the plate to a rail would settle it at once, but it would ground
the bit. A bleeder draws nothing while its bit is set.

An open plate swings about 0.33 V around a mean where the bleeder's current balances the switch's
reverse conduction at the bottom of each swing, when the plate dips below vss. In the ring start run
below that mean is 57 mV for bit 4 (108 mV with the earlier 1 MOhm bleeders, which left the ring
creeping for about 20 ns after ring_en; failure note "Band bank: open plates that drifted for 20 ns
after ring_en").

The capacitors are about thirteen times those of the bank before this revision, because the ring now
runs about five times the current at the same frequency and the node capacitance must grow with it.
The fixed capacitor sets the range. With the ring's own load of about 20 fF a node, band 0 is about
2.6 times as fast as band 31, which covers 4.0 to 5.0 GHz at ss, tt and ff and leaves the spread of
the seeds under mismatch (up to 12 % slow at tt) inside the bands at every corner.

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
at vl = 0.3 vdd and once at vh = 0.7 vdd, with vctrl behind R and C2. Each run starts from a
snapshot of the running ring, skips one lane0 period and measures the next three, at a 4 ps maximum
step. overlap_pct is the least overlap of adjacent bands that reach 4.0 to 5.0 GHz, as a share of
the narrower band.

The table gives each corner at d75e0b2 (bleeders of 2 ns) and, in parentheses, at 87c3bac (1 MOhm
bleeders), both run in the same checkout.

| Figure | ss | tt | ff |
|---|---|---|---|
| fmin_ghz, band 31 at vl | 2.1739 (2.1739) | 2.9192 (2.9192) | 3.8788 (3.8788) |
| fmax_ghz, band 0 at vh | 5.9997 (6.0411) | 7.7229 (7.7861) | 9.7371 (9.7839) |
| overlap_pct | 24.80 (23.13) | 54.70 (54.28) | 70.53 (68.98) |
| largest move of one band, % | -0.77 (band 2 at vl) | -0.82 (band 1 at vl) | -0.94 (band 1 at vh) |
| bench_cpu_s | 175.1 (170.1) | 166.6 (182.1) | 159.5 (156.6) |

The faster bands slow by under 1 %, under a fifth of the step between neighbouring bands, and band
31, with every plate grounded, does not move. Note that each run measures the ring 1 to 2 ns after
its snapshot start, before the open plates have settled.

The spacing bench at tt (`python3 -m tyrwake.spacing --corner tt`, 20 seeds) gave 5.723 ps worst
and sigma 2.004 ps at d75e0b2 against 5.959 and 1.981 ps at 87c3bac (220 and 223 s of CPU). Its
calibration now picks band 10 instead of band 11, so every seed is tuned in another band.

The ring start run (`python3 -m tyrwake.creep --corner ss`, bench/creep.sp) starts the ring from its
operating point with ring_en low, at the calibration's band 3 and vctrl 0.2565 V for 5.0 GHz, and
gives the frequency of every ten lane0 periods against the mean over the last 10 ns of an 80 ns run.

| Time (ring_en at 0.1 ns) | 1 MOhm bleeders | 100 kOhm bleeders | bleeders of 2 ns |
|---|---|---|---|
| 5 ns | -309 ppm | -452 ppm | -366 ppm |
| 10 ns | -118 ppm | -15 ppm | -1.0 ppm |
| 15 ns | -42 ppm | -1.5 ppm | -2.3 ppm |
| 20 ns | -13.5 ppm | 0.1 ppm | 2.5 ppm |
| 30 ns | -1.8 ppm | 0.8 ppm | -2.1 ppm |
| within 20 ppm from | 19.9 ns | 9.9 ns | 7.9 ns |
| frequency over the last 10 ns | 4.96721 GHz | 4.94580 GHz | 4.94199 GHz |
| CPU | 230 s | 229 s | 221 s |

The first two columns ran at 87c3bac with the bleeders scaled in the bench (`--scales 1,0.1`), the
third at d75e0b2. Up to about 5 ns the ring's own start dominates (about -1.5 % at 2 ns in every
run). The 2 ns bleeders cost 0.51 % of frequency at this band against the 1 MOhm ones.
