# pump

The pump is a current-steering design. The up source and the down source run all the time, and
up/upb and dn/dnb only steer each current either to out or to a dummy node, dum. When a pulse
starts, the source node is already near out, so little charge is shared onto the filter.

The unit current is set by vdd alone. An amplifier forces vdd/2 (from a divider of two 200 kOhm
resistors) across Rref = 174 kOhm, a resistor of the filter's kind, through a stacked pMOS
reference. Because Rref and the filter's R scale together with rscale, Icp*R depends on vdd and
on device ratios, not on the corner's resistor spread or on the bias current. The six trim bits
switch binary-weighted copies of the reference (half its current per unit weight) into a stacked
nMOS diode, and the down sources mirror that sum at twice its value, so Icp is about
2 uA per code step (Icp*R = 0.9 V at code 28 with R = 16 kOhm). The trim sources, the
reference and the down mirrors are stacked pairs, which stand in for twice the gate length and
halve the error from their unequal drain voltages.

Up and down are matched on the main sources themselves. Whenever neither current is steered to
out, both flow through dum, so dum rises when the up source is the stronger and falls when the
down source is. An amplifier compares dum with out and moves the up sources' gate (pg) until dum
stops moving, which is when the main up current equals the main down current. The mismatch of the
two sources, of their mirrors and of the trim no longer reaches the balance, and what is left is
the amplifier's offset, which holds dum a few millivolts off out. dum has no other path at DC,
because a follower there would supply the difference between its own offset and the amplifier's,
up to its whole tail current (failure note "pump: up and down unequal under mismatch").

The amplifier reads dum through a switch (Ntr1 to Ntr4) that is closed only while both currents
flow into dum, and open while either is steered to out. While one side is held on, the other
current still flows through dum and moves it far from out, and without the switch the loop would
wind the up current up or down through every long one-sided pulse. pg carries 32 pF to vdd behind
a 2.5 uA amplifier, so while the pump is enabled it moves at most 0.08 mV/ns. The loop is slow on
purpose: it balances the sources over many reference cycles and barely answers a single cycle's
phase error, so the loop filter sees the pump it was designed with. The price is its recovery from
a large step of the trim code, which moves pg by tens of millivolts and which no bench measures
yet.

