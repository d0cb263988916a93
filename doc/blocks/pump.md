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
stay where they are in operation. The dum follower only has to hold the difference of the two currents.
At wake the pump gives its full current as soon as the pass gates close, and the cost is standby
power, because the pump draws its operating current in standby too (see the wake figures below).
Earlier the disable starved the bias loops and pulled pr and pg to vdd, and the pump then needed
160 ns at tt and 341 ns at slow-cold to come back (see the failure note on the pump's standby
bias).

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

Every operating point of the bench starts from a nodeset on the stand-in's two nodes (bref at
vdd/3, ibias at 0.58 vdd). Without it, Newton turned to NaN at code 23 at slow-cold, although the
circuit has a single operating point there (see the failure note on the pump bench's operating
point at slow-cold). The nodeset is released once the operating point is found.

## Wake bench

bench/pump_wake.sp (`make bench-pump_wake CORNER=...`) wakes the pump from standby. The deck has
the bias block itself, whose current falls to about 6.7 uA at slow-cold (design review, finding
28), and gives the pump a supply source of its own. The operating point is taken with pump_en low, which is the pump after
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

Schematic figures. The tt, ss and ff columns come from `python3 -m tyrwake.block pump --corner CORNER`. The crossings ran the same deck with the ss or ff models and passives at 0.665 V, at -40 C (slow-cold) and 125 C (fast-hot). The bench prints every code, and the table holds a subset. The tt, ss and ff columns are from the pump with pass gates and its bias kept in standby (`make bench-pump CORNER=...`). The pump before that change, run again beside it, differed by at most 0.64 mV in Icp*R and 0.02 points in any mismatch or share, both at ss. The fast-hot column is from the pump before the change.

| Figure | tt | ss | ff | fast-hot |
|---|---|---|---|---|
| Icp*R, code 0 (V) | 0.001 | 0.013 | 0.000 | 0.015 |
| Icp*R, code 1 (V) | 0.035 | 0.035 | 0.037 | 0.037 |
| Icp*R, code 7 (V) | 0.235 | 0.224 | 0.249 | 0.228 |
| Icp*R, code 14 (V) | 0.460 | 0.437 | 0.487 | 0.443 |
| Icp*R, code 21 (V) | 0.681 | 0.645 | 0.722 | 0.651 |
| Icp*R, code 28 (V) | 0.900 | 0.849 | 0.954 | 0.857 |
| Icp*R, code 35 (V) | 1.115 | 1.050 | 1.183 | 1.061 |
| Icp*R, code 42 (V) | 1.328 | 1.247 | 1.409 | 1.261 |
| Icp*R, code 49 (V) | 1.538 | 1.442 | 1.632 | 1.458 |
| Icp*R, code 56 (V) | 1.746 | 1.632 | 1.853 | 1.651 |
| Icp*R, code 63 (V) | 1.951 | 1.818 | 2.072 | 1.841 |
| mismatch_0p3_pct | -0.05 | 0.18 | -0.01 | 0.57 |
| mismatch_0p5_pct | -0.12 | 0.22 | -0.04 | 0.42 |
| mismatch_0p7_pct | 0.07 | 1.20 | -0.08 | 1.09 |
| code14_mismatch_0p3_pct | -0.12 | 0.21 | -0.19 | -0.03 |
| code14_mismatch_0p7_pct | 0.28 | 1.41 | -0.05 | 1.79 |
| code63_mismatch_0p3_pct | -0.01 | 0.33 | -0.03 | 0.35 |
| code63_mismatch_0p7_pct | 0.06 | -0.11 | -0.01 | -0.04 |
| mismatch_worst_pct | 0.28 | 1.41 | 0.19 | 1.79 |
| still_sources_0p2_pct | 91 | 87 | 92 | 87 |
| still_sources_0p8_pct | 102 | 102 | 103 | 103 |
| code63_still_sources_0p2_pct | 82 | 73 | 86 | 74 |
| code63_still_sources_0p8_pct | 101 | 90 | 102 | 94 |
| still_sources_least_pct | 82 | 73 | 86 | 74 |
| up current, code 28 at 0.5 vdd (uA) | 56.2 | 46.2 | 70.1 | 63.2 |
| up current, code 63 at 0.5 vdd (uA) | 121.9 | 98.9 | 152.3 | 135.4 |
| CPU of the run (s) | 293 | 269 | 313 | 266 |

