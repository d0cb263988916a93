# phasegen

phasegen turns the 500 MHz input into the 250 MHz reference and the four canceller slots. Two TSPC
flops form a Johnson pair: A toggles on every rising edge of clk500 and B copies A on every falling
edge, so the state steps through AB = 10, 11, 01, 00 with exactly one bit changing at each edge of
clk500. Each slot is a NAND4 of one state and its copy delayed through four stacked inverters, so a
slot closes as soon as the state leaves it and opens only after the delay, which gives the
non-overlap without decoding two edges that arrive together. S1 is the state A = 1, B = 0, which
starts at the rising edge of clk500 that also starts the reference cycle. Each slot and its
complement leave through three-fin inverters towards the canceller.

ref is s1 taken through two copies of the lock window's own delay cell (windelay, ip/windelay.sp)
and then an inverter of two fins and one of four. Each copy drives the same load as the cell drives
in lockwin, two pMOS and four nMOS gate fins: the first drives the second cell's input and two gate
dummies, the second drives the two-fin inverter and one dummy. So t_pre, from S1 opening to ref
rising, is twice t_win plus the two inverters, and t_pre - t_win is t_win plus those inverters
whatever the passives do against the devices. The lock window's clock is taken on the same rising
edge of ref, so every copy sees the same edge. S1 and ref share the non-overlap delay, which drops
out of t_pre.

The first two designs drove an RC into an inverter, the second from the NAND4 that opens S1 and
falling into a high threshold that moved against the RC's own spread. Its t_pre was nearly all RC,
while t_win is mostly device delay, so with ss devices and ff passives t_pre - t_win fell to 4.5 ps
(failure note "Lock window and reference delay part at the crossings"). Its block target of 180 to
300 ps for t_pre is struck. The two rules in the timing table below are what the canceller needs,
and they bind.

The loop decks start from initial voltages with uic. From zero volts the Johnson pair gives a
first S1 of under 200 ps at about 2.6 ns, which the old RC filtered and the two delay cells pass on
as a runt ref edge, so bench/pll.sp and bench/loop.sp start phasegen in S2 with the reference chain
at rest (failure note "phasegen: runt reference edge at the start of the loop decks").

