# divider

The divider counts the p0 buffer tap down to fdiv for the phase detector. It is a chain of four 2/3
cells in the modulus-control arrangement, so the ratio is 16 + p with p = p3..p0 binary. Cell 0 runs
on the divider input and each later cell on the rising edge of the cell before it. A cell divides by
2 until the mod signal from the cell behind it arrives while its own p bit is set, and then divides
by 3 once. Cell 3 has no cell behind it, so its mod flop samples its own output alone, and the mod
pulse starts there once per output cycle and travels back up the chain.

Each cell holds two positive-edge TSPC flops. A small static gate ahead of each flop computes its
next state, so the flop itself has a single data input d. For cell i, with q its output and m its
mod signal:

| Flop | Data gate | Output node holds |
|---|---|---|
| divide | d = not (q or (m and p)) (AOI21 on q, m, p) | qb = q or (m and p) |
| mod | d = not (q and m(i+1)) (NAND2 on q and m(i+1)) | m = q and m(i+1) |

An inverter on qb gives q, which clocks the next cell. The mod flop's output node is m itself and
goes straight to the cell's own data gate and to the mod gate of the cell ahead, so no inverter is
needed there. Cell 3 has no cell behind it, so its mod flop takes qb3 as its data and holds q3. m
is high for exactly one clock cycle of its cell, the one after its output was high. A static
inverter per cell makes pb from p for one keeper.

A TSPC flop has a precharged middle stage (y) and an output stage that pulls down through a stack of
the clock and y. At a rising clock edge where y must fall, the clock device turns on while y is
still high, so the output dips until y has discharged. At equal sizing that dip was as deep as the
supply and clocked the next cell twice (see the failure note on dynamic flip-flops). Here the middle
stage evaluates through three fins over a one-fin precharge, and the output stage pulls down
through a one-fin stack under a two-fin pull-up, so y falls long before the output can lose much
charge. The longest hold is under 3.6 ns (a clock phase of cell 3 at 2.0 GHz), on nodes of about
0.5 fF, where leakage moves a node by well under 40 mV even with lvt at 125 °C. Cells 0 and 1 use lvt
and cells 2 and 3 rvt, which leaks about a sixth as much.

### Stack nodes

The first divider merged the cell logic into each flop's first stage. Its inner nodes hung on a
single device between edges, and at N = 20 cell 2's c2d_nm floated on the dynamic first-stage node
while the clock was high, charged to about 0.45 V and was then discharged in under a picosecond. At
ff that stopped the whole deck (failure note "Whole deck stopped at ff"). We now hold every inner
node of a stack, in every ratio and in both clock phases, at a rail or through an on device to a
node that a gate drives at that moment. The flops' own dynamic nodes (x while the clock is high, y
while the clock is high and x low, the output node while the clock is low) are the storage of a
TSPC flop and are not stack nodes. Every flop has a one-fin keeper on pu and one on ym, and every
data gate one on k, 25 in all. Each pulls its node to ground only while the node's way to the
stage output is off or leads to a node that is being pulled low anyway, so it does not fight a gate
(with one short exception at ym, below).

| Node | Stack | Held by |
|---|---|---|
| pu | d pMOS from vdd, clock pMOS to x | d low: the d pMOS to vdd. d high: keeper pk to ground. So pu is always the inverse of d, and x is low whenever pk passes through the clock device. |
| ym | x nMOS from y, clock nMOS to ground | Clock high: the clock device. Clock low and x low (d high): keeper yk to ground. Clock low and x high: the x device to y, which the precharge holds high. |
| zm | clock nMOS from the output, y nMOS to ground | y high, which covers the whole low clock phase: the y device. Clock high and y low: the clock device to the output, which zp drives high. |
| divide gate, k | p nMOS from d, m nMOS to ground | m high: the m device. p low: keeper gk (gate pb). p high and m low: the p device to d. |
| divide gate, j | q pMOS from vdd, m and p pMOS to d | q low: the q device. q high: m or p is low, since q and m are never high together, so j is tied to d, which gn1 pulls low. |
| mod gate, k | q nMOS from d, m(i+1) nMOS to ground | q low: keeper gk (gate qb). q high: the m(i+1) device to ground or, if it is off, the q device to d, which the pull-up holds high. |

Swapping the clock device of the middle stage up against y, as in some TSPC variants, would hand ym
to y while the clock is high and x low, when y is a dynamic high node, so that order shares charge
and was not used. The ym keeper is gated by d. It can overlap the x device for the few picoseconds
that x takes to fall after d rises in the transparent phase, which draws a little charge from the
precharged y. No miscount came from it in any run below.

fdiv is cell 3's output sampled by one more TSPC flop on the rising edge of q0 and driven by a two-fin
inverter. q3 settles three flop delays after a q0 edge and the next q0 edge is at least two input
cycles later, so the sample is always clean and the fdiv edge sits two flop delays after an input
edge at every ratio. Only its rising edge is used.

