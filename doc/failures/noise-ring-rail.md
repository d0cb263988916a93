# The ring's rail current noise sets the random jitter

## What failed
The first complete run of the noise bench at tt (schematic estimate) gave rj_ps = 8.49, against
the specification's 4 ps rms over 10 kHz to 100 MHz. The rail term alone was 7.7 ps and the
eight stage nodes 3.5 ps, while pump, filter resistor, buffers and reference together stayed
under 0.9 ps. The free-running ring came out at -67.6 dBc/Hz at 1 MHz offset.

Part of the first figure was an overcount. The frozen points held the rail with one source, so
the inverters' pMOS noise was read both at their stage nodes and at the rail. The bench now
splits the rail (ring_split), so the rail term is the rail source's alone, and the tt estimate
fell from 8.49 to 7.91 ps. The row still misses.

## Cause
The ring's frequency follows its rail current. Charge kicks into the rail give 0.119 rad/fC,
nearly flat over the cycle (0.111 to 0.125 rad/fC). Kvco over the rail source's gain per volt,
both measured on the running ring at the calibrated band and vctrl (1.152 GHz/V and 56.8 µA/V
at 178.9 µA), gives 0.128 rad/fC, so the two agree within 7 %. The current that the rail source
delivers carries 5.2e-22 A²/Hz of white noise at 100 MHz and 1.9e-20 A²/Hz at 10 kHz at tt. The
loop high-passes the ring's noise at about 12 MHz, and what is left peaks near 4 MHz offset,
well inside the band of the row.

The rail source is not where that noise comes from. Ranked by noise component at one frozen
point (the bench's table, share of the white noise at 100 MHz), the rail current's noise is:

| Devices | Share |
|---|---|
| rail-mirror diode Nd1 to Nd4 | 24.9 % |
| Widlar resistor Rw | 20.2 % |
| supply-compensation copy Nq, Nqo and Nqd | 33.5 % |
| rail source Nrs1 to Nrs4 | 5.7 % |
| Widlar devices Nf1 to Nf4 | 3.7 % |
| control-share return Nmo | 2.4 % |

Every one of these is channel or resistor thermal noise. Flicker is 5.2 % of the rail term's
variance over the band. So the noise is the bias chain's thermal noise at the rail mirror's
gate (vbp), copied into the rail at the mirror's ratio of 100/16.

An earlier version of this note ranked the devices by ngspice's `onoise_total_<device>` entries
and put Nqo, Nqd and Nq first and the rail source last but two. For the OSDI BSIM-CMG devices
those integrated entries are not the device's noise. In one frozen point swept from 100 MHz to
10 GHz their squares summed to 1060 times the square of onoise_total, while the resistors'
entries summed to 0.24 of it, as they should. The bench now reads the density vector of every
noise source from the spectrum plot of a .noise run with a summary count, and checks that they
sum to the total.

## Fix
Not made in the ring. Both directions that the earlier note gave fail:

- A capacitor from vbp to vdd filters the tuning path too. The control share's device Nc and
  the reference return Nmo drain into vbp, so vctrl reaches the rail through the same node. To
  cut the noise near its 4 MHz peak the capacitor's corner must lie well under 4 MHz, which puts
  a pole in the tuning path below the loop's 12 MHz bandwidth.
- Longer (stacked) mirror devices lower flicker, and flicker is 5.2 % of the variance, so they
  gain at most that.

A fix must lower the bias chain's thermal noise against the rail current: more ring current at
a higher rail, a lower rail-mirror ratio and no subtractive copy of ibias. If the rail source's
gate is filtered after all, the control share must first be taken off that node. These are the
directions of finding 19 in the design review's section "Review of logic, model and corners".

## Run that showed it
`python3 -m tyrwake.noise --corner tt --workers 1`, before and after the rail was split in the
frozen deck. The sensitivity check, the ranking by component and the flicker share are from
`python3 -m tyrwake.noise --corner tt --workers 2` with the bench's rail check and component
table. The onoise_total comparison is one frozen point of the same bench's frozen deck, with
its integrated plot written as well.
