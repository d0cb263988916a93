# pump

The pump is a current-steering design. The up source and the down source run all the time, and
up/upb and dn/dnb only steer each current either to out or to a dummy node, dum, that a unity-gain
amplifier holds at the output voltage. When a pulse starts, the source node is already near out,
so little charge is shared onto the filter.

The unit current is set by vdd alone. An amplifier forces vdd/2 (from a divider of two 200 kOhm
resistors) across Rref = 174 kOhm, a resistor of the filter's kind, through a stacked pMOS
reference. Because Rref and the filter's R scale together with rscale, Icp*R depends on vdd and
on device ratios, not on the corner's resistor spread or on the bias current. The six trim bits
switch binary-weighted copies of the reference (half its current per unit weight) into a stacked
nMOS diode, and the down sources mirror that sum at twice its value, so Icp is about
2 uA per code step (Icp*R = 0.9 V at code 28 with R = 16 kOhm). The trim sources, the
reference and the down mirrors are stacked pairs, which stand in for twice the gate length and
halve the error from their unequal drain voltages.

Up and down are matched by a replica. A one-eighth copy of the up source, the two steering
switches (always on) and the down source sits between vdd and vss, and a second amplifier
compares its midpoint with out and moves the up sources' gate (pg) until the replica's up and
down currents are equal at the output voltage. The main sources see the same drain voltages as
the replica, so they match at every output voltage the amplifier can follow. The amplifiers use
wide slvt input pairs, which keep the tail in saturation down to about 0.3 vdd. pg and pr carry
2 pF each, to vdd, which makes them the dominant poles of the two loops.

The bias loops run whether or not the pump is enabled, and pump_en only steers. Each of the four
steering inputs reaches its switch through a pass gate (4 + 4 slvt fins, as wide as the detector's
driver). With pump_en low the pass gates open and a one-fin hold on each switch gate turns both the
up and the dn current into dum, so out floats and sees neither source, while the sources, pr and pg
stay where they are in operation. At wake the pump therefore gives its full current as soon as the
pass gates close, within about 35 ps of pump_en at every corner. The cost is standby power, because
the pump draws its operating current in standby too (155 uW at code 63 at tt, 199 uW at ff).
Earlier the disable starved the bias loops and pulled pr and pg to vdd, and the pump then needed
about 160 ns at tt and over 300 ns at slow-cold to come back (see the failure note on the pump's
standby bias).

## Ports

| Port | Direction | Function |
|---|---|---|
| up, upb | in | up pulse and its complement from the PFD |
| dn, dnb | in | down pulse and its complement |
| icp0 .. icp5 | in | trim code, binary, icp5 the most significant |
| pump_en | in | high enables; low turns both currents into dum and leaves out floating |
| out | out | pump output, to the canceller's pump_out |
| ibias | in | about 10 uA sourced by the bias block into the pump's diode |
| vdd, vss | supply | |

The block has 64 transistors, four resistors and three capacitors (2 pF on pr and pg, 100 fF on
dum), not counting the wire loads.

## Bench