The divider has 160 transistors (cells of 38, 38, 38 and 33, the retiming flop 11, the fdiv inverter
2), against 129 in the merged TSPC design and 202 in the static design before it. Its input presents
the clock gates of cell 0's two flops: 6 fins of pmos_lvt and 8 fins of nmos_lvt, as before, so the
tapload block is unchanged.

With every clock low, each flop's state sits on its output node alone (qb0 to qb3, m0 to m3 and
fdivb) and every other node is driven. A deck finds an operating point once it sets those nine
nodes with `.ic` and starts its transient without `uic`. Without the `.ic` the operating point did
not converge at ff (a scratch `op` of the bench circuit with the input low): the state nodes are
held by leakage only, and gmin and source stepping failed. The whole loop decks still start with
`uic`.

## Ports

| Port | Direction | Function |
|---|---|---|
| in | in | divider clock from the p0 buffer tap, rail to rail, 2.0 to 10 GHz |
| p0, p1, p2, p3 | in | ratio is 16 + p, static while counting |
| fdiv | out | divided clock, rising edge retimed on cell 0 |
| vdd, vss | supply | |

## Bench

bench/divider.sp drives phase buffer 0 through an inverter from a 20 ps-edge pulse, and the buffer's
tap feeds the divider as in the top level. fdiv drives the gates of the pfd's set NAND and arm latch
(2 fins slvt pMOS, 3 fins slvt nMOS) and the lock window's input inverter. Each run is one transient
of 221 input cycles from an operating point, with the divider's input low and its state set by
`.ic` (q and m low in every cell, fdiv low), with the ratio stepped from 16 to 20 through 1 kΩ with 20 ps edges,
2N + 5 cycles at each N (16 more at N = 16 for the start). The period that holds a step is mixed,
so counting starts at the first fdiv edge after it (the second after the start), and every whole
period after that is rounded to input cycles and compared with N. A segment with no whole period
counts as a wrong count. There are two runs, at 2.0 GHz (below the slowest band at vl at any corner or crossing, 2.17 GHz
at ss) and at 10 GHz (above the fastest at vh). The low run was at 2.4 GHz until the crossings
showed bands 30 and 31 at 2.36 and 2.32 GHz at slow-cold.

| Figure | Meaning |
|---|---|
| wrong_counts | periods over both runs that differ from N, plus segments with no whole period |
| wrong_counts_low, wrong_counts_high | the same for each run |
| counts_made | whole periods compared |
| range_low_ghz, range_high_ghz | lowest and highest run frequency with no wrong count, 0 if none |
| delay_n16_ps, delay_n20_ps | input rising edge (at the divider's in) to fdiv rising edge, at 2.0 GHz |

The runs use trapezoidal integration at ngspice's default charge tolerance and the whole deck's
largest step of 4 ps. With a largest step of a twentieth of the period (25 ps at 2.0 GHz) the 2.0
GHz run stopped near the first input edge at ff and ss ("Timestep too small" at 40 and 80 ps,
naming node phase). Its cause was not traced further; at 4 ps the bench runs through at every
corner below. The bench once
needed gear and a charge tolerance of 1e-16 C from a start from rest (failure note "Divider bench:
timestep too small at ss"); neither is needed now.

The log also holds ngspice's `inventory` of the bench: 184 BSIM-CMG instances, the divider's 160 and 24
in the buffer, its driver and the fdiv load.

## Results

Schematic figures from `python3 -m tyrwake.block divider --corner CORNER` with the netlist of
c6064a5 and the bench of 175e8d6 (later commits changed only the netlist's comments), one core, for
the three corners and the four crossings
(for a crossing the same deck with its corner header changed, as `python3 -m tyrwake.crossings`
builds it; doc/crossings.md still holds the figures of the merged design).

| Figure | tt | ss | ff | slow-cold | fast-hot | ss devices, ff passives | ff devices, ss passives |
|---|---|---|---|---|---|---|---|
| wrong_counts | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| counts_made | 14 | 14 | 14 | 14 | 14 | 14 | 14 |
| range_low_ghz | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| range_high_ghz | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| delay_n16_ps | 40.3 | 52.3 | 31.6 | 46.4 | 39.3 | 52.3 | 31.6 |
| delay_n20_ps | 40.2 | 52.3 | 31.6 | 46.5 | 39.2 | 52.3 | 31.6 |
| CPU, s | 90 | 90 | 91 | 89 | 92 | 89 | 94 |

The delay does not depend on N, as the retiming intends. The data gates ahead of the flops did not
slow the divider: the merged design gave 43.3, 56.2, 34.3, 49.5 and 42.8 ps at tt, ss, ff, slow-cold
and fast-hot, with the bench then at gear and 1e-16 from rest. The CPU row is user and system time
of the whole bench. The merged design took 68 to 97 s under the old settings.

Not run: the doubled wire load (cwire = 0.3 fF), ratios above 20, and input frequencies between and
beyond the two runs, so the range printed is the tested one, not the divider's limit.
