# AC-coupled buffer input left the lanes at mid-rail while stopped

## What failed

We tried an input stage that takes the ring node through a capacitor into a self-biased inverter,
so that the stage switches near the node's own mean whatever its threshold offsets. The trial cell
had Cc = 3 fF from the ring node to the gate node, 70 kOhm from mid back to the gate, the inverter
as four slvt instances of one nMOS fin and two pMOS fins, an slvt lane driver of four instances
(3 nMOS fins, 6 pMOS fins) and the tap inverter fed from the lane. It improved the spacing, but
with ring_en low it held every lane at 0.37 V and drew 1.19 mW in the eight buffers, against
0.77 mW running and 0.03 mW for the static buffer that was kept.

| Figure, tt, schematic | AC-coupled trial | static buffer kept |
|---|---|---|
| lane sensitivity, per-edge sigma from the group runs (ps) | 0.41 | 0.66 |
| buffer-only spacing, s01 to s05, worst (ps) | 1.61 | 2.51 |
| buffer-only spacing, s01 to s05, rms (ps) | 0.78 | 1.11 |
| input charge per ring edge, as a capacitance (fF) | 1.67 | 1.76 |
| lanes with ring_en low (V) | 0.37 each | 0.70 on lane 0, 0 elsewhere |
| eight buffers with ring_en low (mW) | 1.19 | 0.03 |

## Cause

The gate node has no DC path from the ring node, so with the ring stopped the self-bias puts the
gate and mid at the inverter's own trip point. The lane driver then sits at its trip point too and
conducts from both sides, and the lanes and any receiver behind them see a mid-rail clock. A
resistor from the ring node to the gate would pull the stopped state towards a rail only if it
were comparable to the feedback resistor, and it would then load the ring's stopped nodes, which
are held only by leakage (p0 sits at 0.28 V at tt with ring_en low). Longer feedback time
constants fare worse in the benches that start from a snapshot: with 100 kOhm the nominal spacing
was still 0.37 ps off T/8 after the spacing bench's 0.6 ns settle. Even at 70 kOhm, the
calibration's two-period frequency after a snapshot start came out 0.36 % above the settled value
(4.777 against 4.760 GHz, band 9 at 0.307 V), where the static buffer gave 0.05 %.

## Fix

The buffer stays a static two-stage design. An AC-coupled input would need the ring's enable in
the buffer, to clamp the gate node while stopped, which the buffer's ports do not have today.

## Run that showed it

Trial decks under build/try in this worktree: the oscillator deck with one group of devices
offset by +15 mV in each odd buffer (sensitivity), the spacing bench's run_seed with offsets on
the buffer only (seeds s01 to s05), a pulse input of 0 to 0.39 V with 30 ps edges (input charge)
and the ring with ring_en low for 3 ns, then running, with the divider on tap 0 (stop state).
