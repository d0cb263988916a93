# canceller

The canceller keeps the pump's pulses and their glitches off vctrl and hands each cycle's net
charge to the filter once, late in the cycle. It has three equal 50 fF capacitors. A and C sit on
pump_out and form the held pair, and B sits on vctrl. One transmission gate joins pump_out to
vctrl. It is closed all the time in bypass (cancel_on low) and only during S4 when the canceller
is on. In lock every pump pulse falls inside S1, so it lands on the pair (100 fF) while vctrl is
isolated and carried by B. In S4 the pair and pump_out are joined to vctrl, and vctrl sees one
small step per cycle.

We chose this arrangement over the one first planned in "tyrwake architecture", section Canceller,
which joined C1 and C2 in anti-parallel in S3. That join discharges the capacitors every cycle, so
the filter would recharge them (about 17.5 fC a cycle). The arrangement of "Reference spur
suppression in the Integer-N frequency synthesizers by reducing periodic ripples amplitude on the
VCO control voltage" (Section 2.1, equation 8) returns vctrl to its pre-pump voltage, which opens
the loop. Here no capacitor ever leaves the neighbourhood of vctrl, and
nothing is reset, so charge is only moved, never lost. The share g_c of the net pump charge that
reaches C1 and vctrl is therefore close to 1 by construction. What the pair does hold back at the
end of each S4 is handed over in later cycles. After one S4 the pair keeps about
Cpair/(Cpair + CB) of the step that has not yet flowed into C1 through R, which adds a small lag
on top of the 3 ns hold that the loop model has to carry.

The switch has half-size dummies on both sides, gated by the complementary signal, so most of its
channel charge is taken back when it opens. Whatever is left is moved back and forth every cycle
and gives no net charge, because the same channel charge is drawn when the switch closes again.
The gate drive comes from a NAND of s4b and cancel_on (nMOS gate) and a NOR of s4 and cancel_onb
(pMOS gate), so both edges come from gates of matched delay. s1, s2 and s3 are not used and are
kept for the fixed interface. The mode itself is changed only at the start of S2 by phasegen.

## Switch table

| Plate or switch | Bypass | On, S1 | On, S2 | On, S3 | On, S4 |
|---|---|---|---|---|---|
| A top | pump_out, joined to vctrl | pump_out (held) | pump_out (held) | pump_out (held) | pump_out, joined to vctrl |
| C top | pump_out, joined to vctrl | pump_out (held) | pump_out (held) | pump_out (held) | pump_out, joined to vctrl |
| B top | vctrl | vctrl | vctrl | vctrl | vctrl |
| A, B, C bottom | vss | vss | vss | vss | vss |
| pump_out to vctrl gate | closed | open | open | open | closed |

In bypass all three capacitors are on vctrl, A and C through the gate, so they make up the
filter's C2 = 0.15 pF.

## Ports

| Port | Direction | Function |
|---|---|---|
| pump_out | inout | pump output and top plates of A and C |
| vctrl | inout | filter input and top plate of B |
| s1, s1b, s2, s2b, s3, s3b | in | slot signals, not used |
| s4, s4b | in | last slot of the reference cycle, joins the pair to vctrl |
| cancel_on, cancel_onb | in | canceller on when high (and its complement) |
| vdd, vss | supply | |

The block has 14 transistors (8 in the gate drive, the two-device gate and four dummies) and three
capacitors.

## Bench

bench/canceller.sp runs the real pump (code 28), canceller and filter. S1..S4 and up and dn come
from pulse sources with 20 ps edges through two inverters each, S1..S4 at 250 MHz in 1 ns slots
with 50 ps between them. A 1 kOhm ladder stands in for the preset taps, the preset is released, and
vctrl, C1 and pump_out start at vdd/2. The charge figure is C1 times the change of the C1 node plus
0.15 pF times the change of vctrl, from the end of S4 before the pulse to the end of S4 ten cycles
later, less the same figure from a run without the pulse. A 300 ps up pulse opens 250 ps into S1.
g_c is the charge with the canceller on over the charge in bypass.

For the zero-charge check, up and dn pulse together for 100 ps in S1 of ten cycles. zero_charge_mv
is the shift of vctrl over the ten cycles (end of S4 to end of S4) less the shift without pulses,
and zero_charge_fc is the charge figure for the same runs. Both are also printed in bypass. The
ripple figures are the peak-to-peak vctrl over the last four of those cycles.

## Measured figures

All figures are schematic, from `python3 -m tyrwake.block canceller --corner CORNER`.

| Figure | tt | ss | ff |
|---|---|---|---|
| q_bypass_fc | 17.44 | 14.39 | not completed |
| q_on_fc | 17.15 | 14.20 | not completed |
| g_c | 0.983 | 0.987 | not completed |
| zero_charge_mv | -1.99 | -1.47 | not completed |
| zero_charge_fc | -2.03 | -1.41 | not completed |
| zero_charge_bypass_mv | -0.66 | -0.54 | not completed |
| zero_charge_bypass_fc | -2.02 | -1.40 | not completed |
| ripple_on_mv | 4.31 | 3.21 | not completed |
| ripple_bypass_mv | 1.32 | 0.83 | not completed |

g_c is 0.983 at tt and 0.987 at ss. The 300 ps pulse puts 17.4 fC (tt) into the filter in
bypass, and 1.5 to 1.7 % less arrives with the canceller on. We take that loss to be the pump
current's dependence on its output voltage (pump_out rises by about 0.17 V on the 100 fF pair
during the pulse) and charge injection, which were not separated.

The zero-charge runs show that the canceller moves no charge of its own. Balanced 100 ps pulses
leave -2.03 fC over ten cycles with the canceller on and -2.02 fC in bypass at tt (-1.41 and
-1.40 fC at ss). That 0.2 fC a cycle is the pump's own dynamic mismatch, about 3.6 ps of Icp at
code 28, and it is the same in both modes. zero_charge_mv differs between the modes (-1.99 mV on,
-0.66 mV bypass at tt) only because, with the canceller on, vctrl is read at the end of S4, right
after the step it has just taken, and the R-C1 redistribution is then still under way.

The ff run does not complete. ngspice loses the transient (node voltages become NaN) in the pump
and filter deck at -40 C, and this has not been solved. Not run: the slow-cold and fast-hot
crossings and the doubled wire load.
