# Loop model

The loop is designed with two models that use the same equations. The linear calculation
(tyrwake/linear.py) gives the crossover, margin, closed-loop bandwidth, peaking and the settling of
a phase or frequency step. The behavioural loop (model/loop.sp, run by tyrwake/model.py) is an
ngspice deck with an ideal PFD, pump and canceller around a phase-integrating oscillator, so that
the sampled nature of the PFD and the canceller's late hand-over are simulated, not approximated.
All figures on this page come from the models, none from the schematic.

## Linear calculation

The open-loop gain is

    G(s) = (g_c*Icp / 2pi) * Z(s) * (2pi*Kvco / s) / N * exp(-s*td)

with Z(s) the filter of R in series with C1, shunted by C2, and td = 3 ns the transfer delay from
the PFD to the canceller's S4 slot. The phase transfer is N*G/(1+G). The bandwidth is its -3 dB
frequency relative to the low-frequency value N, and the peaking its maximum over that value.
Crossover and margin use the exact delay. Time responses use a sixth-order Pade approximation
through python-control, sampled at the reference edges as the PFD sees them.

The gain trim sets icp in proportion to N/Kvco, so that g_c*Icp*R = 0.9 V at N = 18 and 1 GHz/V
(1.0 V at N = 20). The trimmed loop gain is then the same at every N. The pump's unit current is a
fraction of vdd across a resistor of the filter's kind, so when R spreads Icp*R stays put and only
the zero and pole move. The spread below holds Icp*R and scales R, C1 and C2 and the gain
independently, over the 27 combinations of their ends and middle.

| Loop (R = 16 kOhm, C1 = 7 pF, C2 = 0.15 pF) | Crossover | Margin | Bandwidth | Peaking |
|---|---|---|---|---|
| Nominal, any N after trim | 7.86 MHz | 64.6° | 12.56 MHz | 1.19 dB |
| Nominal without the transfer delay | 7.86 MHz | 73.1° | 10.29 MHz | 1.06 dB |
| R ±15 %, C ±10 %, gain ±15 % | 6.66 to 9.10 MHz | 62.8 to 66.1° | 10.33 to 15.19 MHz | 0.90 to 1.64 dB |

These repeat the figures of tyrwake architecture, Loop budget, and of Design review of the plan,
finding 1 (about 12 MHz, 65° and 1.2 dB, and over the spread 10 to 15 MHz, at most 1.7 dB and at
least 63°). The least margin is 62.8°, which the budget rounds
to 63°. Note that the delay widens the closed-loop bandwidth, because it raises the peaking.
Made by `python3 -m tyrwake.linear`. tests/test_linear.py checks the calculation against a
second-order loop in closed form, the nominal point, and a factor-of-2 gain error.

## Settling of a phase step

The transistor loop bench starts at N = 20 and 5.0 GHz from a preset control voltage with a
100 ps phase step, Kvco = 1 GHz/V and the gain trim (g_c*Icp*R = 1.0 V). It has settled when the
phase error t(fdiv) - t(ref) stays within 20 ps over ten reference cycles and the frequency error,
the drift of the phase error over those ten cycles, stays within 100 ppm (4 ps per 40 ns). The
figure is the end of the first window from which every later window passes.

| Case | Linear, `python3 -m tyrwake.linear` | Behavioural, `python3 -m tyrwake.model` |
|---|---|---|
| Canceller on, tt passives | 92 ns | 140 ns (`--n 20`) |
| Canceller off (no transfer delay), tt | 96 ns | 92 ns (`--cancel off`) |
| Canceller on, N = 16, tt | 92 ns | 140 ns (`--n 16`) |
| Canceller on, ss passives | 92 ns | 88 ns (`--corner ss`) |
| Canceller on, ff passives | 172 ns | 176 ns (`--corner ff`) |

The phase bound alone is met from about 68 ns, so the frequency bound decides, and only just. The
phase error undershoots to about -13 ps and then recovers through the filter zero (R*C1 = 112 ns).
That recovery drifts at up to 97 ppm in the linear calculation and 101 ppm in the behavioural loop
at tt. This is why the two differ by 48 ns at tt while their phase error sequences are close. The
transistor loop should therefore run at least 250 ns after the step, and we recommend 400 ns
(100 reference cycles), so that the last ten cycles lie well past the slowest figure above.

## Waking with a frequency offset

A wake that leaves the oscillator 3 to 5 % fast at the preset voltage is a ramp of the divider's
edge timing. The loop closes in bypass, so the delay does not apply.

| Offset | Peak phase error, linear | Settled, linear | Settled, behavioural | Least vctrl, behavioural |
|---|---|---|---|---|
| 3 % fast | 491 ps | 440 ns | 440 ns | 0.087 V |
| 4 % fast | 655 ps | 464 ns | 464 ns | 0.007 V |
| 5 % fast | 819 ps | 484 ns | 484 ns | -0.068 V |