At tt, Icp*R is 0.900 V at code 28. It follows vdd as intended (0.849 V at ss with 0.665 V and 0.954 V at ff with 0.735 V), and the resistor spread does not show. The codes are not exactly proportional, because the trim sum's diode voltage rises with the code while the drains of the sources it sets do not, so the model should read Icp*R per code (icpr_codeK_v) rather than scale code 28.

Over 0.3 to 0.7 vdd and codes 14, 28 and 63, up and down stay within 1.79 % of each other (the worst is at fast-hot), against 5 %. At 0.2 and 0.8 vdd both sides still deliver at least 73 % of their mid-rail current (least at ss).

### Wake

Schematic figures from `make bench-pump_wake CORNER=C` (`python3 -m tyrwake.block pump_wake --corner C`) at tt, ss, ff and slow-cold (ss models and passives, 0.665 V, -40 C). Each run took 12 to 15 s of CPU.

| Figure | tt | ss | ff | slow-cold |
|---|---|---|---|---|
| wake_up_ns, code 28 | 0.014 | 0.022 | 0.008 | 0.013 |
| wake_dn_ns, code 28 | 0.015 | 0.021 | 0.010 | 0.018 |
| code63_wake_up_ns | 0.015 | 0.024 | 0.010 | 0.015 |
| code63_wake_dn_ns | 0.018 | 0.024 | 0.012 | 0.020 |
| wake_up_ua, code 28 | 56.37 | 46.37 | 70.24 | 45.58 |
| disable_up_fc, code 28 | 1.09 | 1.24 | 1.08 | 0.87 |
| disable_dn_fc, code 28 | -1.26 | -1.26 | -1.26 | -1.19 |
| code63_disable_up_fc | 2.14 | 2.37 | 2.12 | 1.75 |
| code63_disable_dn_fc | -2.67 | -2.73 | -2.68 | -2.48 |
| code63_disabled_up_na | -0.005 | 0.62 | -0.009 | -0.003 |
| standby_uw, code 28 | 79.4 | 65.1 | 100.0 | 59.0 |
| code63_standby_uw | 154.9 | 123.2 | 199.0 | 117.1 |

The pump reaches 99 % of its current within 25 ps of pump_en at every corner, which is the pass gates' and switches' own delay. A disable lets at most 2.7 fC reach out, the current that flows while the switch gate turns, and after that under 1 nA. The crossings sweep (`python3 -m tyrwake.crossings --bench pump_wake`) gave at most 21.7 ps at its four crossings (slow-cold, fast-hot and the two splits of devices and passives), and a code 63 disable charge of at most 2.95 fC (ss models with ff passives). Standby now costs the pump's operating power, at most 0.2 mW (code 63 at ff), where the old pump drew 1.6 to 29 uW in the same window.

The same bench on the pump before the change, with pump_en held high for 300 ns (1 us at slow-cold, code 28 only), gave these starts and disable charges. They are the failure note's figures.

| Figure | tt | ss | ff | slow-cold |
|---|---|---|---|---|
| wake_up_ns, code 28 | 160.4 | 170.2 | 180.5 | 340.8 |
| wake_dn_ns, code 28 | 159.3 | 168.4 | 148.6 | 293.1 |
| code63_wake_up_ns | 168.7 | 171.2 | 191.1 | |
| disable_up_fc, code 28 | 225 | 447 | 122 | 172 |
| code63_disable_up_fc | 542 | 986 | 308 | |

Note that the old disable figures stop 20 ns after pump_en falls, when the up source was still giving 0.9 uA (tt) and 11 uA (ss) at code 28.

The detector's bench at tt (`python3 -m tyrwake.block pfd --corner tt`), which drives this pump, gave a gain of 0.0576 fC/ps against 0.0574 before the change, -0.025 fC at zero offset against -0.050, and a reset delay of 54.6 against 54.9 ps. The skew between the detector's true and complement outputs went from 1.37 to 0.85 ps.

The canceller's bench at tt (`python3 -m tyrwake.block canceller --corner tt`) drives the pump
through two-fin rvt inverters, which the pass gates load more than the detector's four-fin slvt
driver does. There the balanced pulses left -3.02 fC over ten cycles in bypass against -1.92 fC
before the change, and the bypass ripple grew from 1.29 to 2.04 mV (canceller on, 0.78 to
1.48 mV). g_c stayed at 0.975. Pass gates of 2 + 2 fins gave -2.70 fC there, and of 8 + 8 fins
-3.61 fC, while with the detector driving, 2 + 2 fins left -0.031 fC at zero offset against
-0.025 fC for 4 + 4. We kept 4 + 4, which suits the detector that drives the pump in the loop.

