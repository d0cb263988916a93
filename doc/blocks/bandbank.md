# bandbank

One bank sits on each of the eight ring nodes. It holds five binary-weighted capacitors to vss, each
behind an lvt nMOS switch whose gate is the band bit. A set bit adds its capacitor, so band 0 is the
fastest and band 31 the slowest. The ring node swings only to its rail, near 0.46 V at tt, so an nMOS switch with its gate at vdd passes the
whole swing and no complement is needed.

Every capacitor node carries its own wire load of {cwire} (0.15 fF), which would make the low bits
weigh too much. Bit k therefore has 2^k times 0.02 fF (scaled by cscale) plus 2^k - 1 wire loads, so
with its own wire each bit is 2^k units of 0.17 fF at tt. Switch fins are binary too (1, 2, 4, 8, 16),
because a closed switch adds its own charge in proportion to its fins. Doubled wire loads scale the
unit, not the weights.

Each capacitor node also has a 1 MOhm bleeder to vss. Without it the open capacitors leave nodes
with no DC path and the operating point fails. It draws under 0.3 uA while its bit is set.

Because the weights are binary, the frequency step is largest near band 0 and shrinks toward band 31.

## Ports

| Port | Direction | Function |
|---|---|---|
| node | inout | ring node |
| band0..band4 | in | band code, band4 the most significant bit |
| vdd, vss | supply | |

## Measured figures

Schematic, from `python3 -m tyrwake.bands --corner tt` (real bias and tapload blocks, 32 codes at
vl = 0.21 V and vh = 0.49 V, frequency over two periods after a start from a snapshot). The ss and ff
sweeps were not run.

| Figure | tt | Run |
|---|---|---|
| fmin_ghz | 3.046 | bands, tt |
| fmax_ghz | 8.439 | bands, tt |
| overlap_pct | 25.92 | bands, tt |

Every band spans 4.8 to 5.2% from vl to vh. 5.0 GHz at tt lies in band 13 only, at vctrl near 0.40 V
(0.67 of the way from vl to vh). The steps are not quite even, because the switches and the wire loads
do not scale exactly with the capacitors. They are 1.3 to 3.5% from band 8 down and up to 5.1% near
band 0, above the 4% of the loop budget there, which does not matter at tt because those bands lie
above 5.5 GHz. The run takes 10 minutes of CPU.

| Band | f at vl (GHz) | f at vh (GHz) | Kvco (GHz/V) | Step to next band at vl (%) |
|---|---|---|---|---|
| 0 | 8.024 | 8.439 | 1.48 | 5.1 |
| 1 | 7.634 | 8.027 | 1.40 | 4.6 |
| 2 | 7.301 | 7.674 | 1.33 | 4.8 |
| 3 | 6.967 | 7.324 | 1.27 | 3.8 |
| 4 | 6.710 | 7.048 | 1.21 | 4.5 |
| 5 | 6.421 | 6.746 | 1.16 | 3.9 |
| 6 | 6.178 | 6.489 | 1.11 | 4.3 |
| 7 | 5.926 | 6.225 | 1.07 | 2.8 |
| 8 | 5.763 | 6.048 | 1.02 | 4.0 |
| 9 | 5.540 | 5.815 | 0.98 | 3.5 |
| 10 | 5.355 | 5.620 | 0.95 | 3.9 |
| 11 | 5.156 | 5.413 | 0.92 | 2.8 |
| 12 | 5.017 | 5.264 | 0.88 | 3.7 |
| 13 | 4.839 | 5.079 | 0.86 | 3.1 |
| 14 | 4.694 | 4.927 | 0.83 | 3.5 |
| 15 | 4.534 | 4.761 | 0.81 | 1.5 |
| 16 | 4.467 | 4.683 | 0.77 | 3.4 |
| 17 | 4.322 | 4.532 | 0.75 | 2.8 |
| 18 | 4.205 | 4.410 | 0.73 | 3.3 |
| 19 | 4.073 | 4.273 | 0.72 | 2.1 |
| 20 | 3.988 | 4.182 | 0.69 | 3.1 |
| 21 | 3.867 | 4.057 | 0.68 | 2.5 |
| 22 | 3.772 | 3.957 | 0.66 | 3.0 |
| 23 | 3.661 | 3.842 | 0.65 | 1.3 |
| 24 | 3.613 | 3.788 | 0.62 | 2.9 |
| 25 | 3.510 | 3.682 | 0.61 | 2.3 |
| 26 | 3.431 | 3.599 | 0.60 | 2.8 |
| 27 | 3.336 | 3.501 | 0.59 | 1.6 |
| 28 | 3.282 | 3.442 | 0.57 | 2.8 |
| 29 | 3.194 | 3.351 | 0.56 | 2.1 |
| 30 | 3.127 | 3.281 | 0.55 | 2.7 |
| 31 | 3.046 | 3.197 | 0.54 |  |

Each bank contains 5 devices.
