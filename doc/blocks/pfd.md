# pfd

The pfd is the tri-state phase-frequency detector that drives the pump. Each input has its own
resettable TSPC flop with D tied high: a rising edge of ref sets up, a rising edge of fdiv sets dn. When
both are set, a NAND of the two drives the shared clear through a delay of two stacked and two plain
inverters, so both outputs stay high together for the reset delay before they clear. That overlap keeps
the pump on for every phase error however small, so there is no dead zone.

The pump steers its current with both polarities, so each output and its complement are made by
matched paths from one static node: an inverter and a pass gate that is always on, each followed by an
output inverter of three fins. Every device is slvt, because its delay varies less over the corners
than rvt and the reset delay has to stay inside 40 to 80 ps at all three. The block has 50 devices.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref | in | reference from phasegen, rising edge sets up |
| fdiv | in | divider output, rising edge sets dn |
| up, upb | out | pump up request and its complement |
| dn, dnb | out | pump down request and its complement |
| vdd, vss | supply | |

## Measured figures

Bench bench/pfd.sp, schematic, with ref and fdiv at 250 MHz through inverters with 20 ps source
edges and each output loaded by four fins of nMOS and four of pMOS gate. fdiv is offset by -200 to
+200 ps (negative is fdiv early) and the pulse widths are taken in the third cycle. reset_ps is the
width of both pulses at zero offset. dead_zone_ps is the largest tested offset (1, 2, 5, 10 or 20 ps,
each sign) at which the net width up - dn moved by less than half the offset, or 0 if none did.

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_ps | 54.8 | 73.9 | 42.8 |
| dead_zone_ps | 0.0 | 0.0 | 0.0 |
| complement_skew_ps (largest of the four edges) | 3.4 | 4.5 | 2.7 |
| up width at +200 ps offset (ps) | 254.9 | 273.7 | 242.8 |

Every run was `python3 -m tyrwake.block pfd --corner CORNER`. The widths at each offset are in the
run logs (build/bench/pfd/CORNER/pfd.log) as up_*_ps and dn_*_ps.

## Notes

The flops hold their state on dynamic nodes, and ngspice finds no DC operating point for them with the
BSIM-CMG model. The bench therefore starts its transient with `uic`, and so must any deck that joins
this block (see the failure note on the pfd operating point).

Not run: the slow-cold and fast-hot checks at 0.665 V, the passives spread against the transistors, and the doubled wire load (cwire = 0.3 fF).
