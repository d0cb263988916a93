# buffer

Each phase has one buffer: a static input stage on the ring node, a lane driver into {clane}
(30 fF) and a small tap inverter on the input stage's output (mid). The tap on p0 drives the
divider and the other seven drive tapload dummies, so every ring node and every lane sees the same
load. The input stage and the lane driver are four repeated instances of each device. The tap
inverter is a single instance, because only the divider sees its edge.

| Stage | nMOS | pMOS | Why |
|---|---|---|---|
| input (Ni) | slvt, 10 fins | lvt, 1 fin | switches on the ring's 0 to 0.36 V swing, pulls mid down as early in the ring's rising edge as 3 fF of input allows |
| lane driver (No) | slvt, 4 fins | slvt, 6 fins | full gate drive from mid, lane rise 18 ps and fall 22 ps (20 to 80 %) |
| tap (Nt) | rvt, 2 fins | rvt, 2 fins | divider input, one instance |

## Ports

| Port | Direction | Function |
|---|---|---|
| in | in | ring phase |
| out | out | lane clock, carries {clane} |
| tap | out | divider input on p0, tapload dummy elsewhere |
| vdd, vss | supply | |

## Why the buffer looks like this

The phase spacing row counts only rising lane edges. A lane rises when the ring node rises, the
input nMOS pulls mid down and the lane driver's pMOS pulls the lane up, so those two groups set the
buffer's share of the spacing error. Each device carries a 15 mV threshold offset whatever its
fins, and with four instances a group moves by 7.5 mV rms. We measured how far one group moves the
lane by giving all four of its instances +15 mV, one group in each odd buffer (Nin in buffer 1,
Nip in 3, Non in 5, Nop in 7), in the running oscillator at tt, band 10 at 0.331 V (4.93 to
5.00 GHz, depending on the input load), with a 1 ps step. The shift is the lane's edge against the
mean of its two neighbours, averaged over the periods from 1.0 to 2.2 ns, and half of it is the
group's rms share of one edge.

