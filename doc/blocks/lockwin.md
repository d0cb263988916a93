# lockwin

lockwin tells the logic whether the loop's phase error is small enough for the canceller. It samples
up with a TSPC flop clocked t_win after ref and dn with a second flop clocked t_win after fdiv. An
output of the pfd that is still high t_win after its own edge means the phase error exceeds t_win -
reset, with ref leading for up and fdiv leading for dn, so the window is two-sided whichever input
leads. A NAND of the two inverted samples is registered by a third flop on the falling edge of ref,
so in_window changes once each reference cycle, 2 ns away from the rising edge on which the logic
samples it. Each t_win delay is a windelay cell (ip/windelay.sp), an inverter, an RC of 10 kOhm and
6 fF, and three inverters, the last of two fins for the flop's three clock gates. phasegen takes ref
through two more copies of the same cell, so that its t_pre follows t_win at every corner (phasegen
block note). The block has 55 devices (16 of them in its two cells), two resistors and two
capacitors.

In the two sampling flops the evaluate stack has its clocked device next to the sampled node (fuy,
fdy) and the data device at vss, so the stack's inner node (fuz, fdz) sits at vss whenever the
stage before is high, and a keeper (one high-Vt fin, gated by the flop's output uq or dq) restores
the sampled node while it should stay high. The keeper is strong for a keeper: with both ends at
mid-rail it passes 12.4 µA at ss and 34.4 µA at ff against 23.3 and 54.7 µA through the two-device
evaluate stack (53 and 63 %; one operating point each, the lock window bench's corner headers), and
one high-Vt fin is the least the kit has. A flop that enters the window therefore discharges its
sampled node against it; the window edges below moved by one or two 3 ps steps with it. A weaker
keeper (a second fin in series would leave a node that floats while the output is high) or a wider
stack was not tried. With the data device on top, as first drawn, the inner node
rode up a threshold under the sampled node between edges and fell with it in under a picosecond at
every sampling edge in lock, and at ff the loop decks stopped there at ngspice's default charge
tolerance (failure note "Settling deck at ff at the default charge tolerance"). The output flop
keeps the first order: its input nw is static and settled 2 ns before its edge, and no trace
stopped in it.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref | in | reference from phasegen |
| fdiv | in | divider output |
| up, dn | in | pfd outputs |
| in_window | out | high while the phase error is inside the window, registered on the falling edge of ref |
| vdd, vss | supply | |

## Measured figures

Bench bench/lockwin.sp, schematic, with the real pfd, ref and fdiv at 250 MHz through inverters with
20 ps source edges and the pfd outputs loaded as in the pfd bench. Each run starts with `uic` at one
fdiv offset and reads in_window after the third cycle. A coarse pass at -1000, -300, 0, +300 and
+1000 ps checks that in_window is high only near zero, then each edge is bisected in six steps between
0 and 200 ps of offset, so each edge is known to about 3 ps. Negative offsets are fdiv early. t_win_ps
is the delay from ref to the clock of the up flop. The window is narrower than t_win - reset because
up and dn start a pfd delay after their input edges and the sampling flop needs setup time.

The tt, ss and ff columns come from `python3 -m tyrwake.block lockwin --corner CORNER` with the
sampling flops as drawn now (clocked device next to the sampled node, keeper), the static-latch pfd
and the delay cells as a subcircuit; CPU by `/usr/bin/time`, one run alone on a core. The columns
before the flops' change (same bench, first stack order) are beside them. The four crossings are in
doc/crossings.md (`python3 -m tyrwake.crossings`).

| Figure | tt | ss | ff | tt, first order | ss, first order | ff, first order |
|---|---|---|---|---|---|---|
| t_win_ps | 135.7 | 188.6 | 96.9 | 135.7 | 188.7 | 96.9 |
| window_early_ps | -42.2 | -60.9 | -23.4 | -42.2 | -67.2 | -23.4 |
| window_late_ps | 45.3 | 67.2 | 26.6 | 48.4 | 70.3 | 26.6 |
| in_window at -1000 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| in_window at -300 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| in_window at 0 | 1 | 1 | 1 | 1 | 1 | 1 |
| in_window at +300 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| in_window at +1000 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| CPU of the run (s) | 190 | 186 | 214 | 170 | 160 | 166 |

Each edge is known to about 3 ps, so the windows moved by one or two bisection steps at ss and one
at tt, narrower: the sampled node now shares its charge with the inner node when the clock rises.

How far the sampled node falls when it should stay high was read in 13 ns runs of this bench's
circuit outside the bench (2 ps step, chgtol 1e-18, ss and ff), with fdiv at zero offset for two
cycles and 300 ps early in the third (and 300 ps late for the up flop), the worst case, since the
inner node then starts the sampling edge at vss:

| | ss, now | ss, first order | ff, now | ff, first order |
|---|---|---|---|---|
| lowest fdy after the edge (V) | 0.457 | 0.547 | 0.477 | 0.570 |
| fdy at 10.8 ns, 1.4 to 1.5 ns after the edge (V) | 0.665 | 0.549 | 0.735 | 0.571 |
| dq at 10.8 ns (mV) | 0.01 | 0.26 | 0.00 | 0.00 |
| lowest fuy after the edge, up flop (V) | 0.457 | 0.547 | 0.478 | 0.570 |
| in_window after the cycle | 0 | 0 | 0 | 0 |

The new order falls further at the edge (the inner node's share) and the keeper brings the node
back to the rail within the clock's high time; the first order stayed 116 to 164 mV down for
the whole high time, held by nothing. With the same offset in all three cycles the node fell to
0.611 V at ss and 0.690 V at ff, against 0.651 and 0.721 V.

The bench sets a charge tolerance of 1e-18, as the pfd bench does, because every node charge here is
far below ngspice's default of 10 fC, which leaves the step to its largest value. Without it the ff
run stopped in one of its bisection runs at 3.54 ns (failure note "lockwin: transient stops at ff").

Not run: the doubled wire load (cwire = 0.3 fF).

## Timing budget with phasegen and pfd

In lock every pump pulse must fall inside S1. With ref reaching the pfd t_pre after S1 opens, that
needs t_pre - t_win >= 50 ps and t_pre + t_win + reset <= 950 ps at every corner ("tyrwake
architecture", section Canceller). Here t_win is the sampling delay above, which is conservative,
since the window is narrower than t_win by the pfd's delay and reset.

phasegen makes t_pre from two copies of this block's delay cell, so t_pre - t_win is one more
t_win and the budget is about 3·t_win + reset. The phasegen bench carries this block and the pfd
on its ref and gives all three in one run (`python3 -m tyrwake.block phasegen --corner CORNER`):

| Corner | t_win, lockwin bench (ps) | t_win, phasegen bench (ps) | reset (ps) | t_pre (ps) | t_pre - t_win (ps) | t_pre + t_win + reset (ps) | S1 (ps) |
|---|---|---|---|---|---|---|---|
| tt | 135.7 | 147.2 | 56.5 | 306.2 | 159.0 | 509.9 | 910.6 |
| ss | 188.7 | 209.9 | 73.2 | 433.0 | 223.1 | 716.1 | 873.3 |
| ff | 96.9 | 102.7 | 46.1 | 216.0 | 113.3 | 364.8 | 933.5 |

Both rules hold at tt, ss and ff, and at the four crossings (phasegen block note). t_win is about
10 % longer in the phasegen bench, whose ref is the heavier line of the loop decks. We kept t_win
as it is. Bringing it under 130 ps at ss would leave a window of about 10 ps each way, because the
pfd's delay and reset alone take about 120 ps of t_win there.
