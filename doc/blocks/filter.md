# filter

The loop filter is a 16 kOhm resistor in series with C1 = 7 pF, hung from vctrl. It has no shunt
capacitor of its own. The canceller's three 50 fF capacitors sit on vctrl (or on the pump output,
joined to vctrl through the canceller's switch) and make up C2 = 0.15 pF, so the loop sees
R = 16 kOhm, C1 = 7 pF and C2 = 0.15 pF as in "tyrwake architecture", section Loop budget. Both passives
scale with the corner (rscale, cscale).

The preset joins both vctrl and the C1 node (c1top) to one of the ladder taps vl, vm or vh from the
window comparator, so that start-up, calibration and wake begin with no charge left to move through
R. Presetting vctrl alone would leave C1 charging through R for about 112 ns. Each tap has its own
switch type: nMOS to vl (0.3 vdd), pMOS to vh (0.7 vdd) and a transmission gate to vm (0.5 vdd),
where neither half is strong alone. The switches on c1top are large (96 rvt fins to vl, 224 rvt
fins to vh, 64 and 64 lvt fins to vm), because C1 must settle through them and the tap's own 0.2
to 0.25 kOhm in 20 ns. We use rvt and lvt rather than slvt there to keep their leakage at 125 C
low, since they stay on the C1 node in lock. The switches on vctrl are two rvt fins each, since
vctrl follows the C1 node through R and any charge they inject at release lands on C2.

| preset1 | preset0 | vctrl and c1top |
|---|---|---|
| 0 | 0 | released |
| 0 | 1 | joined to vl |
| 1 | 0 | joined to vm |
| 1 | 1 | joined to vh |

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | inout | control voltage, pump side of R, ring input |
| preset0, preset1 | in | preset code, see the table above |
| vl, vm, vh | in | ladder taps at 0.3, 0.5 and 0.7 vdd |
| vdd, vss | supply | |

The block has 26 transistors (18 in the decode, 8 switches), one resistor and one capacitor.

## Bench

bench/filter.sp loads the filter with the canceller in bypass and a disabled pump, as in the loop.
A 1 kOhm resistor ladder with taps at 0.2, 0.3, 0.5, 0.7 and 0.8 vdd stands in for the window
comparator's ladder. Both nodes start at 0 V. The code steps 11, 01, 10 and 00 at 2, 32, 62 and
92 ns, through 1 kOhm with 20 ps edges. settle_ns is the worst time, over the three steps, from
the code edge to the last moment either node is more than 2 mV from its tap. The release step is
vctrl 20 ns after release less vctrl just before it, and the release peak is the largest excursion
in those 20 ns.

## Measured figures

All figures are schematic, from `python3 -m tyrwake.block filter --corner CORNER`.

| Figure | tt | ss | ff |
|---|---|---|---|
| settle_ns | 14.3 | 17.5 |  |
| settle_step0_ns | 14.3 | 16.7 |  |
| settle_step1_ns | 12.4 | 17.5 |  |
| settle_step2_ns | 11.7 | 14.0 |  |
| release_step_mv | -0.025 | 2.029 |  |
| release_peak_mv | 0.22 | 2.03 |  |

step0 is 0 V to vh, step1 vh to vl and step2 vl to vm. At ss vctrl moves 2.0 mV in the 20 ns
after release, and it was 2.5 mV with the earlier slvt switches, so the preset switches are not
the main source. The likely source is the disabled pump's leakage into vctrl through the canceller
in bypass at 125 C, which has not yet been confirmed by a run without the pump.

The ff run does not complete. ngspice fails to find the operating point (node voltages become
NaN) with the disabled pump in the bench. The same deck without the pump settles in 11.8 ns at
ff, but that run is not the bench and is not counted. Not run: the slow-cold and fast-hot
crossings and the doubled wire load.