While the pump is disabled (in reset, in the band search's set-ups and in standby) a second tail
of 20 uA (Ntc, eight one-fin devices, switched in by enb through an rvt device that leaks little
while the pump is enabled) joins the first. There are no pulses then, since both currents run
into dum, so the faster loop winds nothing. Its purpose is power-up: pg starts at the supply on
Cpg, with the up source off, and the enabled tail alone took 2.9 us at tt and 5.8 us slow and cold
to bring the up current to the down current, so a search that started soon after reset ran its
first trials with almost no up current and could end in cal_fail (failure note "pump: pg from the
supply at power-up"). With both tails it takes 0.16 to 0.72 us (Power-up, below), and the logic
keeps the pump disabled for 1.5 us after reset before its first trial, since the second tail
leaves as soon as the pump is enabled. In the disabled loop dum settles a few millivolts off out,
and the enabled loop takes that up after pump_en rises.

The bias loops run whether or not the pump is enabled, and pump_en only steers. Each of the four
steering inputs reaches its switch through a pass gate (4 + 4 slvt fins, as wide as the detector's
driver). With pump_en low the pass gates open and a one-fin hold on each switch gate turns both the
up and the dn current into dum, so out floats and sees neither source, while the sources, pr and pg
stay where they are in operation, and the balance loop keeps running through standby. At wake the
pump gives its full current as soon as the pass gates close, and the cost is standby power,
because the pump draws its operating current in standby too (see the wake figures below).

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

The block has 60 transistor lines (79 devices, the balance amplifier's pair and loads being four
devices each and its disabled tail eight), three resistors and four capacitors (2 pF on pr, 32 pF on pg, 50 fF on dum and on
the amplifier's input), not counting the wire loads.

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

Schematic figures from `python3 -m tyrwake.block pump --corner C` at bfa89a1, at the three corners
and the four crossings (slow-cold: ss models and passives at 0.665 V and -40 C; fast-hot: ff at
0.665 V and 125 C; and the two splits of devices and passives). The bench prints every code, and
the table holds a subset.

| Figure | tt | ss | ff | slow-cold | fast-hot | ss devices, ff passives | ff devices, ss passives |
|---|---|---|---|---|---|---|---|
| Icp*R, code 1 (V) | 0.035 | 0.035 | 0.037 | 0.032 | 0.036 | 0.034 | 0.038 |
| Icp*R, code 14 (V) | 0.460 | 0.433 | 0.488 | 0.428 | 0.437 | 0.426 | 0.495 |
| Icp*R, code 28 (V) | 0.900 | 0.845 | 0.954 | 0.838 | 0.854 | 0.828 | 0.969 |
| Icp*R, code 63 (V) | 1.950 | 1.812 | 2.071 | 1.817 | 1.836 | 1.720 | 2.110 |
| mismatch_0p5_pct | -0.04 | 0.36 | -0.01 | -0.01 | 0.23 | 0.16 | 0.04 |
| code63_mismatch_0p7_pct | -0.94 | -4.75 | -0.30 | -0.36 | -4.38 | -10.44 | -0.16 |
| mismatch_worst_pct | 0.94 | 4.75 | 0.30 | 0.36 | 4.38 | 10.44 | 0.17 |
| still_sources_least_pct | 81 | 72 | 86 | 84 | 73 | 66 | 90 |
| up current, code 28 at 0.5 vdd (uA) | 56.2 | 46.0 | 70.2 | 45.6 | 62.9 | 60.9 | 52.7 |
| up current, code 63 at 0.5 vdd (uA) | 121.7 | 98.4 | 152.2 | 98.7 | 134.8 | 126.1 | 114.6 |

Icp*R is 0.900 V at code 28 at tt. It follows vdd as intended (0.845 V at ss with 0.665 V and
0.954 V at ff with 0.735 V), and the resistor spread does not show. The codes are not exactly
proportional, because the trim sum's diode voltage rises with the code while the drains of the
sources it sets do not, so the model reads Icp*R per code (icpr_codeK_v) rather than scaling code 28.

Over 0.3 to 0.7 vdd at codes 14 and 28 up and down stay within 1.16 % of each other at every
corner and crossing. The worst figures are at code 63 with out at 0.7 vdd, where the up source and
its switch have 0.2 V at 0.665 V: with slow devices pg has to fall further than the balance
amplifier's input pair lets it, and the up current falls short by 4.75 % at ss, 4.38 % at fast-hot
and 10.44 % with ss devices and ff passives, against the plan's 5 %. At 0.2 and 0.8 vdd both sides
still deliver at least 66 % of their mid-rail current (ss devices with ff passives).

### Wake

Schematic figures from `make bench-pump_wake CORNER=C` (`python3 -m tyrwake.block pump_wake
--corner C`) on the pump with its disabled tail, run on the working tree of the commit that added
it.

| Figure | tt | ss | ff | slow-cold |
|---|---|---|---|---|
| wake_up_ns, code 28 | 0.013 | 0.023 | 0.009 | 0.014 |
| wake_dn_ns, code 28 | 0.016 | 0.022 | 0.011 | 0.019 |
| code63_wake_up_ns | 0.016 | 0.025 | 0.010 | 0.016 |
| code63_wake_dn_ns | 0.019 | 0.026 | 0.012 | 0.021 |
| wake_up_ua, code 28 | 56.15 | 46.28 | 69.84 | 45.47 |
| wake_dn_ua, code 28 | 56.26 | 45.91 | 70.12 | 45.54 |
| disable_up_fc, code 28 | 1.11 | 1.28 | 1.08 | 0.89 |
| disable_dn_fc, code 28 | -1.28 | -1.32 | -1.28 | -1.21 |
| code63_disable_up_fc | 2.21 | 2.47 | 2.18 | 1.81 |
| code63_disable_dn_fc | -2.75 | -2.86 | -2.75 | -2.56 |
| standby_uw, code 28 | 78.4 | 64.5 | 98.1 | 57.5 |
| code63_standby_uw | 148.3 | 118.0 | 189.5 | 111.3 |

The pump reaches 99 % of its current within 26 ps of pump_en at every corner, which is the pass
gates' and switches' own delay, and the tail that leaves the amplifier at the same edge does not
show in it. With up or dn held for the whole 40 ns the current stays flat, since the balance loop
is open while one side is on. A disable lets at most 2.9 fC reach out, the current that flows while
the switch gate turns. Standby costs the pump's operating power and the disabled tail's 20 uA, at
most 0.19 mW (code 63 at ff).

### Power-up

The model's power-up deck (model/fit_powerup.sp) runs the bias block and the pump at the corner at
code 28, the code the logic holds in reset, with out held at vdd/2 and pg starting at the supply,
where Cpg leaves it at power-up. The transient starts from the operating point at the full supply
with pg held there, so the bias and the sources start settled; the bias block's own start from a
supply ramp takes tens of nanoseconds (bias bench). It runs once with pump_en low and once with it
high and the detector at rest, where both currents still run into dum but the amplifier has only
the tail it keeps while enabled. A third analysis holds pg through 1 Ohm and sweeps it with the up
source steered into out, which gives the up current against pg. Each transient gives pg's rate at
each pg, and the sweep the up source's share of the down current at each pg (its current over its
current where the enabled loop settles). The model bench (and `python3 -m tyrwake.coldstart
--corner C`, `make coldstart`) then runs the logic's RTL in Icarus around the loop fitted at the
corner, with pg as a state that moves at the rate of the pump's state (model document, "Cold start
from power-up").

Model with the pump's power-up on schematic, `python3 -m tyrwake.coldstart --corner C` at
d027a6c, ten cold starts at each corner (rst_n 10 ns and 1 us after power-up, N = 16 to 20):

| Corner | Up source at half the down current, pump_en low (us) | Within 2 % from, pump_en low (us) | Within 2 % from, pump_en high (us) | Cold starts that lock | Band at N = 16, 17, 18, 19, 20 | Lock after power-up (us) |
|---|---|---|---|---|---|---|
| tt | 0.31 | 0.35 | 2.87 | 10 of 10 | 18, 16, 14, 12, 10 | 11.4 to 15.5 |
| ss | 0.24 | 0.31 | 2.25 | 10 of 10 | 9, 7, 6, 4, 3 | 14.3 to 22.7 |
| ff | 0.33 | 0.36 | 3.06 | 10 of 10 | 31, 28, 25, 23, 20 | 13.4 to 23.8 |
| slow and cold | 0.65 | 0.72 | 5.79 | 10 of 10 | 11, 9, 8, 6, 5 | 12.5 to 23.8 |
| fast and hot | 0.12 | 0.16 | 1.24 | 10 of 10 | 28, 25, 23, 20, 18 | 13.4 to 21.8 |
| ss devices, ff passives | 0.19 | 0.24 | 1.56 | 10 of 10 | 18, 15, 13, 11, 10 | 14.4 to 23.6 |
| ff devices, ss passives | 0.55 | 0.61 | 5.25 | 10 of 10 | 16, 14, 12, 10, 9 | 11.2 to 21.8 |

Each ratio picks the same band and code with rst_n at 10 ns as at 1 us. The logic's 1.5 us wait
after reset is twice the slowest of the disabled loop's settling (slow and cold); with pump_en
high the loop would take up to 5.79 us. The runs before the fix, with the enabled tail alone and
with the second tail but no wait, are in the failure note "pump: pg from the supply at power-up".

### With the rest of the charge path

The detector's bench (`python3 -m tyrwake.block pfd --corner C`), which drives this pump, gave a
gain of 0.0572, 0.0475 and 0.0707 fC/ps at tt, ss and ff, -0.035, -0.031 and -0.042 fC at zero
offset, and a reset delay of 54.5, 71.8 and 43.9 ps. The canceller's bench (`python3 -m
tyrwake.block canceller --corner C`) gave g_c 0.857, 0.888 and 0.787, and its balanced pulses left
-3.20, -2.14 and -3.92 fC over ten cycles in bypass and -2.61, -1.77 and -3.09 fC with the canceller
on. The filter bench, whose disabled pump at code 0 loads vctrl, found its operating point at tt,
ss and ff (settle_ns 11.4 at tt). All at bfa89a1, schematic.

### Mismatch

The balance bench (`python3 -m tyrwake.balance --corner C`, schematic) gives every device of the
bias, detector, pump and lock window its own 15 mV threshold offset, each m line unrolled into its
devices, over 20 fixed seeds. It drives ref and fdiv at 250 MHz from 20 ps source edges through
2 kOhm (ref with 5 fF more), holds out at vdd/2 at code 24, and finds the skew of fdiv behind ref
at the detector's inputs at which a cycle's charge into out is zero. A first run with the lock
window puts fdiv at the balance point without mismatch and 16 ps either side, and reads a cycle's
charge and in_window in each; the seed's balance point lies where the charge crosses zero between
them. When that point lies at least 10 ps inside the outer two and in_window was high in all three,
the window holds it with 10 ps to spare, since the window is one interval of skew. Otherwise runs
follow at the seed's own point and 10 ps either side, until a cycle's charge there is within 2 ps
of the local gain, and in_window is read in each of their cycles.

In the clean-clone sign-off run of d020ad4 on eight cores (schematic, with the pump's second tail,
whose nine devices take their own draws and so move every later device's offset against the
earlier runs):

| Corner | Seeds outside the window | Short of 10 ps to an edge | Worst balance point (ps) | Sigma (ps) | Without mismatch (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 7.18 | 1.88 | 1.10 | 172.7 |
| ss | 0 | 0 | 9.50 | 2.45 | 1.47 | 134.7 |
| ff | 0 | 0 | 6.11 | 1.62 | 0.87 | 185.3 |

At the crossings (the same command at a60c6d7, on the pump before its second tail, so with other
draws; not rerun since) no seed fell outside or short either, with the
worst balance point at 7.00 ps at slow-cold, 5.76 ps at fast-hot, 7.73 ps with ss devices and ff
passives and 5.59 ps with ff devices and ss passives (sigma 2.79, 2.44, 2.83 and 3.06 ps). The
seeds' up and down gains, read from the charge per ps of skew on either side of zero, now differ by
under 5 % where they differed by up to 88 % with the replica, and what is left of the balance
point is mostly the detector's own offsets (2.7 to 5.8 ps with the detector's offsets alone on
four seeds, failure note "pump: up and down unequal under mismatch").

### Not run

The doubled wire load (cwire = 0.3 fF); the pump wake bench with mismatch; the pump's power-up
from a supply ramp rather than from the operating point with pg held at the supply, and with
mismatch; the recovery of the
balance loop after a step of the trim code or a long one-sided pulse in a project bench; the spur
bench with mismatch.
