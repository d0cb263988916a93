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
block note). The block has 53 devices (16 of them in its two cells), two resistors and two
capacitors.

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

The tt, ss and ff columns come from `python3 -m tyrwake.block lockwin --corner CORNER`, with the static-latch pfd and the delay cells as a subcircuit, which gave the same figures as the inline cells before. The four crossings are in doc/crossings.md (`python3 -m tyrwake.crossings`): t_win 189.7, 111.5, 157.0 and 125.8 ps at slow-cold, fast-hot, ss devices with fast passives and ff devices with slow passives, with in_window right at all five offsets in each.

| Figure | tt | ss | ff |
|---|---|---|---|
| t_win_ps | 135.7 | 188.7 | 96.9 |
| window_early_ps | -42.2 | -67.2 | -23.4 |
| window_late_ps | 48.4 | 70.3 | 26.6 |
| in_window at -1000 ps | 0 | 0 | 0 |
| in_window at -300 ps | 0 | 0 | 0 |
| in_window at 0 | 1 | 1 | 1 |
| in_window at +300 ps | 0 | 0 | 0 |
| in_window at +1000 ps | 0 | 0 | 0 |
| CPU of the run (s) | 170 | 160 | 166 |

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