Behavioural runs are `python3 -m tyrwake.model --cancel off --step-ps 0 --offset-pct 3` (and 4, 5)
at tt. All settle within the 1 µs wake budget in the model, but two effects outside the linear
picture matter. At 1 GHz/V an offset of x needs a shift of x*5 V in vctrl, so 3 % ends at 0.20 V,
below vl (0.21 V), and 5 % ends at 0.10 V, below the 0.2 vdd monitor tap (0.14 V), where loss of
lock trips after 256 cycles. Also, the proportional path's pulses (Icp*R over a phase error of up
to a fifth of a cycle) drive vctrl far below its settled value for a few cycles, down to ground and
beyond with the ideal pump. A transistor pump saturates there, so the wake at 4 to 5 % will be
slower than these figures.

## Behavioural loop

model/loop.sp holds the loop and model/vcodiv.sp the oscillator and divider. The deck includes
the corner header (for vdd, rscale and cscale) and runs 1 µs with a 25 ps maximum step in about
13 s. tyrwake/model.py sets the deck's parameters, runs it under build/model/CORNER, reads ref,
fdiv and vctrl with tyrwake.measure and prints phase_error_ps and freq_error_ppm over the last ten
reference cycles, the settling figure above, and the RMS difference of the first 60 cycles of the
phase error sequence from the linear calculation, as a share of the sequence's RMS.
`phase_error_sequence()` gives each reference cycle's t(fdiv) - t(ref), which is the sequence the
transistor loop will be compared with.

The parts are as follows.

- Oscillator and divider. The frequency f0 + kvco*(vctrl - vc0) + ks*(vdd - nominal) is
  integrated on a capacitor as the divided phase in cycles, held as the excess over a free run at
  f0, so that the node stays near zero volts and the solver's tolerance keeps its meaning over a
  long run. fdiv is a tanh square of the sine of the divided phase, so it swings rail to rail with
  about 20 ps edges and the time step follows the 250 MHz edges, not the 5 GHz ring.
- PFD. Edge pulses set an up and a dn latch, and when both are high an ideal line resets them
  after 60 ps.
- Pump. Switched currents of icp with the canceller on and g_c*icp in bypass, where icp is
  the trimmed g_c*Icp*R divided by g_c*R.
- Canceller. S1 steers the pump onto a 100 fF hold capacitor, parked on a copy of vctrl outside
  S1. S3 holds the cycle's charge as a voltage. S4 delivers g_c of it into vctrl over the 950 ps
  slot and resets the hold capacitor to vctrl. S1 opens 240 ps (t_pre) before the PFD's ref edge.
  S2 has no work, because the ideal pump leaves no pedestal. In bypass the pump is joined to vctrl.
- Filter. R, C1 and C2 with the corner's rscale and cscale, preset to vc0 = vdd/2 in the
  operating point.

The behavioural sequence leads the linear one by a few picoseconds over the first ten cycles
(95 ps against 99 ps one cycle after the step), because the sampled pump acts at once while the
continuous calculation spreads each cycle's charge over the cycle. The first 60 cycles differ by
7 % RMS with the canceller on and 9 % in bypass.

| Figure, N = 20, canceller on, 100 ps step, 1 µs | tt | ss | ff |
|---|---|---|---|
| phase_error_ps | 0.048 | 0.055 | 0.047 |
| freq_error_ppm | -0.005 | -0.066 | 0.000 |
| settled_ns | 140 | 88 | 176 |
| linear_difference_pct | 7.0 | 6.7 | 7.4 |

The corners change only the passives and vdd here, since every other part is ideal.

### vcodiv

`.subckt vcodiv vctrl fdiv vdd vss params: f0=5e9 vc0=0.35 kvco=1e9 ks=0 ndiv=20 phase0=0` stands
in for the ring, buffers and divider in a settling run whose pump, canceller, filter, PFD and
phasegen are transistors. It reads the corner header's vdd parameter as the supply's nominal value.

| Port or parameter | Meaning |
|---|---|
| vctrl | control voltage, no load |
| fdiv | divided output, rising where the divided phase passes a whole number, driven through 1 Ohm into 1 pF |
| vdd, vss | supply, which sets fdiv's swing and, through ks, the frequency |
| f0, vc0, kvco | f = f0 + kvco*(vctrl - vc0), in Hz, V and Hz/V |
| ks | supply gain in Hz/V, against the header's vdd |
| ndiv | divide ratio |
| phase0 | divided phase at time 0, in reference cycles (0.025 is 100 ps at 250 MHz) |

A deck that uses the subcircuit should set `.options reltol=1e-4 chgtol=1e-18`, for the reason in
the failure note on the behavioural PFD latch. model/vcodiv_check.sp runs it alone with
vctrl 0.1 V above vc0, vdd 10 mV high and ks = 8 GHz/V. `python3 -m tyrwake.model --check-vcodiv`
gives fdiv at 259.000 MHz against 259.000 MHz from the formula, with 20 to 80 % edges of 12.4 ps
at tt and 13.5 ps at ss. The same deck with the default tolerances, run once at tt, gave
258.992 MHz (31 ppm low) and 19 ps edges, because the solver then steps across fdiv's edges too
coarsely for the crossings to be placed well.

## What was not run

No parameter is fitted to a block bench yet. g_c = 0.5, Kvco = 1 GHz/V and the ideal 60 ps reset
are assumed, and the figures move with them. The supply ripple run, the wake through the logic and
the comparison with the transistor loop are not part of this model yet. The linear calculation
treats the pump as continuous and ignores the 4 % rounding of the trim codes.
