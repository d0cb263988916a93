# ring

The oscillator is a ring of eight inverters in which p(k) drives p(k+5). Each inverter adds a delay
of T/8 and an inversion, so the eight nodes are the eight phases in order (p(k+1) lags p(k) by T/8,
25 ps at 5 GHz). Inverters of a third of the strength join p(k) and p(k+4) back to back. They hold
every stage differential and make the four pseudo-differential stages. The inverters are slvt,
pMOS 32 fins and nMOS 23 fins, cross-coupling 9 and 9, and every main and cross-coupling device is
four repeated instances, because threshold mismatch is per device and only repetition averages it.
The netlist writes each such group as one device line with m=4, which ngspice evaluates as one
device, and the spacing bench writes it out again as four devices, each with its own offset.

All pMOS sources of the ring share one node, the rail, held by 800 fF. The frequency follows the
rail current, about 1.3 mA at tt and 5 GHz, and the rail settles where the inverters draw that
current, 0.32 to 0.38 V over corners. We run the ring at this current because its random jitter is
set by the relative noise of the rail current and of the stage nodes, both of which fall as the
current rises (design review, finding 19). The ring block and its banks draw 3.4 mA at tt
(2.4 mW), against the 3 mW that the plan's power budget gives the ring and bands.

## Rail current

Two pMOS feeds meet on the rail.

| Share | Source | At tt, vctrl = vdd/2 |
|---|---|---|
| fixed | a mirror of the second Widlar source, equal devices on both sides, cascoded | 1.03 mA |
| control | a 1:4 return of the control pair's difference, straight into the rail | 0.22 mA |

