# tyrwake datasheet

tyrwake multiplies a 250 MHz reference, made by halving a 500 MHz input, by N = 16 to 20 and gives
eight phases at 4.0 to 5.0 GHz, 25 ps apart at 5.0 GHz, each into 30 fF of lane wiring. Every figure
on this page is from ngspice on the schematic (no layout exists) unless it says model, and each names
the run that made it. The loop figures come from `signoff run signoff/tyrwake.toml` and the block
figures from the block benches (`make bench-NAME CORNER=...`).

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.7 V ±5 % (corners at 0.665 and 0.735 V) |
| Temperature | -40 to 125 °C (ss runs at 125 °C, ff at -40 °C) |
| Reference input | 500 MHz, halved inside to 250 MHz |
| Divide ratio | 16 to 20 (ports n3..n0 = N - 16) |
| Loads | 30 fF on each phase output, 0.15 fF on every local net |

## Loop

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Phase error, last ten reference cycles after a 100 ps step (ps) | 0.72 | 599 (no lock) | 2.15 | loop bench, settling run with the behavioural oscillator and divider |
| Frequency error, same cycles (ppm) | 14.3 | 1806 (no lock) | 8.4 | same |
| Phase error, whole transistor deck (ps) | 0.83 | not run | not run | single transistor run at tt, 41 ps step |
| Frequency error, whole transistor deck (ppm) | 47 | not run | not run | same |
| Divider count in the ten-cycle transistor check | 20 | 20 | 20 | loop bench, transistor check |
| Reference spur, canceller on (dBc) | -34.1 | -39.1 (no lock) | -48.9 | spur bench, whole transistor deck, 6 to 10 cycles after the canceller comes on |
| Reference spur, canceller off (dBc) | -41.0 | -40.7 (no lock) | -54.3 | same |
| Supply power at 5.0 GHz, eight lanes (mW) | 1.46 | 1.24 | 1.69 | same |
| Band chosen for 5.0 GHz, pump code | 14, 48 | 8, 63 | 18, 15 | loop bench calibration |
| Kvco at the chosen band (GHz/V) | 0.65 | 0.24 | 2.05 | loop bench calibration |

The linear loop calculation (`python3 -m tyrwake.linear`, model) gives 12.6 MHz bandwidth, 64.6°
of margin and 1.19 dB of peaking at the nominal point, and 10.3 to 15.2 MHz, 62.8 to 66.1° and
0.90 to 1.64 dB over the spread of R, C and gain.

## Blocks at the three corners

All from the block benches, schematic. Each block's page in `doc/blocks/` has the bench, its
loads and the full list of figures.

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| pump | Icp·R at code 28 (V) | 0.899 | 0.848 | 0.954 |
| pump | up/down mismatch at 0.3 and 0.7 vdd (%) | -0.14, -0.05 | -0.12, +0.46 | -0.11, -0.20 |
| canceller | g_c, share of the net pump charge reaching the filter | 0.983 | 0.987 | bench failed (NaN) |
| filter | preset settling to 2 mV (ns) | 14.3 | 17.5 | bench failed (NaN) |
| phasegen | t_pre (ps), required 180 to 300 | 233.8 | 292.3 | 176.3 (missed) |
| phasegen | least gap between slots (ps) | 78.4 | 110.3 | 58.1 |
| pfd | reset delay (ps), required 40 to 80 | 54.8 | 73.9 | 42.8 |
| pfd | dead zone (ps) | 0 | 0 | 0 |
| lockwin | t_win (ps) | 135.6 | 188.3 | 96.9 |
| lockwin | window edges (ps) | -45.3, +48.4 | -70.3, +73.4 | -26.6, +29.7 |
| divider | ratio at N = 16 and 20, 3 and 9 GHz input | exact | exact | exact |
| divider | input edge to fdiv (ps) | 42 | 56 | 33 |
| wincomp | trip points above, below (V) | 0.498, 0.211 | 0.472, 0.200 | 0.529, 0.222 |
| wincomp | trip points out_high, out_low (V) | 0.576, 0.141 | 0.540, 0.134 | 0.616, 0.148 |
| bias | output current into a diode (µA) | 10.2 | 10.9 | 9.9 |
| ring | Kvco at band 16, vm (GHz/V), designed 0.5 to 1.8 | 0.69 | 0.20 (missed) | 2.37 (missed) |
| ring | Ks at band 16, vm (GHz/V), required under 8 | 10.4 (missed) | 9.4 (missed) | 8.0 (missed) |
| buffer | eight buffers into 30 fF at about 5 GHz (mW) | 0.66 | 0.47 | 0.83 |

The misses in this table are first-cut figures that gate no locked row yet. Each stands in
`signoff/pending` under the row that will judge it (Ks under supply_jitter, Kvco under the model's
bandwidth rows) or under its own key.

## Plots

| Plot | Run |
|---|---|
| `doc/plots/lock_tt_n20.png` | lock transient, loop bench settling run at tt (behavioural oscillator and divider), drawn by `tyrwake/plots.py` |
| `doc/plots/lock_tt_n20_transistors.png` | lock transient of the whole transistor deck at tt, single run, drawn by `tyrwake/plots.py` |
| `doc/plots/bands_tt.png` | band ranges from vl to vh, `make bands CORNER=tt` |
