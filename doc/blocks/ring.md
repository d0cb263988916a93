# ring

The oscillator is a ring of eight inverters in which p(k) drives p(k+5). Each inverter adds a delay
of T/8 and an inversion, so the eight nodes are the eight phases in order (p(k+1) lags p(k) by T/8,
25 ps at 5 GHz). Weak back-to-back inverters join p(k) and p(k+4). They hold every stage differential
and make the four pseudo-differential stages. Every main and cross-coupling device is four repeated
instances, because threshold mismatch is per device and only repetition averages it.

All pMOS sources share one rail, fed by a stacked pMOS current source and held by 200 fF. The rail
supplies the charge of the eight rising edges, so the frequency follows the rail current divided by
node capacitance and rail voltage (about 0.46 V at tt). The rail current is 4.5 times the current in
the rail mirror's diode. That current is four times ibias_ring (40 uA) plus a share from vctrl through
a degenerated slvt device and 25 kOhm, and the vctrl share sets Kvco. The band banks set the range.

ring_en low turns the rail source off, pulls the rail to vss and holds p0 high. Every other node then
falls, which is a state the ring leaves at once when ring_en rises. The one holding device on p0 adds
about 0.05 fF to a node of several fF. The phase nodes swing from vss to the rail, not to vdd, so the
buffers have a low trip point.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | in | control voltage, gate only |
| ring_en | in | high runs the ring, low stops it in the state above |
| ibias | in | 10 uA sourced into the internal diode nMOS |
| p0..p7 | out | phases, swing vss to the rail |
| vdd, vss | supply | |

## Measured figures

All figures are schematic, from `python3 -m tyrwake.block ring --corner CORNER`. Bench ring holds the
ring, eight band banks, eight buffers, the bias block, the divider on tap0 at N = 20 and tapload on the
other seven taps. It runs band 16 at vctrl = 0.5 vdd, takes Kvco from vctrl + 10 mV and Ks from vdd +
10 mV on every block, and measures over five periods of lane0.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_ghz, band 16 at 0.5 vdd | 4.720 | 3.695 | 5.263 |
| kvco_ghz_per_v | 0.69 | 0.20 | 2.37 |
| ks_ghz_per_v | 10.4 | 9.4 | 8.0 |
| step01_ps, lane0 to lane1 | 26.4 | 33.6 | 23.7 |
| ring_mw (vdd: ring, banks, bias, divider, tap loads) | 0.165 | 0.124 | 0.199 |

Two figures miss the loop budget. Ks is above 8 GHz/V at every corner. An earlier tt run with a
bias stand-in on a fixed supply gave 3.8 GHz/V, so most of it comes with the bias current, through the
fixed share. Kvco from the slvt control device moves from 0.20 to 2.37 GHz/V over corners, outside
0.5 to 1.8. The restart after ring_en was not simulated. The ring contains 143 devices.