cancel_req is registered by a TSPC flop clocked on the rising edge of S2, and the flop's output is
gated by cancel_req itself in a NAND2 that drives cancel_onb. So cancel_on rises only at the start
of S2, but falls as soon as cancel_req falls, which gives the logic's loss of lock an immediate
bypass. The gate also holds the canceller in bypass whatever state the flop powers up in. Without it
the flop came up set in the loop decks, the canceller ran its first cycle with pump_out isolated and
dumped the held charge onto vctrl at the first hand-over (failure note "Start-up state of the loop
decks").

Every slot and mode output carries 2 fF for its line to the canceller and ref carries 5 fF for its
line to the pfd, lockwin, wincomp and the logic. Without them the last inverter of a slot pair turns
over in 1.5 ps at ff, overshoots the rails by 45 mV and the transient stops there (failure note
"Decks stop at ff with trouble with node clk500"). The block has 150 transistors (16 of them in its two
windelay cells), two resistors and thirteen capacitors besides its wires.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk500 | in | 500 MHz input clock |
| cancel_req | in | canceller request from the logic, a level |
| ref | out | 250 MHz reference to pfd, lockwin, wincomp and the logic |
| s1..s4, s1b..s4b | out | canceller slots and their complements, one 1 ns slot each per reference cycle |
| cancel_on, cancel_onb | out | cancel_req retimed to the opening of S2 |
| vdd, vss | supply | |

## Timing

| Quantity | Required | Why |
|---|---|---|
| t_pre - t_win | at least 50 ps | up and dn start inside S1 |
| t_pre + t_win + reset | at most 950 ps and within slot1_ps | up and dn end inside S1 |

t_pre is from S1 opening to ref rising, t_win from ref rising to the lock window's up clock and
reset is the pfd's reset delay ("tyrwake architecture", section Canceller). With this design the
second row is about 3·t_win + reset.

## Measured figures

Bench bench/phasegen.sp, schematic. clk500 is driven as the loop decks drive it, a pulse with 20 ps
edges behind 1 kOhm, and the transient runs at their 4 ps largest step. ref drives the real pfd and
lockwin, the pfd outputs drive 16 fins of slvt gate each (the pump's steering devices), in_window
drives an inverter and 2 fF, and the slots and mode outputs drive the real canceller. Edges are
taken at vdd/2 in the third reference cycle. Slot widths and gaps are for the true outputs.
slot_skew_ps is the largest offset between S1 or S2 and its complement, and slot_asymmetry_ps is S2's
width less S4's, the two slots of the canceller's hand-overs.

| Figure | tt | ss | ff |
|---|---|---|---|
| t_pre_ps (S1 opening to ref rising) | 306.2 | 433.0 | 216.0 |
| t_win_ps (ref rising to lockwin's up clock) | 147.2 | 209.9 | 102.7 |
| reset_delay_ps (pfd, the shorter of up and dn) | 56.5 | 73.2 | 46.1 |
| t_pre_less_win_ps (t_pre - t_win) | 159.0 | 223.1 | 113.3 |
| pump_end_ps (t_pre + t_win + reset) | 509.9 | 716.1 | 364.8 |
| s1_spare_ps (slot1_ps - pump_end_ps) | 400.7 | 157.3 | 568.7 |
| slot1_ps | 910.6 | 873.3 | 933.5 |
| slot2_ps | 933.4 | 905.3 | 951.0 |
| slot3_ps | 908.3 | 871.4 | 931.6 |
| slot4_ps | 903.6 | 861.4 | 929.8 |
| nonoverlap_ps | 81.5 | 115.1 | 60.0 |
| slot_skew_ps | 18.5 | 29.2 | 11.7 |
| slot_asymmetry_ps | 29.7 | 43.9 | 21.2 |
| ref_period_ps | 4000.0 | 4000.0 | 4000.0 |
| cancel_on_delay_ps (S2 start to cancel_on rising) | 61.0 | 90.7 | 41.0 |
| cancel_off_delay_ps (cancel_req falling to cancel_on falling) | 34.6 | 53.9 | 22.9 |
| CPU, s | 28 | 33 | 26 |

Every run was `python3 -m tyrwake.block phasegen --corner CORNER`. The bench carries the real lockwin
and pfd on ref, so t_win and the reset are taken in the same run, on the same ref edge as t_pre.
fdiv is far from ref in the bench, so the shorter of up and dn is the reset alone (56.5 ps at tt
against the pfd bench's 54.9 ps). t_win here is about 10 ps longer than in the lockwin
bench (147.2 against 135.7 ps at tt), whose ref is a lighter line from a two-fin inverter, and
t_pre - t_win exceeds t_win by the two output inverters, 11.8 ps at tt.

Both rules hold at every corner. The tightest is ss, where the pump's activity ends 716.1 ps after
S1 opens and S1 lasts 873.3 ps, which leaves 157.3 ps. S2 is the longest slot because B rises
later after its clock edge than A falls. The canceller's hand-overs in S2 and S4 are meant to
cancel at 250 MHz, and a mismatch of 30 ps costs it little (the canceller note has a run with S4
shortened by 30 ps). slot_skew_ps grew from about 5 ps with the line loads, since each complement
inverter drives its own line. The canceller uses only the complements, so the skew does not reach
it.

At ff the bench of the first design was also run from eight clock start times (0.5 to 1.459 ns in
steps of 137 ps) and all eight reached their end. That run was not repeated with the present
reference delay.

## Crossings

The same bench with its corner header changed, all schematic and all run through at the 4 ps step,
from `python3 -m tyrwake.crossings` (doc/crossings.md):

| Case | Models, supply, temperature | R, C scale | t_pre_ps | t_win_ps | t_pre_less_win_ps | pump_end_ps | slot1_ps | s1_spare_ps | nonoverlap_ps |
|---|---|---|---|---|---|---|---|---|---|
| slow-cold | ss, 0.665 V, -40 °C | 1.15, 1.10 | 426.3 | 208.0 | 218.3 | 696.1 | 892.2 | 196.1 | 97.8 |
| fast-hot | ff, 0.665 V, 125 °C | 0.85, 0.90 | 253.7 | 120.8 | 132.9 | 432.0 | 909.3 | 477.3 | 83.0 |
| slow devices, fast passives | ss, 0.665 V, 125 °C | 0.85, 0.90 | 363.1 | 174.6 | 188.5 | 611.0 | 874.2 | 263.2 | 114.3 |
| fast devices, slow passives | ff, 0.735 V, -40 °C | 1.15, 1.10 | 276.6 | 132.3 | 144.3 | 455.0 | 933.2 | 478.2 | 60.3 |

Both rules hold at all four. t_pre - t_win is 132.9 ps at its least (fast-hot), where the first
design gave 4.5 ps with ss devices and ff passives, and the pump's activity ends at most 696.1 ps
after S1 opens (slow-cold), 196.1 ps before S1 closes.

Not run: the doubled wire load (cwire = 0.3 fF) and mismatch. With ref through eight inverters and
two RCs, the 15 mV threshold offsets of the two cells move t_pre by a few picoseconds, and a
mismatch between the two cells and the lock window's own cell moves t_pre - t_win by as much; this
is an estimate, not a run.