The spur bench (`python3 -m tyrwake.spur --corner C`, whole transistor deck, schematic) ran at tt
with the pump before and after the change, and at ss and ff after it.

| Figure | tt before | tt | ss | ff |
|---|---|---|---|---|
| spur_dbc, canceller on | -73.96 | -73.46 | -75.26 | -74.24 |
| spur_off_dbc, canceller off | -67.87 | -75.48 | -51.18 | -65.47 |
| spur2_dbc, 500 MHz, canceller on | -73.87 | -77.15 | -71.75 | -97.62 |
| cancel_gain_db | 6.09 | -2.02 | 24.08 | 8.77 |
| crosscheck_db | 0.95 | 0.53 | 1.02 | 4.18 |
| phase_error_ps | 1.26 | 2.32 | 6.72 | 0.87 |
| power_mw | 3.293 | 3.293 | 2.688 | 4.026 |
| CPU of the bench (s) | 573 | 598 | 563 | 990 |

The whole deck ran through at ff, so the pass gates did not bring back the step stalls of the
failure note on the whole deck at ff. Every spur row holds with margin. The spur with the canceller
off fell by 7.6 dB at tt, which fits the detector bench's smaller charge at zero offset, and the
canceller now gains nothing there. At ff the crosscheck of the two spur figures is 4.18 dB,
over the 3 dB of its stretch row.

The loop bench at tt (`python3 -m tyrwake.loop --corner tt`) with this pump gave a phase error
of 1.82 ps and 24.1 ppm in the settling run, model agreement 8.39 %, and a transistor check with
no count error and the right sign (check_first_ps 24.76, check_last_ps 3.44), in 864 s of CPU.
The last clean-clone sign-off run, with the old pump, gave 2.60 ps, 14.7 ppm and 9.20 %. At ss the
same bench gave 2.50 ps, 45.0 ppm and 16.85 % (check_first_ps 27.52, check_last_ps 13.08, sign 1)
in 883 s, against 2.29 ps, 47.8 ppm and 16.66 % in that run.

The detector's bench at ss and ff found its operating point and gave gains of 0.0477 and 0.0713 fC/ps with this pump. The filter bench at ff, whose disabled pump loads vctrl, found its operating point and gave the figures of its own block note (settle_ns 8.1, release_step_mv -0.04).

The main bench at slow-cold (`python3 -m tyrwake.block pump --corner slow_cold`) first failed with
this pump. The transient operating point of the code 23 run found no solution, and ngspice named
the stand-in's node bref. The failure was first put at code 22, because ngspice's warnings come
ahead of the previous run's figures in the log. Code 23 also failed in a deck of its own, and a
supply ramp settled at the point its neighbours imply, so the bench now starts each operating point from a
nodeset on the stand-in (failure note on the pump bench's operating point at slow-cold). The pump
circuit did not change. Rerun with the nodeset, the tt, ss and ff columns above came out the same
to the digits shown. The four crossings are below.

The crossings ran with `python3 -m tyrwake.crossings --bench pump --crossing NAME` (schematic, this
pump and the bench with its nodeset, each run into a file of its own rather than doc/crossings.md,
which that command would have rewritten with the pump rows alone). The bench ran to its end at all
four, and the worst mismatch, 3.25 % at code 63 and 0.7 vdd with ss devices and ff passives, is
within the 5 %.

| Figure | slow-cold | fast-hot | ss devices, ff passives | ff devices, ss passives |
|---|---|---|---|---|
| Icp*R, code 1 (V) | 0.032 | 0.037 | 0.034 | 0.038 |
| Icp*R, code 28 (V) | 0.837 | 0.858 | 0.830 | 0.968 |
| Icp*R, code 63 (V) | 1.816 | 1.842 | 1.727 | 2.110 |
| mismatch_0p5_pct | -0.22 | 0.42 | 0.29 | -0.11 |
| mismatch_worst_pct | 0.25 | 1.80 | 3.25 | 0.20 |
| still_sources_least_pct | 84 | 74 | 67 | 90 |
| up current, code 28 at 0.5 vdd (uA) | 45.5 | 63.2 | 61.1 | 52.6 |
| up current, code 63 at 0.5 vdd (uA) | 98.7 | 135.5 | 127.0 | 114.7 |
| CPU of the run (s) | 183 | 173 | 175 | 181 |

Not run: the doubled wire load (cwire = 0.3 fF), mismatch; the wake bench with mismatch; the canceller bench at ss and ff with this pump.
