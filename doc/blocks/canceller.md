# canceller

The canceller sits between pump_out and vctrl. With the canceller on, every pump pulse in lock lands
on a held pair of capacitors (A and C) while the filter is cut off, and the held charge is then
given to the filter in two halves, A in S2 and C in S4, half a reference period apart. What the
block removes is the pump's pulse itself from vctrl's 250 MHz line. It does not remove the cycle's
net charge, which the loop needs. That charge reaches vctrl as two steps a cycle, so its ripple
moves from 250 to 500 MHz, and the block's worth is judged on the larger of the two sidebands.

The block holds three capacitors. A and C are 25 fF each and take the pump's charge together in S1.
B is a plain 100 fF capacitor from vctrl to vss. It is never switched and is simply the part of the
filter's C2 that stays on vctrl when A and C are cut off it. S3 and s3b reach the block only because
the interface was fixed with them. They drive nothing, so nothing happens in S3 and pump_out floats
from the end of S1 to the next S1, when the pump is idle in lock.

In bypass (cancel_on low) every switch is closed, so pump_out, A, C and vctrl are one node and the
three capacitors make up 150 fF of C2. The mode changes only at the start of S2 (phasegen retimes
cancel_req), so the on state begins with A on vctrl and C holding vctrl's voltage.

Each hand-over shares its plate's excess with B (and the filter beyond R), so B gets 80 % of it
and 20 % stays on the plate. At the next S1 A and C are merged again on pump_out, and what they
still hold goes out in the following cycles. Nothing is ever discharged or joined in
anti-parallel. A top plate only ever meets pump_out, vctrl or the other held plate, all of which
stay near vctrl, so charge is only moved and never lost. The filter is never returned to its
pre-pump voltage (the canceller of "Reference spur suppression in the Integer-N frequency
synthesizers by reducing periodic ripples amplitude on the VCO control voltage", Section 2.1,
equation 8, does that).

## Switch table

| Switch | Bypass | S1 | S2 | S3 | S4 |
|---|---|---|---|---|---|
| pump_out to A, pump_out to C | closed | closed | open | open | open |
| A to vctrl | closed | open | closed | open | open |
| C to vctrl | closed | open | open | open | closed |

Each switch is a transmission gate of two slvt fins per device. Its nMOS gate comes from a NAND2 of
the slot's complement and cancel_on, and its pMOS gate from an inverter after the NAND. The two pump
switches share one drive, so A and C open at the same instant and carry the same injection into
their hand-overs. The S2 and S4 paths are device-for-device copies. The block has 26 transistors
and three capacitors.

## Ports

| Port | Direction | Function |
|---|---|---|
| pump_out | inout | pump output, joined to A and C in S1 |
| vctrl | inout | filter input and top plate of B |
| s1b | in | S1 complement, joins A and C to the pump |
| s2b, s4b | in | S2 and S4 complements, join A and C to vctrl |
| s1, s2, s3, s3b, s4 | in | not connected inside the block, kept for the fixed interface |
| cancel_on | in | canceller on when high |
| cancel_onb | in | not connected inside the block, kept for the fixed interface |
| vdd, vss | supply | |

## What sets the sidebands in lock

In a settled loop the net charge of a cycle is small, and what is left on vctrl's two lines comes
from the following sources (spur bench and canceller bench at tt, schematic):

| Source | Where it lands | Size |
|---|---|---|
| net charge held in S1 and handed over in S2 and S4 | 500 MHz | 1.4 mV at 500 MHz per fC a cycle (2.3 mV with the earlier 50 fF plates) |
| a disturbance at each reference edge, which the loop answers with held charge | 250 and 500 MHz | +0.2 mV on vctrl with the earlier 50 fF B, about 0.01 fC |
| the S2 and S4 switches' injection and feedthrough, pump idle | 500 MHz | 0.007 mV (0.016 mV with the earlier plates) |
| S2 and S4 of unequal length | 250 MHz | 0.006 mV for 30 ps (earlier plates) |