bench/pump.sp holds out with a voltage source, as the filter would. up is high for 2 ns, then dn
for 2 ns, each from a pulse source with 20 ps edges through two inverters, and the current into
the source is averaged over the last nanosecond of each window. The code bits and pump_en are
static through 1 kOhm, and a pMOS mirror sourcing about 10 uA stands in for the bias block.
icpr_codeK_v is Icp*R for code K at out = vdd/2, with Icp the mean of the up and down currents
and R = 16 kOhm times rscale. The bench then sweeps out from 0.2 to 0.8 vdd at codes 28, 14 and 63
(the trim's design point and the two ends of the range the logic uses) and prints both currents,
the mismatch (up minus down, over their mean) from 0.3 to 0.7 vdd, and at 0.2 and 0.8 vdd the
smaller of the two currents as a share of the same code's current at vdd/2. Code 28 keeps the
plain names (mismatch_0p5_pct), and the other two carry the code (code63_mismatch_0p5_pct).
mismatch_worst_pct is the largest mismatch over the three codes and still_sources_least_pct the
smallest share at 0.2 or 0.8 vdd.

## Wake bench

bench/pump_wake.sp (`make bench-pump_wake CORNER=...`) wakes the pump from standby. The deck has
the bias block itself, since its current falls to about 6.7 uA at slow-cold, and gives the pump a
supply source of its own. The operating point is taken with pump_en low, which is the pump after
a standby of any length. pump_en then rises at 1 ns, through 1 kOhm with a 20 ps edge, and falls
again 40 ns later. Out is held at vdd/2, and either up or dn is held high through two inverters
for the whole run, as the detector holds up while the ring is stopped. Each code (28 and 63) runs
once with up held and once with dn held.

| Figure | Meaning |
|---|---|
| wake_up_ns, wake_dn_ns | from pump_en crossing vdd/2 at the pump to the first time the current into out reaches 99 % of its mean over the last 2 ns before the disable |
| wake_up_ua, wake_dn_ua | that mean |
| disable_up_fc, disable_dn_fc | charge into out from pump_en falling to the end of the run, 20 ns later |
| disabled_up_na, disabled_dn_na | current into out over the last 5 ns |
| standby_uw | the pump's own supply power over the last 5 ns of the up run |

Figures for code 63 carry its prefix (code63_wake_up_ns). The start that the bench measures is
what the model bench's own wake deck (model/fit_wake.sp) measures at the N = 20 code.

## Measured figures

Schematic figures. The tt, ss and ff columns come from `python3 -m tyrwake.block pump --corner CORNER`. The crossings ran the same deck with the ss or ff models and passives at 0.665 V, at -40 C (slow-cold) and 125 C (fast-hot). The bench prints every code, and the table holds a subset.

| Figure | tt | ss | ff | fast-hot |
|---|---|---|---|---|
| Icp*R, code 0 (V) | 0.001 | 0.013 | 0.000 | 0.015 |
| Icp*R, code 1 (V) | 0.035 | 0.035 | 0.037 | 0.037 |
| Icp*R, code 7 (V) | 0.235 | 0.224 | 0.249 | 0.228 |
| Icp*R, code 14 (V) | 0.460 | 0.437 | 0.487 | 0.443 |
| Icp*R, code 21 (V) | 0.681 | 0.645 | 0.722 | 0.651 |
| Icp*R, code 28 (V) | 0.900 | 0.848 | 0.954 | 0.857 |
| Icp*R, code 35 (V) | 1.115 | 1.049 | 1.183 | 1.061 |
| Icp*R, code 42 (V) | 1.328 | 1.247 | 1.409 | 1.261 |
| Icp*R, code 49 (V) | 1.538 | 1.441 | 1.632 | 1.458 |
| Icp*R, code 56 (V) | 1.746 | 1.631 | 1.853 | 1.651 |
| Icp*R, code 63 (V) | 1.951 | 1.817 | 2.072 | 1.841 |
| mismatch_0p3_pct | -0.05 | 0.17 | -0.01 | 0.57 |
| mismatch_0p5_pct | -0.11 | 0.21 | -0.04 | 0.42 |
| mismatch_0p7_pct | 0.07 | 1.19 | -0.07 | 1.09 |
| code14_mismatch_0p3_pct | -0.12 | 0.20 | -0.19 | -0.03 |
| code14_mismatch_0p7_pct | 0.28 | 1.40 | -0.05 | 1.79 |
| code63_mismatch_0p3_pct | -0.01 | 0.31 | -0.03 | 0.35 |
| code63_mismatch_0p7_pct | 0.06 | -0.13 | -0.01 | -0.04 |
| mismatch_worst_pct | 0.28 | 1.40 | 0.19 | 1.79 |
| still_sources_0p2_pct | 91 | 87 | 92 | 87 |
| still_sources_0p8_pct | 102 | 102 | 103 | 103 |
| code63_still_sources_0p2_pct | 82 | 73 | 86 | 74 |
| code63_still_sources_0p8_pct | 101 | 90 | 102 | 94 |
| still_sources_least_pct | 82 | 73 | 86 | 74 |
| up current, code 28 at 0.5 vdd (uA) | 56.2 | 46.2 | 70.1 | 63.2 |
| up current, code 63 at 0.5 vdd (uA) | 121.9 | 98.8 | 152.3 | 135.4 |
| CPU of the run (s) | 331 | 299 | 319 | 266 |

At tt, Icp*R is 0.900 V at code 28. It follows vdd as intended (0.848 V at ss with 0.665 V and 0.954 V at ff with 0.735 V), and the resistor spread does not show. The codes are not exactly proportional, because the trim sum's diode voltage rises with the code while the drains of the sources it sets do not, so the model should read Icp*R per code (icpr_codeK_v) rather than scale code 28.

Over 0.3 to 0.7 vdd and codes 14, 28 and 63, up and down stay within 1.79 % of each other (the worst is at fast-hot), against 5 %. At 0.2 and 0.8 vdd both sides still deliver at least 73 % of their mid-rail current (least at ss).

A disabled pump is not off at once. pg and pr are pulled to vdd by one-fin devices against 2 pF each, so the up sources keep conducting for tens of nanoseconds after pump_en falls. Wider pull-ups would cut that to a few nanoseconds, and have not been tried yet.

Not run: slow-cold, the doubled wire load (cwire = 0.3 fF), mismatch.
