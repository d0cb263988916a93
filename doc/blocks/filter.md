# filter

The loop filter is a 16 kOhm resistor in series with C1 = 7 pF, hung from vctrl. It has no shunt
capacitor of its own. The canceller's three 50 fF capacitors sit on vctrl (or on the pump output,
joined to vctrl through the canceller's switch) and make up C2 = 0.15 pF, so the loop sees
R = 16 kOhm, C1 = 7 pF and C2 = 0.15 pF as in "tyrwake architecture", section Loop budget. Both passives
scale with the corner (rscale, cscale).

The preset joins both vctrl and the C1 node (c1top) to one of the ladder taps vl, vm or vh from the
window comparator, so that start-up, calibration and wake begin with no charge left to move through
R. Presetting vctrl alone would leave C1 charging through R for about 112 ns. The window
comparator's ladder is stiff (1 kOhm) only while the code is not 00, and 25 kOhm otherwise.

Each tap has its own switch type: nMOS to vl (0.3 vdd), pMOS to vh (0.7 vdd) and a transmission
gate to vm (0.5 vdd), where neither half is strong alone. The switches on c1top are large and lvt
(160 fins to vl, 256 to vh, 96 and 96 to vm), because C1 must settle through them and the tap's
own 0.2 to 0.25 kOhm within 20 ns at ss, where the rvt switches used before took 23 ns. Their
leakage in lock stays small although they are lvt. In lock the idle ladder holds vl at 0.3 vdd,
and c1top sits above it, so the vl switch sees its gate 0.2 V under its source. The vh switch
likewise sees its gate 0.2 V over its source, and the vm pair only leaks across the difference
between c1top and vm. The switches on vctrl are two rvt fins each, since vctrl follows the C1 node
through R and any charge they inject at release lands on C2.

| preset1 | preset0 | vctrl and c1top |
|---|---|---|---|
| 0 | 0 | released |
| 0 | 1 | joined to vl |
| 1 | 0 | joined to vm |
| 1 | 1 | joined to vh |

## Ports

| Port | Direction | Function |
|---|---|---|---|
| vctrl | inout | control voltage, pump side of R, ring input |
| preset0, preset1 | in | preset code, see the table above |
| vl, vm, vh | in | ladder taps at 0.3, 0.5 and 0.7 vdd |
| vdd, vss | supply | |

The block has 26 transistors (18 in the decode, 8 switches), four resistors and one capacitor. Three
of the resistors are 1 MOhm bleeders from the decode's inner nodes (lx and mx in the NOR gates, hx in
the NAND) to vss. Released, both presets are low, so each of these nodes sits between two off
devices with only leakage to set it, and at -40 °C ngspice found no operating point for the filter
bench (failure note "filter: no operating point at -40 C"). In the released state the bleeders
carry nothing, and while presetting they draw under 1 µA.

## Bench

bench/filter.sp loads the filter as in the loop: the canceller in bypass, a disabled pump, and
the window comparator, whose ladder gives the taps and whose comparators watch vctrl on a 250 MHz
clock. The pump and the comparator take 10 uA each from a pMOS mirror like the bias block's. C1
starts discharged. The code steps 11, 01, 10 and 00 at 2, 32, 62 and 92 ns, through 1 kOhm with
20 ps edges, so the ladder switches on and off with the code as in the loop. settle_ns is the worst
time, over the three steps, from the code edge to the last moment either node is more than 2 mV
from its tap. The release step is vctrl 20 ns after release less vctrl just before it, and the
release peak is the largest excursion in those 20 ns.

## Measured figures

Schematic figures, all with the bleeders. The tt, ss and ff columns come from `python3 -m
tyrwake.block filter --corner CORNER`, and the four crossings from `python3 -m tyrwake.crossings`
(doc/crossings.md), the same deck with its corner header changed.

| Figure | tt | ss | ff | slow-cold | fast-hot | ss devices, ff passives | ff devices, ss passives |
|---|---|---|---|---|---|---|---|
| settle_ns | 11.4 | 16.1 | 8.1 | 15.3 | 9.0 | 11.4 | 12.2 |
| settle_step0_ns (0 V to vh) | 11.4 | 16.1 | 8.1 | 15.1 | 9.0 | 11.4 | 12.2 |
| settle_step1_ns (vh to vl) | 9.5 | 13.4 | 7.0 | 11.8 | 7.7 | 9.3 | 11.0 |
| settle_step2_ns (vl to vm) | 10.9 | 15.2 | 7.6 | 15.3 | 8.5 | 11.1 | 11.2 |
| release_step_mv | 0.20 | 5.39 | -0.04 | 0.11 | 6.65 | 4.43 | -0.05 |
| release_peak_mv | 1.20 | 6.15 | 1.36 | 1.00 | 7.76 | 5.33 | 1.25 |
| CPU of the run (s) | 112 | 115 | 115 | 110 | 109 | 102 | 110 |

The preset settles within 20 ns everywhere, at worst 16.1 ns at ss. Before the bleeders the deck
found no operating point at slow-cold and with ff devices and slow passives. The tt, ss and ff
figures lie within 0.1 ns and 0.14 mV of the earlier runs without them (the earlier tt and ff runs
also predate the pump's doubled up source).

Not run: the doubled wire load (cwire = 0.3 fF).

At 125 °C (ss, fast-hot and ss devices with fast passives) vctrl drifts up by 4 to 7 mV in the 20 ns
after release, about 0.2 µA of leakage into vctrl. It grew from 4.1 to 5.4 mV at ss when the pump's
up source was doubled, which points at the disabled pump's up side as the main source. In the loop
the pump is enabled when the preset is released and takes this up as a small static error, which
the loop runs have to show.
