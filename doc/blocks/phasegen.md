# phasegen

phasegen turns the 500 MHz input into the 250 MHz reference and the four canceller slots. Two TSPC
flops form a Johnson pair: A toggles on every rising edge of clk500 and B copies A on every falling
edge, so the state steps through AB = 10, 11, 01, 00 with exactly one bit changing at each edge of
clk500. Each slot is a NAND4 of one state and its copy delayed through four stacked inverters, so a slot
closes as soon as the state leaves it and opens only after the delay, which gives the non-overlap
without decoding two edges that arrive together. S1 is the state A = 1, B = 0, which starts at the
rising edge of clk500 that also starts the reference cycle. Each slot and its complement leave through
three-fin inverters towards the canceller switches.

ref is A delayed through an RC of 40 kOhm and 8 fF and two inverters, so the PFD's ref rises t_pre
after S1 opens. The RC sets most of t_pre, less the delay through which S1 opens. cancel_req is registered by a
TSPC flop clocked on the rising edge of S2, so cancel_on and cancel_onb change only at the start of S2.
The block has 127 devices, one resistor and one capacitor.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk500 | in | 500 MHz input clock |
| cancel_req | in | canceller request from the logic, a level |
| ref | out | 250 MHz reference to pfd, lockwin, wincomp and the logic |
| s1..s4, s1b..s4b | out | canceller slots and their complements, one 1 ns slot each per reference cycle |
| cancel_on, cancel_onb | out | cancel_req retimed to the opening of S2 |
| vdd, vss | supply | |

## Measured figures

Bench bench/phasegen.sp, schematic, with clk500 through an inverter with 20 ps source edges, ref loaded
by the real pfd and lockwin, and each slot, complement and cancel output loaded by four fins of switch
gate. Edges are taken at vdd/2 in the third reference cycle. Slot widths and gaps are for the true
outputs, and slot_skew_ps is the largest offset between S1 or S2 and its complement.

| Figure | tt | ss | ff |
|---|---|---|---|
| t_pre_ps | 233.8 | 292.3 | 176.3 |
| slot1_ps | 909.2 | 869.2 | 933.5 |
| slot2_ps | 940.5 | 916.4 | 955.7 |
| slot3_ps | 907.8 | 870.3 | 931.4 |
| slot4_ps | 908.4 | 868.5 | 933.3 |
| nonoverlap_ps | 78.4 | 110.3 | 58.1 |
| slot_skew_ps | 5.1 | 7.3 | 3.6 |
| ref_period_ps | 4000.0 | 4000.0 | 4000.0 |
| cancel_on_delay_ps (S2 start to cancel_on rising) | 14.9 | 19.9 | 11.3 |
| cancel_off_delay_ps (S2 start to cancel_on falling) | 26.8 | 37.4 | 19.7 |

Every run was `python3 -m tyrwake.block phasegen --corner CORNER`. The tt run was made with an
earlier copy of the bench that differed only in where the measurements start, and it printed a wrong
slot2_ps and nonoverlap_ps; the tt values above were worked out from the edge times that run printed
(S2 from 11.632 ns to 12.572 ns, gaps 78, 85, 84 and 87 ps).

## Notes

t_pre at ff is 176 ps, 4 ps under the 180 ps floor, while ss sits at 292 ps, 8 ps under its ceiling.
The spread of t_pre over the corners (116 ps) is only just inside the 120 ps the range allows, so moving
the RC alone leaves under 1 ps of margin at each end. The canceller's own conditions still hold at ff
(see the timing budget in the lockwin document), but the floor is not met, and the ref path needs a
delay that spreads less over the corners.

The gap between slots is 78 to 87 ps at tt, 58 ps at ff and 110 ps at ss, wider than the 50 ps aimed
at, and S2 is about 30 ps longer than the other slots because B rises later after its clock edge than
A falls. Every slot stays above 860 ps. The flops are dynamic, so the bench starts with `uic` (see the
failure note on the pfd operating point).

Not run: the slow-cold and fast-hot checks at 0.665 V, the passives spread against the transistors, and the doubled wire load (cwire = 0.3 fF).
