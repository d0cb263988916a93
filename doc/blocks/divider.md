# divider

The divider counts the p0 buffer tap down to fdiv for the phase detector. It is a chain of four 2/3
cells in the modulus-control arrangement, so the ratio is 16 + p with p = p3..p0 binary. Cell 0 runs
on the divider input and each later cell on the rising edge of the cell before it. A cell divides by
2 until the mod signal from the cell behind it arrives while its own p bit is set, and then divides
by 3 once. Cell 3 has no cell behind it, so its mod flop samples its own output alone, and the mod
pulse starts there once per output cycle and travels back up the chain.

Each cell holds two positive-edge TSPC flops with the cell logic merged into their first stage. For
cell i, with q its output and m its mod signal:

| Flop | Next state | First stage computes |
|---|---|---|
| divide | q = not (q or (m and p)) | x = q or (m and p), from qb, mb and pb |
| mod | m = m(i+1) and q | x = not (m(i+1) and q) |

The flop's output node holds the complement of its state (qb, mb), and an inverter gives q and m.
q clocks the next cell, and m goes to the mod flop of the cell ahead. A static inverter per cell
makes pb from p. m is high for exactly one clock cycle of its cell, the one after its output was high.

A TSPC flop has a precharged middle stage (y) and an output stage that pulls down through a stack of
the clock and y. At a rising clock edge where y must fall, the clock device turns on while y is
still high, so the output dips until y has discharged. At equal sizing that dip was as deep as the
supply and clocked the next cell twice (see the failure note on dynamic flip-flops). Here the middle
stage evaluates through three fins over a one-fin precharge, and the output stage pulls down
through a one-fin stack under a two-fin pull-up, so y falls long before the output can lose much
charge. The longest hold is under 3.6 ns (a clock phase of cell 3 at 2.0 GHz), on nodes of about
0.5 fF, where leakage moves a node by well under 40 mV even with lvt at 125 °C. Cells 0 and 1 use lvt
and cells 2 and 3 rvt, which leaks about a sixth as much, so no keeper is needed.

fdiv is cell 3's output sampled by one more TSPC flop on the rising edge of q0 and driven by a two-fin
inverter. q3 settles three flop delays after a q0 edge and the next q0 edge is at least two input
cycles later, so the sample is always clean and the fdiv edge sits two flop delays after an input
edge at every ratio. Only its rising edge is used.

The divider has 129 transistors (cells of 30, 30, 30 and 28, the retiming flop 9, the fdiv inverter
2), against 202 in the static design it replaces. Its input presents the clock gates of cell 0's
two flops: 6 fins of pmos_lvt and 8 fins of nmos_lvt. The tapload block must present the same load on
the seven taps that do not feed the divider.

The flops' dynamic nodes are not driven at DC, so a deck holding the divider has no reliable
operating point (`op` converged at tt and ss and failed at ff). The bench starts from rest with `uic`.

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
of 221 input cycles from rest, with the ratio stepped from 16 to 20 through 1 kΩ with 20 ps edges,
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

The log also holds ngspice's `inventory` of the bench: 153 BSIM-CMG instances, the divider's 129 and 24
in the buffer, its driver and the fdiv load.

## Results

Schematic figures. The tt, ss and ff columns come from `python3 -m tyrwake.block divider --corner
CORNER`, and the four crossings from `python3 -m tyrwake.crossings` (doc/crossings.md), the same deck
with its corner header changed.

| Figure | tt | ss | ff | slow-cold | fast-hot | ss devices, ff passives | ff devices, ss passives |
|---|---|---|---|---|---|---|---|
| wrong_counts | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| counts_made | 14 | 14 | 14 | 14 | 14 | 14 | 14 |
| range_low_ghz | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| range_high_ghz | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| delay_n16_ps | 43.3 | 56.2 | 34.3 | 49.5 | 42.8 | 56.2 | 34.3 |
| delay_n20_ps | 43.3 | 56.2 | 34.2 | 49.5 | 42.7 | 56.2 | 34.2 |
| CPU, s | 91 | 74 | 94 | 79 | 79 | 68 | 97 |

The delay does not depend on N, as the retiming intends. The CPU column is for the whole bench on one
core of a shared machine.

Not run: the doubled wire load (cwire = 0.3 fF), ratios
above 20, and input frequencies between and beyond the two runs, so the range printed is the
tested one, not the divider's limit.
