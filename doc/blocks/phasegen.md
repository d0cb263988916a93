# phasegen

phasegen turns the 500 MHz input into the 250 MHz reference and the four canceller slots. Two TSPC
flops form a Johnson pair: A toggles on every rising edge of clk500 and B copies A on every falling
edge, so the state steps through AB = 10, 11, 01, 00 with exactly one bit changing at each edge of
clk500. Each slot is a NAND4 of one state and its copy delayed through four stacked inverters, so a
slot closes as soon as the state leaves it and opens only after the delay, which gives the
non-overlap without decoding two edges that arrive together. S1 is the state A = 1, B = 0, which
starts at the rising edge of clk500 that also starts the reference cycle. Each slot and its
complement leave through three-fin inverters towards the canceller.

ref is taken from the NAND4 that opens S1 (node n1), so the non-overlap delay is common to the slot
and the reference and drops out of t_pre. n1 falls when S1 opens and drives an RC of 31 kOhm and
8 fF into an inverter with four pull-up fins against a stacked pair of one-fin pull-downs, then two
more inverters to ref. We use the falling edge of the RC into a high threshold because the
threshold moves against the RC's own spread: at ss the slow passives lengthen the RC and the
threshold, crossed from above, is reached sooner. The first cut used the rising edge of an RC from A
into a plain inverter and spread 116 ps over the corners (176 ps at ff, under the floor). This one
spreads 81 ps.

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
"Decks stop at ff with trouble with node clk500"). The block has 134 transistors, one resistor and
twelve capacitors besides its wires.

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
| t_pre, S1 opening to ref rising | 180 to 300 ps | |
| t_pre - t_win | at least 50 ps | up and dn start inside S1 |
| t_pre + t_win + reset | at most 950 ps and within slot1_ps | up and dn end inside S1 |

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
| t_pre_ps | 248.4 | 279.5 | 198.6 |
| slot1_ps | 888.2 | 806.1 | 924.7 |
| slot2_ps | 933.3 | 905.2 | 951.0 |
| slot3_ps | 908.3 | 871.4 | 931.6 |
| slot4_ps | 903.7 | 861.4 | 929.8 |
| nonoverlap_ps | 71.6 | 99.8 | 54.9 |
| slot_skew_ps | 25.6 | 44.5 | 14.4 |
| slot_asymmetry_ps | 29.7 | 43.8 | 21.2 |
| ref_period_ps | 4000.0 | 4000.0 | 4000.0 |
| cancel_on_delay_ps (S2 start to cancel_on rising) | 61.0 | 90.7 | 41.1 |
| cancel_off_delay_ps (cancel_req falling to cancel_on falling) | 34.6 | 53.9 | 22.9 |
| CPU, s | 51 | 47 | 45 |

Every run was `python3 -m tyrwake.block phasegen --corner CORNER`. With t_win from the lockwin
bench (135.6, 188.3 and 96.9 ps) and the pfd's largest reset of 80 ps, t_pre - t_win is 112.8,
91.2 and 101.7 ps and t_pre + t_win + reset is 464, 548 and 376 ps at tt, ss and ff.

S1 is the shortest slot because its NAND4 also drives the ref RC, which slows the edge that opens
it. At ss it still lasts 806 ps, and the pump's activity ends 548 ps after it opens. S2 is the
longest because B rises later after its clock edge than A falls. The canceller's hand-overs in S2
and S4 are meant to cancel at 250 MHz, and a mismatch of 30 ps costs it little (the canceller note
has a run with S4 shortened by 30 ps). slot_skew_ps grew from about 5 ps with the line loads,
since each complement inverter now drives its own line. The canceller uses only the complements,
so the skew does not reach it.

At ff the bench was also run from eight clock start times (0.5 to 1.459 ns in steps of 137 ps) and
all eight reached their end. The first design stopped in this bench at 4.622 ns, like the whole deck.

## Crossings

The same bench with its corner header changed, all schematic and all run through at the 4 ps step:

| Case | Models, supply, temperature | R, C scale | t_pre_ps | slot1_ps | nonoverlap_ps |
|---|---|---|---|---|---|
| slow-cold | ss, 0.665 V, -40 °C | 1.15, 1.10 | 336.8 | 835.3 | 84.6 |
| fast-hot | ff, 0.665 V, 125 °C | 0.85, 0.90 | 178.5 | 889.7 | 71.7 |
| slow devices, fast passives | ss, 0.665 V, 125 °C | 0.85, 0.90 | 161.6 | 790.3 | 78.5 |
| fast devices, slow passives | ff, 0.735 V, -40 °C | 1.15, 1.10 | 296.2 | 926.3 | 57.6 |

t_pre leaves the 180 to 300 ps range in three of the four. Slow-cold is the slowest case of all,
since these FinFETs at 0.665 V are slower cold than hot, and when the passives move against the
devices the threshold no longer offsets the RC. The lock window's t_win comes from an RC of the
same kind, so t_pre - t_win should hold up better than t_pre alone, but t_win was not measured at
these crossings and the timing conditions above are not shown there.

Not run: the doubled wire load (cwire = 0.3 fF) and mismatch. A hand estimate puts the shift of
t_pre from the 15 mV offset of the threshold inverter's devices at 10 to 20 ps.
