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

pump_en low pulls the bias diode to vss, which starves all three amplifiers, and pulls pr and pg
to vdd. The trim sum then falls to zero, every source is off and out floats.

## Ports

| Port | Direction | Function |
|---|---|---|
| up, upb | in | up pulse and its complement from the PFD |
| dn, dnb | in | down pulse and its complement |
| icp0 .. icp5 | in | trim code, binary, icp5 the most significant |
| pump_en | in | high enables, low leaves out floating |
| out | out | pump output, to the canceller's pump_out |
| ibias | in | about 10 uA sourced by the bias block into the pump's diode |
| vdd, vss | supply | |

The block has 55 transistors, four resistors and three capacitors (2 pF on pr and pg, 100 fF on
dum), not counting the wire loads.

## Bench

bench/pump.sp holds out with a voltage source, as the filter would. up is high for 2 ns, then dn
for 2 ns, each from a pulse source with 20 ps edges through two inverters, and the current into
the source is averaged over the last nanosecond of each window. The code bits and pump_en are
static through 1 kOhm, and a pMOS mirror sourcing about 10 uA stands in for the bias block.
icpr_codeK_v is Icp*R for code K at out = vdd/2, with Icp the mean of the up and down currents
and R = 16 kOhm times rscale. At code 28 the bench then sweeps out from 0.2 to 0.8 vdd and prints
both currents, the mismatch (up minus down, over their mean) from 0.3 to 0.7 vdd, and at 0.2 and
0.8 vdd the smaller of the two currents as a share of the code-28 current at vdd/2.

## Measured figures

All figures are schematic, from `python3 -m tyrwake.block pump --corner CORNER`.

| Code | Icp*R tt (V) | Icp*R ss (V) | Icp*R ff (V) |
|---|---|---|---|
| 0 | 0.000 | 0.007 | 0.000 |
| 1 | 0.035 | 0.034 | 0.037 |
| 7 | 0.235 | 0.223 | 0.249 |
| 14 | 0.460 | 0.436 | 0.487 |
| 21 | 0.681 | 0.644 | 0.722 |
| 28 | 0.899 | 0.848 | 0.954 |
| 35 | 1.115 | 1.049 | 1.182 |
| 42 | 1.327 | 1.246 | 1.408 |
| 49 | 1.537 | 1.440 | 1.631 |
| 56 | 1.745 | 1.629 | 1.852 |
| 63 | 1.949 | 1.814 | 2.071 |

| Figure at code 28 | tt | ss | ff |
|---|---|---|---|
| up current at 0.5 vdd (uA) | 56.1 | 46.1 | 70.1 |
| mismatch_0p3_pct | -0.14 | -0.12 | -0.11 |
| mismatch_0p5_pct | -0.21 | -0.01 | -0.16 |
| mismatch_0p7_pct | -0.05 | 0.46 | -0.20 |
| still_sources_0p2_pct | 91 | 86 | 92 |
| still_sources_0p8_pct | 102 | 101 | 103 |
| up current at 0.3 vdd (uA) | 54.0 | 43.9 | 67.4 |
| up current at 0.7 vdd (uA) | 57.4 | 47.2 | 71.7 |

At tt, Icp*R is 0.899 V at code 28. It follows vdd as intended (0.848 V at ss with 0.665 V and
0.954 V at ff with 0.735 V, both within 1 % of 0.9 V times vdd/0.7 V), and the resistor spread
does not show. The codes are not exactly proportional: against code 28, code 14 is 2.3 % high and
code 63 is 3.7 % low at tt, because the trim sum's diode voltage rises with the code while the
drains of the sources it sets do not. The current itself moves about 3 % over 0.3 to 0.7 vdd,
which the loop model should take from the up and down currents printed by the bench. Every
code's value is printed by the bench, and the table above is a subset.

Not run: the slow-cold and fast-hot crossings, the doubled wire load and mismatch.
