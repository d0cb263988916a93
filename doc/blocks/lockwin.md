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

The tt, ss and ff columns come from `python3 -m tyrwake.block lockwin --corner CORNER`, with the static-latch pfd. The crossings ran the same deck with the ss or ff models and passives at 0.665 V, at -40 C (slow-cold) and 125 C (fast-hot).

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
| CPU of the run (s) | not taken | not taken | 233 |

The bench sets a charge tolerance of 1e-18, as the pfd bench does, because every node charge here is
far below ngspice's default of 10 fC, which leaves the step to its largest value. Without it the ff
run stopped in one of its bisection runs at 3.54 ns (failure note "lockwin: transient stops at ff").

Not run: slow-cold, fast-hot, the doubled wire load (cwire = 0.3 fF).

## Timing budget with phasegen and pfd

In lock every pump pulse must fall inside S1. With ref reaching the pfd t_pre after S1 opens, that
needs t_pre - t_win >= 50 ps and t_pre + t_win + reset <= 950 ps at every corner ("tyrwake
architecture", section Canceller). Here t_win is the sampling delay above, which is conservative,
since the window is narrower than t_win by the pfd's delay and reset.

| Corner | t_win (ps) | reset (ps) | t_pre (ps) | t_pre - t_win (ps) | t_pre + t_win + reset (ps) | t_pre this t_win allows (ps) |
|---|---|---|---|---|---|---|
| tt | 135.8 | 54.9 | 248.4 | 112.6 | 439.1 | 186 to 759 |
| ss | 188.7 | 72.3 | 279.5 | 90.8 | 540.5 | 239 to 689 |
| ff | 97.0 | 44.2 | 198.6 | 101.6 | 339.8 | 147 to 809 |

t_pre is from phasegen's bench and reset from the pfd's, as their block notes give them at this revision. Both rules hold at tt, ss and ff with room to spare. The last column is the range of t_pre that this lock window leaves phasegen at each corner. At ss it starts above 180 ps, so a t_pre at the bottom of its range would break the first rule there. We kept t_win as it is. Bringing it under 130 ps at ss would leave a window of about 10 ps each way, because the pfd's delay and reset alone take about 120 ps of t_win there, and phasegen's t_pre tracks t_win over the corners anyway, since both are RC delays into inverters.
