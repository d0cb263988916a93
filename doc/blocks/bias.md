# bias

The bias block is a constant-gm (beta multiplier) reference. A diode-connected nMOS unit (Ncn1)
and four repeated units in parallel (Ncn2, one line with m=4) with R1 = 14 kOhm in their source
share one gate line, and a pMOS mirror on top forces equal currents in the two branches. The loop
settles where the 4:1 density difference is dropped across R1, about 5 uA a branch, and the three
output pMOS devices have twice the fins of the core pMOS, so each sources about 10 uA into the diode-
connected nMOS of its consumer (pump, ring and window comparator). The devices are lvt, so the
branch stacks fit in 0.665 V at the slow corner.

A beta multiplier also rests with no current. The start-up is a NOR of ngate and enb that drives
Nkick, which joins pgate to ngate. With en high and ngate near 0 V the NOR output is high, Nkick
pulls pgate down, and the pMOS mirror then pushes current into Ncn1 and lifts ngate. The NOR has
two one-fin rvt pMOS devices in series against a two-fin lvt nMOS, so it switches well below the
operating ngate (about 0.33 V) and its output is under 30 mV in operation. Nkick then sees a
negative gate-source voltage and takes no current from the core. No other stable state exists.
Any state with ngate above the NOR threshold already carries current, and at small currents R1
drops almost nothing, so the four-unit branch conducts about four times the unit branch and the
loop gain stays above one until the designed point is reached.

en low pulls pgate to vdd and ngate to vss, and holds the NOR output low, so the block and its
start-up take only leakage. en high releases the core into the zero-current state, which the
start-up leaves as it does on power-up.

## Ports

| Port | Direction | Function |
|---|---|---|
| en | in | high = on |
| ibias_pump, ibias_ring, ibias_comp | out | about 10 uA each from a pMOS drain into the consumer's diode nMOS |
| vdd, vss | supply | |

The block has 22 transistors and one resistor.

## Bench

bench/bias.sp holds five copies of the block. The first feeds a two-fin lvt diode-connected nMOS
on each output, as the consumers do, and gives the output currents and the power (core and the
three outputs). The second holds its outputs at 0.3 vdd and then 0.5 vdd with voltage sources.
Two more see supply ramps from 0 V over 1 us and over 10 ns, so they start in the zero-current
state, and the start-up time is taken from the start of the ramp to 90 % of the final current
into the diode. The last has en driven low at 0.6 us and high again at 1.2 us through an
inverter, and gives the restart time and the current while off. The transient runs with a 10 ps maximum
step (see the failure note on the start-up bench).

On both ramps the current reaches 90 % of its final value about 0.91 of the way up the ramp
(near 0.64 V at tt), before the supply settles, because the reference runs as soon as its branches
have headroom and its current barely depends on the supply after that. The three outputs are equal in every run, so the
0.3 vdd and 0.5 vdd rows give one of them.

## Supply sensitivity

The outputs are not supply-proof. An operating point of the block alone, ibias_ring held at
0.45 V, gave 3.6 % more current for 3 % more supply at tt and 5.7 % at ss. The two sides of the core
see different drain voltages, and a supply step moves one of them. Stacked core devices and a larger
density ratio (8 or 16 to 1) changed this by under a third, and a cascoded core found a second,
starved operating point, so the block stays as it is and the ring removes the effect on its side
(see the ring block note). The pump and comparator currents are unchanged.

## Results

All figures are schematic, from `python3 -m tyrwake.block bias --corner CORNER`.

| Figure | Unit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| ibias_pump into a diode (ibias_pump_ua) | uA | 10.18 | 10.86 | 9.93 | bench/bias.sp, schematic |
| ibias_ring into a diode (ibias_ring_ua) | uA | 10.18 | 10.86 | 9.93 | bench/bias.sp, schematic |
| ibias_comp into a diode (ibias_comp_ua) | uA | 10.18 | 10.86 | 9.93 | bench/bias.sp, schematic |
| each output at 0.3 vdd (ibias_pump_030_ua) | uA | 10.83 | 11.89 | 10.55 | bench/bias.sp, schematic |
| each output at 0.5 vdd (ibias_pump_050_ua) | uA | 10.12 | 11.04 | 9.72 | bench/bias.sp, schematic |
| Start-up, 1 us ramp, from ramp start (startup_1us_ns) | ns | 911.4 | 927.8 | 916.7 | bench/bias.sp, schematic |
| Start-up, 10 ns ramp, from ramp start (startup_10ns_ns) | ns | 9.07 | 9.27 | 9.11 | bench/bias.sp, schematic |
| Restart after en high (restart_ns) | ns | 0.17 | 0.20 | 0.10 | bench/bias.sp, schematic |
| Output current with en low (ibias_off_na) | nA | 0.315 | 11.008 | 0.010 | bench/bias.sp, schematic |
| Power, core and three outputs (power_uw) | uW | 29.7 | 29.9 | 31.4 | bench/bias.sp, schematic |