The fixed share comes from two Widlar stages in a row. The first takes its diode current mostly
from its own 9 kOhm resistor (40 uA) and from ibias (10 uA), and makes about 0.35 mA. A pMOS mirror
feeds that into the second stage's rvt diode, whose slvt Widlar makes 1.18 mA across 95 Ohm. The
rail mirror's two sides are equal devices, but the rail source has only 0.13 V across it against
the diode side's gate voltage, so the fixed share is 0.87 of the Widlar current at tt (0.72 to
0.93 over corners and crossings, see the supply gain by term below).
Each stage passes the relative change of its input current reduced by about nUt/(dV + nUt), a
fifth, so the fixed share follows the supply and the bias block's noise only weakly. The Widlar's
output devices and both sides of the rail mirror are series pairs of twice the fins. A pair acts
as a device of twice the gate length, which cuts the drain-induced barrier lowering that otherwise
moves these currents with their drain voltages at 0.1 to 0.15 V (see the failure note on the
mirror's drift). The rail source's cascode gate comes from a replica, Rk and Nkc, whose current is a
degenerated copy of the second diode's, so cmid sits about 0.13 V under vdd.

The control pair, Nc with vctrl on its gates and Nm with the ring's own vdd/2 on theirs, each over
6.2 kOhm, gives (vctrl - vdd/2)/6.2 kOhm, which their equal gate-source voltages leave free of the
threshold and its corner. Nm's current is returned at 1.5 times, so the share falls when vdd rises
at a fixed vctrl, which is the ring's supply compensation. A standing current of about 65 uA from a
degenerated copy of the second diode keeps the control diode on down to the low monitor tap. The
difference is returned 1:4 into the rail, where the return device has about 0.3 V across it.

Every current that the control path adds or subtracts has a resistor in its source, because the
offsets of subthreshold copies set the ring's frequency spread under mismatch (finding 20). The
ring's own devices, and not the bias block's, set the spread now: the spacing bench at tt puts the
untuned seeds between 0.883 and 1.078 of the oscillator without mismatch, rms 5.2 %.

ring_en low cuts the first diode's feed and pulls it low, turns off both mirrors and the control
return, turns the rail cascode off, empties the rail and pulls p0 up. The stopped inverters' large
pMOS leak p0 back towards the empty rail, so it sits at 0.19 V at tt while every other phase sits
at vss, which is enough to break the symmetry for the restart. Each of these switches is
far stronger than the node it holds, so the stopped ring has an operating point at every corner.
While stopped the ring block and banks draw 0.16 mA at tt, mostly the control pair and its vdd/2
divider (operating point of the ring bench with ring_en low). After
ring_en rises the bias chain and the ring start within 1.1 ns.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | in | control voltage, gate only |
| ring_en | in | high runs the ring, low stops it as described above |
| ibias | in | 10 uA sourced into the first Widlar diode |
| p0..p7 | out | phases, swing vss to the rail |
| vdd, vss | supply | |

The ring contains 223 transistors (164 before this revision), 12 resistors and 2 capacitors besides
the wire loads.

## Measured figures

All figures are schematic, from `python3 -m tyrwake.block ring --corner CORNER`, with the crossing
headers of tyrwake/spice.py for the four crossings. bench/ring.sp holds the bias block, the ring,
eight band banks, eight buffers into their lanes and a tapload on every tap. Each run starts the
ring from its stop state 100 ps in and measures lane0 from its 4th to its 8th rising edge. The band
is 8. kvco_ghz_per_v is (f(vh) - f(vl))/(vh - vl) as the gain trim measures it, and ks_ghz_per_v
comes from runs at vdd - 3 % and vdd + 3 % on every block with vctrl fixed at vdd/2 of the nominal
supply. headroom_mv is the least drain-source voltage, averaged over the measured periods, of every
bias, V-to-I and rail device over the vl, vm and vh runs. iring_ua is the supply current of the ring
block and the banks at vm.

| Figure | tt | ss | ff | slow-cold | fast-hot | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|---|
| f_ghz, band 8 at vdd/2 | 5.410 | 4.115 | 6.981 | 4.427 | 6.543 | 5.251 | 5.141 |
| kvco_ghz_per_v | 1.384 | 0.988 | 1.873 | 1.131 | 1.517 | 1.250 | 1.473 |
| span_pct, vl to vh | 7.16 | 6.39 | 7.89 | 6.80 | 6.17 | 6.34 | 8.42 |
| ks_ghz_per_v | 1.15 | 1.54 | 1.03 | 0.95 | 2.16 | 2.59 | 0.60 |
| headroom_mv | 129.5 | 121.6 | 139.9 | 127.5 | 118.2 | 113.5 | 148.9 |
| iring_ua | 3362 | 2837 | 4062 | 2851 | 3954 | 3607 | 3080 |
| rail_v | 0.361 | 0.343 | 0.364 | 0.380 | 0.323 | 0.368 | 0.341 |
| start_ns | 0.80 | 0.93 | 0.65 | 1.02 | 0.60 | 0.74 | 0.85 |

Every device keeps more than 100 mV and |Ks| stays under 4 GHz/V at each corner and crossing. The
rail stays at or under 0.38 V, so at slow and cold with vctrl at vh the rail source and its cascode keep
their 100 mV each at 0.665 V (findings 13 and 29). Kvco scales with the frequency, and band 8 at ff
and fast-hot runs at 6.5 to 7 GHz, so the bands that hold 5.0 GHz there have less gain; the loop
bench's calibration gives the gain it trims to. The ring does not move vctrl when it starts
(kick_mv under 0.005 mV at every corner).

## Supply gain by term

The ring's frequency follows the current into the rail, and two pMOS groups feed it. The rail
cascode (Nrc) passes the fixed share, the rail mirror's copy of the second Widlar source (Nf over
Rw). The control return (Nco) passes the control share, four times the control pair's difference
plus its standing current. The pair compares vctrl with the ring's own vdd/2 divider, so a higher
vdd raises vmid and lowers the control share. This is the ring's supply compensation. Near the
operating point f goes as I_rail to the power alpha, so a relative change in one part of the rail
current moves f by alpha times that change, weighted by the part's share of I_rail. Ks (df/dvdd
at fixed vctrl) then splits into four terms:

| Term | What moves with vdd | Computed as |
|---|---|---|
| ks_widlar | the second Widlar's current, carried by the fixed share | alpha f s_fixed dI_w/I_w / dvdd |
| ks_mirror | the fixed share against the Widlar current, the rail mirror's drift with its drain voltage | alpha f s_fixed (dI_fixed/I_fixed - dI_w/I_w) / dvdd |
| ks_control | the control share, driven by the vdd/2 reference | alpha f s_control dI_control/I_control / dvdd |
| ks_rest | the oscillator itself at a fixed rail current | Ks less the three above |