The rebuilt ring's node rises at 6 mV/ps at 0.03 V, 12 mV/ps between 0.15 and 0.21 V, 6.8 mV/ps at
0.30 V and 3.6 mV/ps at 0.33 V, and tops out at 0.36 V (tt). An offset on a device driven by the
node acts as a time shift of its current, the offset over the node's slope when that device
decides the edge, so the input stage should switch at 0.15 to 0.21 V. With six nMOS fins mid
crossed vdd/2 with the node at 0.29 V, where a 15 mV offset costs 1.58 ps. Ten fins bring the
crossing to 0.265 V and the cost to 1.43 ps. Even a stage switching at the steepest point would
pay 1.25 ps, so there is little left to win in the input stage (failure note on the buffer input
stage and the ring's steepest edge).

| Sizing | Ni n | Ni p | No n | No p | Nin (ps) | Nip (ps) | Non (ps) | Nop (ps) | rms of an edge (ps) | node at mid = vdd/2 (V) | lane rise / fall (ps) | duty (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| b0, previous | slvt 6 | lvt 1 | slvt 4 | slvt 6 | -1.58 | +0.19 | +0.05 | -0.39 | 0.82 | 0.290 | 17.8 / 22.2 | 51.7 |
| c1, kept | slvt 10 | lvt 1 | slvt 4 | slvt 6 | -1.43 | +0.11 | +0.04 | -0.37 | 0.74 | 0.265 | 17.6 / 22.3 | 53.5 |
| c3 | slvt 10 | rvt 1 | slvt 4 | slvt 6 | -1.42 | +0.09 | +0.04 | -0.37 | 0.73 | 0.269 | 17.6 / 22.7 | 55.9 |
| c4 | slvt 10 | sram 1 | slvt 4 | slvt 6 | -1.42 | +0.07 | +0.04 | -0.36 | 0.73 | 0.268 | 17.5 / 23.1 | 58.0 |
| c6 | slvt 10 | sram 1 | slvt 3 | slvt 5 | -1.39 | +0.08 | +0.04 | -0.42 | 0.73 | 0.254 | 20.9 / 29.1 | 58.7 |
| c8 | slvt 10 | rvt 1 | slvt 3 | slvt 6 | -1.40 | +0.10 | +0.04 | -0.36 | 0.73 | 0.259 | 17.5 / 29.0 | 58.4 |
| c9 | slvt 10 | sram 1 | slvt 3 | slvt 6 | -1.41 | +0.08 | +0.04 | -0.36 | 0.73 | 0.257 | 17.5 / 29.3 | 60.5 |
| d1 | slvt 10 | lvt 3 | slvt 4 | slvt 6 | -1.47 | +0.38 | +0.04 | -0.40 | 0.79 | 0.287 | 17.9 / 21.3 | 46.0 |
| d2 | slvt 10 | slvt 2 | slvt 4 | slvt 6 | -1.53 | +0.30 | +0.04 | -0.42 | 0.81 | 0.287 | 18.0 / 21.5 | 46.9 |
| e1 | slvt 10 | rvt 1 | slvt 5 | slvt 6 | -1.44 | +0.09 | +0.05 | -0.37 | 0.74 | 0.271 | 17.6 / 19.1 | 54.5 |

Lane edges are 20 to 80 % on lane 1 and duty is lane 1's share of the time above vdd/2. A weaker
input pull-up (rvt or sram) or a lighter lane driver moves the crossing a little further down but
pushes the duty to 56 to 61 % and, with a three-fin lane nMOS, the lane fall to 29 ps. A stronger
input pull-up (d1, d2) shares the offset with the pMOS but pulls the crossing back up to 0.29 V,
which costs more than the sharing gains. c1 keeps the previous lane driver and input pull-up, so
only the pull-down changes, and it has the best duty of the 0.73 to 0.74 ps group.

The lane driver is slvt. Once mid has fallen, its pMOS has the whole supply on its gate and its
share of an edge is 0.18 ps. Its nMOS is sized for a 22 ps fall and a lane duty near 50 %, and
the lvt input pull-up adds the last few per cent of duty.

The buffer has 18 transistors, as before.

## Measured figures

All figures are schematic. The sizing table above, the input charge, stop state, supply and tap
figures come from trial decks under build/try of the revision's worktree, made from
bench/oscillator.sp and the cells, which are not kept in the repository. The spacing figures come
from the spacing bench's own functions.

### Input capacitance and supply

Driven from an ideal pulse of 0 to 0.36 V with 30 ps edges at 5 GHz (tt, the buffer into its lane,
its tap into a tapload), the input takes 0.962 fC on a rising edge, which is 2.67 fF (previous
sizing 0.567 fC, 1.57 fF). The buffer draws 136 uA from vdd, so eight buffers take 0.76 mW at
5 GHz, about the same as the previous sizing (135 uA), because the lane's 30 fF dominates. The
larger input load slows the ring by about 1 % (band 10 at 0.331 V, 4.934 against 4.996 GHz), and the
calibration moves vctrl for 5.0 GHz from 0.331 to 0.368 V in band 10 at tt.

### Other corners

The group runs at ss (band 3 at 0.301 V, 4.97 GHz) and ff (band 19 at 0.355 V, 5.00 GHz) give a
per-edge rms of 0.87 and 0.70 ps (previous sizing at ss, band 3 at 0.254 V: 0.97 ps). At ss the
lane edges are slow. Lane 1 rises in 26.5 ps and falls in 31.1 ps with a duty of 58.0 %, and the
previous sizing gave 26.8 and 30.9 ps, since the lane driver is unchanged. At ff they are 12.3 and
16.6 ps with a duty of 51.4 %. A larger lane driver (five nMOS and eight pMOS fins, sizing f1) gave
20.1 and 26.6 ps at ss with a duty of 59.3 % and 0.87 ps per edge, but it has not been through the
spacing runs.

### Stop state

With the input held (DC), mid crosses vdd/2 at an input near 0.21 V at tt. At 0.25 V mid is at
27 mV and the lane and tap at vdd, and at 0.30 V mid is at 10 mV, so lane 0 sits at vdd while p0
is held at 0.25 to 0.30 V. Lane 0 is within 1 mV of vdd at 0.25 V at every corner (mid 19 mV at
ss and 44 mV at ff). The held buffer draws 50 and 33 uA at 0.25 and 0.30 V at tt, 33 and 23 uA at
ss and 84 and 56 uA at ff. With the input at vss a buffer draws 0.09 uA at tt and 1.3 uA at ss
(125 C), with its lane within 0.4 mV of vss. Eight stopped buffers therefore take 0.02 to 0.07 mW.

### Divider tap

Driven from a pulse through 1 kOhm with 15 % edges into a tapload, the tap reaches both rails,
with up to 20 mV of overshoot, at 3 and 9 GHz at every corner (0 to 0.33 V at ss, 0.35 V at tt and
0.38 V at ff). The divider itself was not rerun with this sizing.

### Phase spacing, offsets on the buffer only

Each run calibrates the oscillator without mismatch, then tunes seeds s01 to s05 to 5.0 GHz and
measures them with the spacing bench's own functions (`tyrwake.spacing.run_seed` with
`blocks=("buffer",)`), two seeds at a time. The figures are the worst |spacing - 25 ps| and the rms
of spacing - 25 ps over the 40 pairs. CPU is that of every ngspice run, calibration included.

| Corner | sizing | band, vctrl of the calibration | worst (ps) | rms (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | b0, previous | 10, 0.331 V | 2.38 | 1.04 | 188 |
| tt | c1, kept | 10, 0.368 V | 2.01 | 0.93 | 226 |
| ss | b0, previous | 3, 0.254 V | 2.78 | 1.22 | 159 |
| ss | c1, kept | 3, 0.301 V | 2.46 | 1.09 | 201 |
| ff | b0, previous | 20, 0.399 V | 2.06 | 0.98 | 156 |
| ff | c1, kept | 19, 0.355 V | 1.95 | 0.90 | 203 |

The worst pair is seed s04, lane 0 to lane 1 at every corner, and the pattern of errors over the
seeds and pairs is the same for both sizings, so the ten-fin stage scales the buffer's share down
by about a tenth rather than moving it.

### Whole spacing bench

`python3 -m tyrwake.spacing --corner tt --workers 2`, offsets on every block, tuned all 20 seeds
to 5.0 GHz and exited 0. The worst error is 5.67 ps (seed s04, lane 4 to lane 5) and sigma 1.98 ps,
with mean 25.01 ps, in 736 s of CPU (about 13 minutes on a busy machine). Seeds s04, s05, s13 and
s17 need vctrl outside the search window. The same command with the six-fin input stage on the
rebuilt ring gave 5.97 and 2.07 ps (not rerun in this revision), so the buffer change takes only a few per cent off sigma, and
the row still misses its 3 ps limit by about a factor of two. Sigma would need to fall under about
0.9 ps, and the ring's inverters now set most of it. With the six-fin input stage,
`python3 -m tyrwake.spacing --corner tt --diagnose s11` gave 2.19 ps rms over the pairs for the
input stage's offsets alone, 1.37 ps for the ring's inverters, 0.30 ps for the cross-coupling and
0.27 ps for the lane driver. That diagnosis was not rerun with the ten-fin stage.

### Ring block bench

`python3 -m tyrwake.block ring --corner tt` with the rebuilt ring and this sizing gives 5.302 GHz,
buffer_mw 0.814 for the eight buffers with lanes and taps, step01_ps 23.60 (T/8 within 0.03 ps),
duty_pct 53.7 on lane 0 and start_ns 0.80. The bench was not run at ss and ff.

### Figures not rerun with the rebuilt ring

The bands bench, the restart after ring_en rises and the divider on tap 0 were measured with the
previous ring and the six-fin input stage and have not been rerun with this sizing.
