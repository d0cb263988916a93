# lockwin

lockwin tells the logic whether the loop's phase error is small enough for the canceller. It samples
up with a TSPC flop clocked t_win after ref and dn with a second flop clocked t_win after fdiv. An
output of the pfd that is still high t_win after its own edge means the phase error exceeds
t_win - reset, with ref leading for up and fdiv leading for dn, so the window is two-sided whichever
input leads. A NAND of the two inverted samples is registered by a third flop on the falling edge of
ref, so in_window changes once each reference cycle, 2 ns away from the rising edge on which the logic
samples it. Each t_win delay is an inverter, an RC of 10 kOhm and 6 fF, and three inverters. The block
has 53 devices, two resistors and two capacitors.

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
is the delay from ref to the clock of the up flop.

| Figure | tt | ss | ff |
|---|---|---|---|
| t_win_ps | 135.6 | 188.3 | 96.9 |
| window_early_ps | -45.3 | -70.3 | -26.6 |
| window_late_ps | 48.4 | 73.4 | 29.7 |

Every run was `python3 -m tyrwake.block lockwin --corner CORNER`. The tt run was made before the
bench gained its 1 TOhm node shunt (see the failure note on the ff transient), ss and ff with it. The
window is narrower than t_win - reset because up and dn start a pfd delay after their input edges and
the sampling flop needs setup time.

## Timing budget with phasegen and pfd

The canceller needs t_pre - t_win >= 50 ps and t_pre + t_win + reset <= 950 ps at every corner, with
t_pre from the phasegen bench and the reset delay from the pfd bench.

| Corner | t_pre - t_win (ps) | t_pre + t_win + reset (ps) |
|---|---|---|
| tt | 98.3 | 424.3 |
| ss | 104.0 | 554.5 |
| ff | 79.3 | 316.0 |

Not run: the slow-cold and fast-hot checks at 0.665 V, the passives spread against the transistors, and the doubled wire load (cwire = 0.3 fF).