bench/ring_supply.sp holds the same blocks as the ring bench and starts and measures the ring
the same way, at band 8. Its ring is a copy that tyrwake/ring_supply.py makes from the cell
netlist, with 0 V sources in series with the Nrc drains, the Nco drains and Rw, and their mean
currents are taken over the same four periods as the frequency. Five runs are made. Three have
vctrl at vdd/2 of the nominal supply and every block at vdd, vdd - 3 % and vdd + 3 %. Two have the
nominal supply and vctrl 5 % of vdd either side of vdd/2, and give alpha = d ln f / d ln I_rail.
f, the shares and the relative changes are taken against the nominal run, and dvdd is 6 % of vdd.

All figures are schematic, from `make ring-supply CORNER=name` (`python3 -m tyrwake.ring_supply
--corner name`) at each corner and crossing, with the crossings' corner headers from
tyrwake/spice.py. CPU is that of the five ngspice runs, two at a time.

| Figure | Unit | tt | ss | ff | slow-cold | fast-hot | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|---|---|
| f_ghz, band 8 at vdd/2 | GHz | 5.410 | 4.115 | 6.981 | 4.427 | 6.543 | 5.251 | 5.141 |
| i_rail_ua, into the rail | uA | 1257 | 1016 | 1548 | 1091 | 1446 | 1229 | 1187 |
| fixed_share of the rail current |  | 0.819 | 0.794 | 0.826 | 0.828 | 0.797 | 0.779 | 0.827 |
| i_widlar_ua, through Rw | uA | 1180 | 1019 | 1404 | 1012 | 1390 | 1339 | 1054 |
| mirror_ratio, fixed share over Widlar |  | 0.872 | 0.791 | 0.911 | 0.892 | 0.829 | 0.715 | 0.931 |
| alpha |  | 0.642 | 0.610 | 0.641 | 0.675 | 0.590 | 0.591 | 0.714 |
| ks_widlar | GHz/V | 1.00 | 0.91 | 1.11 | 0.82 | 1.36 | 1.33 | 0.84 |
| ks_mirror | GHz/V | 0.67 | 0.91 | 0.42 | 0.57 | 1.15 | 1.53 | 0.23 |
| ks_control | GHz/V | -0.40 | -0.18 | -0.48 | -0.37 | -0.18 | -0.15 | -0.38 |
| ks_rest | GHz/V | -0.13 | -0.10 | -0.23 | -0.09 | -0.16 | -0.17 | -0.11 |
| ks_ghz_per_v, total | GHz/V | 1.15 | 1.54 | 0.83 | 0.94 | 2.17 | 2.54 | 0.59 |
| CPU of the bench | s | 83 | 76 | 87 | 84 | 87 | 88 | 85 |

|Ks| stays under 4 GHz/V at every corner and crossing, with 2.54 GHz/V at ss with fast passives the
largest. The Widlar term is the largest part at most corners (0.82 to 1.36 GHz/V), since the second
Widlar's current rises 1.2 to 2.2 % over the 6 % supply step. The rail mirror adds to it. The fixed
share is only 0.72 to 0.93 of the Widlar current, and its drift against the Widlar current grows as
that ratio falls, from 0.23 GHz/V at ff with slow passives (ratio 0.93) to 1.53 GHz/V at ss with fast
passives (ratio 0.72). The vdd/2 reference takes back about half of the Widlar term at tt, ff and
ff with slow passives but only about a ninth at ss with fast passives and at fast-hot, which is why
those two crossings carry the largest Ks. The oscillator's own term is small and negative (-0.09 to
-0.23 GHz/V).

As a check, the frequencies agree with the ring bench's in the measured figures above at every
corner and crossing, and the totals within 0.05 GHz/V everywhere but ff (0.83 against 1.03 GHz/V),
where the two benches' four-period measurements differ by 0.2 GHz/V, 8 MHz in 7 GHz. A one-off copy
of this deck measured from lane0's 12th to its 20th rising edge (6 ns runs), made at tt on an
earlier state of the ring, moved every term by less than 0.002 GHz/V, so the four periods after the
start are settled enough for this split.