With the canceller on, vctrl carries only B, so every disturbance that lands on it between
hand-overs is larger than in bypass by the ratio of the capacitances, 1.5 now and 3 with the earlier
plates of 50 fF each. That is why the plates were resized (failure note "canceller: higher
sidebands than bypass in a settled loop"). The resizing adds no loop delay. Each hand-over now
gives B more of its plate's excess, so the held charge reaches the filter sooner.

The spur bench (`python3 -m tyrwake.spur`, whole transistor deck, schematic) gives these sidebands
in dBc with the canceller on and in bypass:

| Corner | on, 250 MHz | on, 500 MHz | bypass, 250 MHz | bypass, 500 MHz | charge onto C1 a cycle, on and bypass (fC) |
|---|---|---|---|---|---|
| tt, earlier plates | -74.04 | -82.70 | -83.09 | -91.37 | 0.030, 0.004 |
| tt | -77.53 | -91.39 | -82.26 | -90.46 | 0.032, 0.004 |
| ss | -78.89 | -71.75 | -66.36 | -81.01 | 0.147, 0.121 |
| ff | -81.58 | -72.51 | -77.40 | -94.37 | 0.065, 0.031 |

At ss both plate sizes were also run with the variant of the bench that starts the canceller-on run
from the C1 that the bypass window implies (failure note "Spur windows taken while the loop still
moved charge onto C1"). Both on windows then moved 0.078 fC a cycle onto C1, and the resized plates
gave -78.77 and -76.62 dBc at 250 and 500 MHz against -74.35 and -71.55 dBc with the earlier ones.
At ff the same variant left both on windows still moving 0.16 to 0.18 fC a cycle, and the resized
plates gave -82.09 and -66.44 dBc against -74.30 and -63.50 dBc.

At tt, where both windows are settled, bypass is still 4.7 dB better than the canceller at 250 MHz,
and the canceller's 500 MHz line is at the bypass level. At ss and ff the windows still move more
charge onto C1 (measurement document, Spur bench runs). The 500 MHz line with the canceller on is
0.21 mV at ss and 0.17 mV at ff, which at 1.4 mV per fC a cycle is 0.15 and 0.12 fC a cycle of held
charge, about what those windows move onto C1 in their worst cycles (0.17 and 0.16 fC). Those
figures therefore still carry the loop's settling. Every sideband is at least 31 dB under the
-35 dBc limit.

A hand-over that also uses S3 was not tried. With weights w2, w3 and w4 in S2, S3 and S4 the
250 MHz phasor is -j w2 - w3 + j w4, so any weight in S3 brings the 250 MHz line back. The best
split (w3 about 0.19) gains about 4 dB on the worst sideband by calculation (design review, finding
33), and nulling both lines needs a step in S1 as well, 0.5 to 1 ns of extra loop delay, 1.4 to
2.9 degrees at the crossover where 2 degrees separate the budget from the phase-margin floor.

## Bench

bench/canceller.sp runs the real pump (code 28) and filter. S1..S4 come from pulse sources with
20 ps edges through two inverters, 1 ns slots with 50 ps between them, and up and dn through two
inverters each. A 1 kOhm ladder stands in for the preset taps and the preset is released. The mode
is set by each run and changes at the start of the first S2, as phasegen would change it, so every
operating point is found in bypass (failure note "canceller bench: no operating point at ff and
at slow and cold"). Six runs of 52 ns, each in bypass and with the canceller on:

| Run | Pump drive |
|---|---|
| quiet | up and dn idle |
| one pulse | one 300 ps up pulse in S1 of cycle 3 |
| balanced | up and dn together for glitch_width (80 ps) in S1 of every cycle from cycle 3 |

The filter charge is C1 times the change of the C1 node plus the capacitance on vctrl times the
change of vctrl, from the end of S4 in cycle 2 to the end of S4 in cycle 12, less the quiet run.
With the canceller on only B counts as the filter's, since A and C still hold charge that has not
been handed over. g_c is the one-pulse charge on over the same in bypass. The zero-charge figures
are the balanced runs' charge and vctrl shift less the quiet run, on and in bypass.

vctrl's 250 and 500 MHz lines are taken over eight whole cycles from 19.9 ns, after a straight line
fit is taken out. Because the fit and the transform are linear, the sources separate by
subtraction:

| Figure | What it is |
|---|---|
| glitch_bypass_mv | balanced less quiet, bypass, 250 MHz: the pump's glitch straight into the filter |
| switches_on_mv, switches_on2_mv | quiet, on, less quiet, bypass, at 250 and 500 MHz: the switches' injection and feedthrough with the pump idle |
| handover_on_mv, handover_on2_mv | balanced less quiet, on, at 250 and 500 MHz: what the pump's pulses add through the hold and the hand-over |
| fund_bypass_mv, fund_on_mv | the balanced runs as they are, 250 MHz |
| fund2_bypass_mv, fund2_on_mv | the same at 500 MHz |
| cancel_gain_db | fund_bypass_mv over fund_on_mv |

The balanced pulses leave a net charge (zero_charge_on_fc over ten cycles), so handover_on2_mv over
that charge a cycle is the 500 MHz line per fC a cycle given in the table above.

Parameters at the top of the deck: glitch_width, s4_delay (S4 opens later and closes on time, to
show what an S2 and S4 mismatch costs), dn_trim (dn shorter than up in the balanced runs, for a net
charge each cycle), fund_start and fund_cycles.

## Measured figures

All figures are schematic, from `python3 -m tyrwake.block canceller --corner CORNER` with the pump
of today (its bias loops kept while disabled), before and after the plates were resized.

"Before" is A, B and C at 50 fF each, "after" is A and C at 25 fF and B at 100 fF (the block as it
is now). Both were run with the same pump and bench, after at commit 42f5b98 and before from a copy
of the tree at 6acc57d, which has the earlier capacitor values.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| q_bypass_fc | 16.33 | 15.97 | 13.19 | 12.74 | 20.08 | 19.71 |
| q_on_fc | 15.92 | 13.71 | 12.88 | 11.37 | 19.39 | 15.42 |
| g_c | 0.975 | 0.859 | 0.976 | 0.893 | 0.966 | 0.782 |
| zero_charge_bypass_fc | -3.02 | -3.01 | -1.90 | -1.90 | -3.63 | -3.61 |
| zero_charge_on_fc | -1.76 | -1.93 | -0.82 | -0.93 | -2.15 | -2.38 |
| zero_charge_bypass_mv | -1.00 | -0.98 | -0.74 | -0.73 | -1.01 | -0.99 |
| zero_charge_on_mv | -1.14 | -1.13 | -0.60 | -0.60 | -1.23 | -1.25 |
| glitch_bypass_mv | 0.583 | 0.596 | 0.334 | 0.345 | 0.764 | 0.776 |
| switches_on_mv | 0.0010 | 0.0008 | 0.0010 | 0.0007 | 0.0011 | 0.0009 |
| handover_on_mv | 0.0049 | 0.0022 | 0.0030 | 0.0015 | 0.0050 | 0.0024 |
| fund_bypass_mv | 0.583 | 0.596 | 0.334 | 0.345 | 0.764 | 0.776 |
| fund_on_mv | 0.0038 | 0.0014 | 0.0020 | 0.0008 | 0.0038 | 0.0014 |
| cancel_gain_db | 43.7 | 52.8 | 44.5 | 52.8 | 46.0 | 54.9 |
| switches_on2_mv | 0.0157 | 0.0071 | 0.0239 | 0.0120 | 0.0079 | 0.0039 |
| handover_on2_mv | 0.410 | 0.277 | 0.181 | 0.121 | 0.523 | 0.373 |
| fund2_bypass_mv | 0.296 | 0.303 | 0.167 | 0.172 | 0.396 | 0.403 |
| fund2_on_mv | 0.426 | 0.284 | 0.203 | 0.133 | 0.529 | 0.372 |
| ripple_bypass_mv | 2.04 | 2.07 | 1.14 | 1.17 | 2.75 | 2.78 |
| ripple_on_mv | 1.48 | 1.11 | 0.81 | 0.54 | 1.91 | 1.50 |
| 500 MHz line per fC a cycle, mV | 2.34 | 1.43 | 2.21 | 1.30 | 2.43 | 1.57 |

A run of the bench took 89 s of CPU at tt.

The table's pump set its up source from a replica. With the pump's balance loop (pump block note)
the same bench at bfa89a1 gave g_c 0.857, 0.888 and 0.787 at tt, ss and ff, zero_charge_bypass_fc
-3.20, -2.14 and -3.92, zero_charge_on_fc -2.61, -1.77 and -3.09, and cancel_gain_db 58.3, 54.7
and 52.5 (schematic).

The on figures at 250 MHz are a few microvolts, near what a 10 GOhm shunt and the transient's own
error can move, so the gains above 40 dB say little more than that the 250 MHz line is gone in this
bench. The 500 MHz line with the canceller on is the pump's own net charge for equal pulses (about
-0.2 fC a cycle at tt) handed over twice a cycle, and it is larger than in bypass. The zero-charge
figures differ between the modes. We take the difference to be the pump's own net charge for equal
pulses, which depends on what its output drives (50 fF of A and C against the filter in bypass),
together with what A and C still hold at the end of the window. The two were not separated.

g_c fell with the plates because the single 300 ps pulse of about 16 fC now swings pump_out on
50 fF instead of 100 fF, about 0.3 V, and the pump delivers less into it. Pulses in lock are a few
femtocoulombs at most. The hold adds delay to the loop. With the earlier plates a charge-sharing
calculation with ideal switches put 72 % of a pulse's charge into C1 and B by the end of its own
cycle. With each hand-over now giving B 80 % of its plate's excess, the charge reaches the filter
sooner, and the model must carry its own fitted g_c and share in S2.

The spur rows come from the whole transistor loop, not from this bench (Measurement, spur bench).

Not run: the doubled wire load, mismatch, the crossings with the resized plates, and the bench with
phasegen's own slots.
