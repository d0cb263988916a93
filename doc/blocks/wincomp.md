# wincomp

The window comparator watches vctrl against fixed fractions of vdd. A resistor ladder of
1 kOhm (times rscale) from vdd to vss has taps at 0.8, 0.7, 0.5, 0.3 and 0.2 of vdd. The three
middle taps leave the block as vh, vm and vl, because the filter presets vctrl and its C1 node to
them. The ladder is this low so that a tap (about 250 Ohm at vm) settles the 7 pF C1 node within
2 mV in 20 ns through the preset switch. It draws 0.7 mA at tt, which is most of the block's power.

Four StrongARM comparators compare vctrl with a tap once a reference cycle. above (vctrl over vh)
and out_high (vctrl over the 0.8 tap) use nMOS input pairs, because their taps sit at 0.49 and
0.56 V. below (vctrl under vl) and out_low (vctrl under the 0.2 tap) use pMOS input pairs, because
their taps sit at 0.21 and 0.14 V, where an nMOS pair would be off. Each comparator is reset while
clk is high and decides on the falling edge of clk. An SR latch of two gates (NAND for the nMOS
comparators, NOR for the pMOS ones) holds the decision through the next reset, so every output is
held for a whole cycle and changes about half a cycle before the logic samples it on the rising
edge of ref.

The comparators are dynamic and need no bias current. The ibias input still ends in a two-fin
diode-connected nMOS, so the bias block's comp output sees the same load as its other outputs.

The input pairs are two fins each, which keeps the kick on vctrl small. vctrl is a 0.15 pF node
behind the 16 kOhm filter resistor when the preset is released, and the four input gates couple the
StrongARM's internal swings into it. The bench measures that kick, and it is small enough that no
isolation stage was added.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | in | control voltage |
| clk | in | ref, 250 MHz, decisions on its falling edge |
| vl, vm, vh | out | ladder taps at 0.3, 0.5 and 0.7 vdd for the filter preset |
| above | out | vctrl above vh |
| below | out | vctrl below vl |
| out_high | out | vctrl above 0.8 vdd |
| out_low | out | vctrl below 0.2 vdd |
| ibias | in | 10 uA from the bias block, ends in a diode |
| vdd, vss | supply | |

The block has 81 transistors (19 a comparator with its latch, 4 in the clock inverters and the
bias diode) and six resistors.

## Bench

bench/wincomp.sp runs vctrl from 0.15 vdd to 0.85 vdd in 2 us, about 1 mV a reference cycle,
through 16 kOhm onto 0.15 pF, like the released filter. A copy of the same RC without the
comparators gives the undisturbed voltage, and kick_mv is the largest difference between the two
over the ramp. ref comes through an inverter from a 20 ps-edge pulse, ibias_comp comes from the
real bias block, and each output drives one logic gate. A trip point is vctrl at the moment the
output changes. The offsets are the trip points less the tap voltages from the same run.

The ramp only rises, so the bench cannot tell an offset from hysteresis. The nMOS comparators trip
later than their taps (8 mV for above and 16 mV for out_high at tt, 15 and 28 mV at ff), while the pMOS ones trip
within about 1 mV. The circuit is symmetric apart from the SR latch, whose two gates load the
comparator outputs differently in each held state, so we expect a falling ramp to show part of this
as hysteresis. That has not been run. Either way the error is well inside the 70 mV (0.1 vdd)
between each search tap and its monitor tap.

## Results

All figures are schematic, from `python3 -m tyrwake.block wincomp --corner CORNER`.

| Figure | Unit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| above trips (trip_above_v) | V | 0.4983 | 0.4716 | 0.5293 | bench/wincomp.sp, schematic |
| below trips (trip_below_v) | V | 0.2108 | 0.2002 | 0.2224 | bench/wincomp.sp, schematic |
| out_high trips (trip_high_v) | V | 0.5757 | 0.5404 | 0.6157 | bench/wincomp.sp, schematic |
| out_low trips (trip_low_v) | V | 0.1413 | 0.1342 | 0.1484 | bench/wincomp.sp, schematic |
| above trip less vh (offset_above_mv) | mV | 8.3 | 6.1 | 14.8 | bench/wincomp.sp, schematic |
| below trip less vl (offset_below_mv) | mV | 0.8 | 0.7 | 1.9 | bench/wincomp.sp, schematic |
| out_high trip less 0.8 tap (offset_high_mv) | mV | 15.7 | 8.4 | 27.7 | bench/wincomp.sp, schematic |
| out_low trip less 0.2 tap (offset_low_mv) | mV | 1.3 | 1.2 | 1.4 | bench/wincomp.sp, schematic |
| Largest kick on vctrl (kick_mv) | mV | 0.50 | 0.41 | 0.59 | bench/wincomp.sp, schematic |
| Power, ladder and comparators (power_uw) | uW | 491 | 385 | 636 | bench/wincomp.sp, schematic |
