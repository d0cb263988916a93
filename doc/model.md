# Loop model

The behavioural PLL, model/tyrwake_model.sp, is a drop-in for the transistor top level. Its
subcircuit tyrwake_model has the ports of ip/tyrwake.sp in the same order, so a deck can swap one
for the other, and its parameters carry the figures fitted to the blocks at a corner. The
oscillator, the pump with canceller and filter, and the comparators are Verilog-A, compiled by
OpenVAF. The reference halver, switch slots, phase detector, lock window, canceller retiming and
the divider's output delay are XSPICE digital models. The model draws no 5 GHz edges. It
integrates the divided phase and gives fdiv directly, and a 1 us run takes about 5 s of CPU.

The model bench, `python3 -m tyrwake.model` (`make model CORNER=...`), measures the blocks
through their transistor netlists at one corner, fits the model, and works out the bandwidth,
peaking, supply jitter, wake and drift figures from it. Under signoff it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and runs in $SIGNOFF_DIR; outside it tyrwake.spice.Context makes the same from
the corner's name. Nothing is shared between corners or runs, and no cache is written.

## Using the model

The Verilog-A files are compiled before a deck is read.
`tyrwake.model.compile_models(folder)` runs `openvaf model/NAME.va -o FOLDER/NAME.osdi` for each
of tyrwake_osc, tyrwake_filter, tyrwake_wincomp and tyrwake_edge, and adds the `osdi` lines to
the folder's .spiceinit. A process compiles them once, into the first folder that asks, and the
later run folders of the same process load those files. Build output never goes in the repository.

```
.include tyrwake_model.sp
xpll clk500 cancel_req bias_en ring_en pump_en preset0 preset1 band0 band1 band2 band3 band4
+ icp0 icp1 icp2 icp3 icp4 icp5 n0 n1 n2 n3 lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7
+ ref fdiv vctrl in_window above below out_high out_low cancel_on vdd vss tyrwake_model
+ vddn=0.7 ks=-0.75e9 gc=1.08 carry=0.41 ...
```

`fit = tyrwake.model.fit(ctx)` measures the blocks and returns a `Fit`. `fit.params(n)` gives
every instance parameter for a run at ratio n (the band table, trimmed pump, canceller, delays,
and vinit at the lock voltage of the band the search would pick), and `model_line(values)` writes
the instance line.

Every input is read as a level against half of v(vdd, vss), so the logic can drive the inputs
through a dac_bridge or through resistors. Every output swings from 0 to vddn. clk500 must run at
500 MHz with a 50 % duty cycle, because the four switch slots are its half periods.

| Port | Dir | Model |
|---|---|---|
| clk500 | in | halved to the reference, both edges make the four 1 ns slots S1 to S4 |
| cancel_req | in | registered at the start of S2, then drives cancel_on |
| bias_en | in | low stops the ring and the pump |
| ring_en | in | low holds the divided phase where it is, high runs it on at once |
| pump_en | in | low leaves the filter floating; the pump's gain follows it with a first-order lag of tstart |
| preset0, preset1 | in | 01 vl, 10 vm, 11 vh, 00 released, joining vctrl and the C1 node to the tap through rpre |
| band0..band4 | in | band code, band4 the most significant |
| icp0..icp5 | in | pump trim code, icp5 the most significant |
| n0..n3 | in | N = 16 + code |
| lane0..lane7 | out | not modelled, 1 MOhm to vss |
| ref | out | the phase detector's reference, tpre after S1 opens |
| fdiv | out | tdiv after the divided phase passes a whole cycle |
| vctrl | out | control voltage |
| in_window | out | up sampled twin after ref, dn twin after fdiv, registered on the falling ref |
| above, below | out | vctrl over 0.7 vdd + offset_above, under 0.3 vdd + offset_below |
| out_high, out_low | out | vctrl over 0.8 vdd + offset_high, under 0.2 vdd + offset_low |
| cancel_on | out | canceller mode |
| vdd, vss | supply | vdd moves the ring by ks and sets the ladder taps |

| Parameter | Unit | Meaning | From |
|---|---|---|---|
| fl0..fl31, fm0..fm31, fh0..fh31 | Hz | ring frequency of each band at vl, vm and vh; with fm at 0 the band is the line through its ends | ring deck |
| vl, vh | V | control voltages of the band table (0.3 and 0.7 of the corner's vdd) | corner |
| vddn | V | the corner's supply, against which ks acts | corner |
| ks | Hz/V | supply gain at fixed vctrl | ring deck |
| tc, tcal | 1/K, °C | relative drift of the frequency with temperature, and the table's temperature | ring deck |
| phase0 | cycles | divided phase at time 0 | the run |
| icpr_zero, icpr_bit0..icpr_bit5 | V | Icp*R of code 0 and of each trim bit, as the loop sees it | pump and charge-path decks |
| tstart | s | time constant of the pump's start after pump_en rises | pump wake deck |
| gc | | long-run share of the net pump charge that reaches the filter | charge-path deck |
| carry | | share of the held charge that waits for the next cycle | charge-path deck |
| share2 | | part of each hand-over made in S2 (the rest in S4) | charge-path deck |
| r, cap1, cap2 | Ohm, F | filter, 16 kOhm, 7 pF and 0.15 pF times the corner's rscale and cscale | corner |
| rpre | Ohm | preset switch (300 Ohm settles 7 pF in 2.1 ns) | design |
| vinit | V | vctrl and the C1 node in the operating point | the run |
| tpre, treset, tdiv | s | ref after S1 opens, detector reset delay, divider delay | charge-path and divider decks |
| twin | s | lock window sampling delay (130 ps) | design |
| offset_above, offset_below, offset_high, offset_low | V | comparator offsets | the run |

The canceller is modelled by its effect on the loop. The pump's charge is gathered on a hold,
copied in S1, brought down to carry times itself in S2, and gc·(1 - carry) of the copy goes into
vctrl in S2 (share2) and S4. In bypass the pump drives vctrl directly, and the logic sets its own
bypass code (icp·g_c). The pump gives out within about 50 mV of either rail.

The pump starts as a first-order rise of its gain after pump_en, tstart·dg/dt = en - g, where en is
1 while pump_en and bias_en are high and g multiplies the pump current. The wake deck gives the
time that the slower of up and dn takes to reach 99 % of its current, and tstart is that time over
ln 100, so the model reaches 99 % at the same moment. Since the pump keeps its bias loops running
in standby, the deck measures under 25 ps at every corner and tstart comes out at a few
picoseconds. Before that change the same start took about 160 ns at tt, which the model left out
(design review, finding 28).

Two details keep the edges exact. OpenVAF's `$bound_step` shrinks the step towards each rising
edge of the divided phase and towards each crossing of clk500 (tyrwake_edge), so the XSPICE
bridges place both within 0.2 ps. Without it the phase error carried a 1.5 ps pattern from the
clock edges. Only the excess of the divided phase over a free run at 250 MHz is integrated, so the
node stays near zero and the solver's tolerances keep their meaning over long runs.

The oscillator's parameter approach (default 0.3) sets how the step closes in on each fdiv edge. At
0.3 ngspice rejects about every other step on the way in. The logic bench sets approach = 1, which
aims each step 0.2 ps past the edge and places it within about 1 ps with a third of the rejections.

## Fitting

The bench runs seven plain decks under model/, each with its parameters at the top, through the
cells that signoff hands over. Each feeds clocks and controls through 1 kOhm or a kit inverter
with 20 ps edges and loads the blocks with their next stage.

| Deck | Blocks | What it gives |
|---|---|---|
| fit_ring.sp | bias, ring, eight band banks, buffers and tap loads | lane0's frequency at a sequence of (band, vctrl, supply) points in one transient |
| fit_pump.sp | bias, pump | static Icp*R (R = 16 kOhm·rscale) of each trim bit and of each code the trim picks |
| fit_wake.sp | bias, pump | up and dn current into a held output after pump_en rises from the disabled operating point, at the N = 20 code |
| fit_powerup.sp | bias, pump | pg from the supply with pump_en low at code 28, as in reset, and the up source's current into a held output against a held pg |
| fit_start.sp | bias, PFD, pump, canceller, filter | operating point with the clocks idle, the starting state of the next deck |
| fit_charge.sp | bias, phasegen, PFD, pump, canceller, filter | fdiv about 85 ps behind ref every cycle, canceller in bypass and then on; then in bypass with the inputs level and with fdiv about 90 ps ahead |
| fit_divider.sp | buffer, divider at N = 20 from 5 GHz, PFD load | divider delay, from the tap's edge to fdiv, modulo the input period |

The ring deck first measures bands 0 and 31 at vl, vm and vh and fills the other bands linearly in
period. For each N from 16 to 20 it picks the band whose lock point lies nearest the middle of the
window, as the search ends, and measures those bands at the same three points, together with any
band that the caller names (the loop bench names its own). It repeats the pick with the
measured values, up to three rounds, and measures any new band. The oscillator runs on the
parabola through the three points of its band. The tuning curve bends, so a line through vl and
vh alone runs 3.3 MHz fast at tt at 0.409 V (band 11, 70 % across the window), where the parabola
is 1.2 MHz slow (ring deck at that point, 4 ps step). The band pick, the trim code and the linear
figures still take Kvco as the slope between vl and vh, as the logic measures it, and the lock
voltage is where the parabola reaches N·fref. Ks is the change at the N = 20 band and vh for
10 mV more supply. The drift is the change at the N = 18 band and vm at the other
end (or, at tt, both ends) of the temperature range.

With the parabola the model bench (`python3 -m tyrwake.model --corner C`, outside sign-off) gave
at tt wake_ns 436.5, drift_room_mv 22.67,
drift_tolerance_pct 4.06 and step_difference_pct 10.69, against 444.5, 17.45, 3.97 and 11.06 with
straight bands in the clean-clone run at 45529bd, and 261 s of CPU against 241 s. At ss it gave
wake_ns 512.7 and supply_pp_ps 4.63 (516.7 and 4.51 before) in 264 s against 236 s. At ff, where
the ring deck now also runs at chgtol 1e-17, it gave wake_ns 372.4, wake_ppm 13.16 and
supply_pp_ps 1.13 (376.4, 9.59 and 1.28 before), and took 408 s against 280 s, 191 s of it the
ring deck. Every model row held its limit at the three corners.

The charge-path deck gives the figures that the static pump misses. ref and fdiv each reach the
detector through an RC and two inverters, so that either can lag, and the offset is taken at the
detector's inputs. The reset delay is the dn pulse's width while fdiv is late. Three runs in
bypass give the pump as the loop sees it: fdiv late, the inputs level, and fdiv early. The up gain
is the slope of the charge per cycle from the level run to the late one, the dn gain the slope
from the early run to the level one (dn_scale is their ratio), and the charge at zero error is
what is left at zero offset (ioffset in the filter model, as a current). The pulse efficiency is
the up gain over the static Icp, so the loop is fitted with the charge that short pulses really
deliver and the charge that the reset pulses move does not enter the gain. At tt the charge at
zero error is -0.04 fC a cycle and dn pulses move 4.5 % more charge than up pulses. With the canceller on, the charge reaching the filter grows from cycle to cycle
towards its final value. The ratio of successive steps is the carry, and the final value over the
bypass charge is gc. share2 is the charge that arrives in the first half of S2 against that of
S4. Note that gc also takes in any net charge that the canceller's switches move every cycle,
because the deck has no run without pump charge to subtract. A gc above 1 (up to 1.09 in these
runs) is that charge or an overshoot of the extrapolation, not a gain of the canceller, and it
makes the fitted loop gain high by as much. The trim code is picked as the logic does, icp = round(28·N/18 · 1 GHz/V /
Kvco) within 14 to 63, with g_c = 1 folded in (TRIM_K of the logic), and the fitted Icp*R at that
code is the measured one.

## Linear calculation

The open-loop gain is

    G(s) = (g_c*Icp / 2pi) * Z(s) * (2pi*Kvco / s) / N * exp(-s*td) * (1 - c) / (1 - c*exp(-s/fref))

with Z(s) the filter of R in series with C1, shunted by C2, td the delay from the pump's pulse to
the middle of the hand-over (3.5 ns less tpre for a hand-over in S4), and c the carry. The phase
transfer is N·G/(1 + G). The bandwidth is its -3 dB frequency relative to the low-frequency value
N, and the peaking its maximum over that value (tyrwake/linear.py). Time responses use a
sixth-order Padé delay and the carry as a first-order lag of its mean wait.

For the plan's loop (R = 16 kOhm, C1 = 7 pF, C2 = 0.15 pF, g_c·Icp·R = 0.9 V at N = 18 and
1 GHz/V, td = 3 ns, no carry) it gives 7.86 MHz crossover, 64.6° margin, 12.56 MHz bandwidth and
1.19 dB peaking, and over R ±15 %, C ±10 % and gain ±15 % 10.3 to 15.2 MHz and at most 1.64 dB
(`python3 -m tyrwake.linear`). Note that the canceller's carry of about one half costs about 11°
of margin at an 8 MHz crossover, because the held share waits one more cycle on average.

The supply row takes 5 mV peak-to-peak at 100 kHz through Ks: the free-running phase of Ks·A/fm
radians, divided by |1 + G| at 100 kHz, as time at the output. The figure is the worst over N. It
is the ring's supply gain through the loop, as the specification's row asks; the change of the reference path's own delay with the supply, which the output follows at 100 kHz, is not included.

## Results

Model figures from the model bench in a clean-clone sign-off run (`signoff run`, bench model) at
each corner, on the schematic netlists of the blocks, with the pump fitted from the three
charge-path runs at a 4 ps step. The CPU is the bench's whole CPU, compile and every ngspice run
included, with eight benches sharing the machine and the bench's independent runs side by side.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bw_min_mhz | at least 6 | 12.02 | 10.02 | 13.16 |
| bw_max_mhz | at most 18 | 12.22 | 10.15 | 13.58 |
| peaking_db | at most 2 | 1.15 | 1.05 | 1.34 |
| wake_ns | at most 1000 | 436.5 | 520.5 | 376.4 |
| wake_ppm | at most 100 | 19.14 | 0.21 | 5.74 |
| supply_pp_ps, linear | at most 20 | 1.17 | 3.65 | 1.75 |
| supply_transient_pp_ps, model transient | | 1.32 | 3.93 | 2.11 |
| margin_min_deg, canceller on | | 66.7 | 68.3 | 65.5 |
| bypass_margin_min_deg | | 73.0 | 73.3 | 71.6 |
| step_difference_pct | | 12.1 | 19.6 | 12.5 |
| drift_tolerance_pct | | 3.90 | 2.35 | 4.86 |
| drift_room_mv | | -66.7 | +17.4 | -172.0 |
| drift_wake_held | | 0 | 1 | 0 |
| cpu_s | | 346 | 363 | 414 |

| Fitted figure | tt | ss | ff |
|---|---|---|---|
| Ks (GHz/V) | -0.66 | 1.41 | -1.42 |
| trim codes picked, N = 16 to 20 | 27 | 32 to 37 | 24 |
| ring drift at vm to -40 / 125 °C | +0.21 % / +5.14 % | -1.56 % / | / +7.51 % |
| pulse efficiency (up gain over static Icp), g_c | 0.968, 1.050 | 0.910, 1.029 | 0.935, 1.107 |
| dn over up gain, charge at zero error (fC) | 1.030, -0.038 | 1.063, -0.040 | 1.039, -0.027 |
| carry, share2 | 0, 0.50 | 0, 0.57 | 0, 0.56 |
| reset delay, t_pre, divider delay (ps) | 55.1, 250.7, 42.9 | 72.0, 287.3, 55.8 | 44.3, 198.8, 33.9 |
| transfer delay td (ns) | 2.25 | 2.08 | 2.19 |
| CPU of the fit decks: ring, pump, charge path, divider (s) | 85, 18, 129, 28 | 95, 24, 121, 32 | 90, 21, 188, 28 |

The previous clean-clone run, with the charge path at a 2 ps step and the ring's wanted bands in
one deck, gave bandwidths within 0.2 MHz of these and Ks of -0.68, 1.44 and -1.41 GHz/V. Ks moves
by a few per cent with the points that come before it in the ring deck. wake_ppm, the frequency
error left at 1 us, moved from 12.98 to 19.14 ppm at tt between the two runs; which of the fit's
changes moved it was not traced.

g_c comes out above 1 because the deck has no run without pump charge to subtract (see Fitting).
The charge path, with four transients, still takes about half of the fit's CPU, although it
is back at a 4 ps step (see the failure note on the charge-path deck and clk500).

step_difference_pct compares the behavioural loop's transient (a 100 ps step at N = 20, canceller
on, 60 cycles) with the linear calculation's sequence at the same reference edges, as an RMS share
of the linear one. The transient leads by a few picoseconds over the first cycles, because the
hand-overs in S2 and S4 act within the same cycle while the linear delay spreads them.

supply_transient_pp_ps runs the model locked at the ratio with the largest linear figure, with
5 mV peak-to-peak at 100 kHz on vdd for 11 us, and takes the peak-to-peak phase error over the
last ripple period. It is higher than the linear figure by 0.1 to 0.5 ps, a difference that was
not traced.

Every wake locked within the row. The wake starts with the kept band and code (bypass code
icp·g_c), preset vm for 20 ns with the ring and pump stopped, then starts the ring and closes the
loop in bypass. Lock is the 32nd consecutive reference edge with in_window high. Two ratios
(16, 20) and two starting phases (0 and half a divided cycle) are run, and the slowest again with
cancel_req one cycle after its lock, which gives wake_ppm over the last ten cycles before 1 us.
The logic itself is not in this run; its own bench closes the loop around this model.

After the pump began to keep its bias in standby, the model bench ran outside sign-off at each
corner (`python3 -m tyrwake.model --corner C`, schematic blocks, one bench a core). Before the
change the same command at tt gave wake_ns 440.5, as the last clean-clone sign-off run did.

| Figure | tt before | tt | ss | ff |
|---|---|---|---|---|
| pump start tstart (ns) | | 0.003 | 0.005 | 0.002 |
| wake_ns | 440.5 | 436.5 | 520.5 | 376.4 |
| wake_ppm | 13.64 | 12.36 | 9.41 | 5.49 |
| bw_min_mhz, bw_max_mhz | 12.16, 12.41 | 11.89, 12.13 | 10.77, 11.05 | 13.02, 13.60 |
| peaking_db | 1.14 | 1.15 | 1.01 | 1.35 |
| step_difference_pct | 11.72 | 15.95 | 14.04 | 12.41 |
| dn over up gain, g_c | 1.027, 1.052 | 1.052, 1.035 | 1.036, 1.034 | 1.038, 1.096 |
| CPU of the bench (s) | 244 | 241 | 253 | 292 |

The fitted start is a few picoseconds, so wake_time now holds the pump's start and is not longer
for it. The 4 ns that tt gained is one reference cycle of the N = 20 wake. It comes with the
charge path's fit, in which the pass gates moved dn over up from 1.027 to 1.052 and g_c from 1.052
to 1.035.

## Drift of a kept band

Design review, finding 9: a band calibrated at one end of the supply and temperature range must
hold or wake at the other. For each kept band (N = 16 to 20), the bench moves the ring by
Ks·Δvdd plus the measured drift with temperature, finds the new lock voltage, and compares it with
the monitor taps at the new supply. drift_tolerance_pct is the least change of the ring's
frequency, up or down, that a kept band can follow before a monitor tap. drift_room_mv is the
least room left in the worst case (negative means loss of lock and the logic's fallback to a new
search). drift_wake_held is 1 when a wake in that worst case locks in the model with vctrl still
inside the monitor taps at 1 us.

| Corner | Tolerance | Worst case | Ring moves | Room | Wake there |
|---|---|---|---|---|---|
| tt | 3.80 % | 0.665 V, 125 °C, N = 18 | +259 MHz | -78 mV | in_window locks, vctrl 0.066 V, under the 0.133 V tap |
| ss | 2.62 % | 0.735 V, 125 °C, N = 16 | +103 MHz | +26 mV | locks and holds, vctrl 0.173 V |
| ff | 4.85 % | 0.665 V, 125 °C, N = 17 | +434 MHz | -188 mV | no lock, vctrl at 0 V |

With the reworked ring the supply hardly matters (Ks under 1.5 GHz/V in size, so 35 mV moves it
by 50 MHz at most), but the ring runs 5 to 8 % faster at 125 °C than at 25 °C or -40 °C. So a band
kept from tt or ff and woken hot loses lock and needs the fallback search of finding 11, while
ss, which is calibrated hot, keeps its bands over the whole range. A kept band holds about 2.6 to
4.8 % of drift. Ks is taken from a 10 mV step and extrapolated over the supply range, and the
temperature drift is one point at each other end at vm.

## Cold start from power-up

A cold start must calibrate and lock however soon rst_n rises after power-up, and the pump's up
source comes up only as its balance loop brings pg down from the supply. The model bench runs the
pump's power-up deck beside its pump fit (pump block note, Power-up), which gives pg's rate at each
pg with pump_en low and with it high, and the up source's share of the down current at each pg. It
then runs the logic's RTL in Icarus around bench/logic/loop_model.sv, with the fitted band table
(linear between vl and vh in each band), the trim bits' Icp*R times the pulse efficiency, the
filter's R, C1 and C2 at the corner, and the fitted reset overlap. pg is a state of the loop model
that starts at the supply and moves at the rate of the pump's state, since the pump's second tail
acts only while pump_en is low. Each reference cycle the up source delivers its share of the
current for the overlap plus any lead, and the down source its full current for the overlap plus
any lag, so that with a weak up source the reset pulses alone pull vctrl down. With pump_en high
the deck's transient has no pulses; in a cold start the up source is weak while pg is far from its
point, so the down current holds dum low through every pulse and the amplifier goes on pulling pg
down as in the transient. The logic is released 10 ns or 1 us after power-up, N is written four
cycles later (20 stays the reset value), and each of the ten runs (N = 16 to 20) must lock without
raising cal_fail within 60 us. cold_start_failures counts those that do not (row
cold_start_failures, the project's own). The window comparator's offsets are zero and the lock
window is the loop model's ±70 ps.

The figures at the corners and crossings are in the pump block note, and the runs before the fix
in the failure note "pump: pg from the supply at power-up".

## Comparison with the transistor loop

The loop bench (`python3 -m tyrwake.loop`, signoff bench loop) compares the model with the whole
transistor deck. Its transistor check runs twenty reference cycles of bench/pll.sp from the 100 ps
step at the calibrated band and trim code, in bypass (see the measurement document, "Loop and spur
benches"), and the model fitted at the same corner runs the same step from the same start. The
fit is `model.fit`, the model bench's own (ring, divider, pump and charge path), in the bench's
agree/ folder beside the probe run. It measures the check's band in the ring deck with the bands
that the ratios pick, and runs the charge path at the check's trim code, so nothing of the check's
band or code is interpolated.

The model then starts with vctrl and C1 at the check's preset vctrl, in the check's band and code,
with fdiv late by the check's own first phase error and the canceller in bypass, and runs as many
reference cycles (21 phase errors, the step's and twenty after it). agreement_pct is
`agreement_pct(model, transistor)` over those cycles. The bench prints both sequences cycle by
cycle, the fitted parameters, and the model's open-loop drift at the preset beside the check's
pump-off drift. `python3 -m tyrwake.loop --corner C --checked FOLDER` fits the model and compares
it with a finished check (check.sp, check.dat and drift/ in FOLDER) without running the
transistors, which cost 631 s of CPU at tt and 1,565 s at ff in the clean-clone run at 45529bd.

| Corner | agreement_pct (limit 20) | Model's drift at the preset, ps a cycle | Check's pump-off drift | Transistor check |
|---|---|---|---|---|
| tt | 11.70 | | 1.09 | the clean-clone sign-off run at 47073cf, loop bench |
| ss | 16.75 | | 3.02 | the same run |
| ff | 5.69 | | 0.39 | the same run |
| tt | 10.49 | 1.38 | 1.44 | `python3 -m tyrwake.loop --corner tt --folder build/run/loop/tt`, the whole bench |
| ss | 14.18 | 3.21 | 4.30 | the clean-clone run's check at 45529bd, through `--checked` |
| ff | 5.37 | -2.04 | 0.43 | a check with the cold preset, `python3 -m tyrwake.loop --corner ff --folder build/run/loop/ff --runs 1 --check-only`, through `--checked` |
| ff | 17.49 | -2.09 | 0.29 | the clean-clone run's check at 45529bd, through `--checked` |

The first three rows are the sign-off's figures; the rest are the development runs that led to them.
Between those runs and the sign-off run the canceller's plates changed (A and C 25 fF, B 100 fF)
and the cold preset's transient took a 10 ps first step. The check's pump-off drift at tt moved
from 1.44 to 1.09 ps a cycle with them, and its cause was not traced. Every figure is the model
against schematic transistors, N = 20, with the band and code of the
loop bench's calibration (11 and 23 at tt, 3 and 25 at ss, 20 and 22 at ff). The fit at tt gave
Kvco 1.266 GHz/V across band 11 (1.356 GHz/V at the calibration's point), Ks 1.198 GHz/V, Icp*R
0.693 V at code 23 with a pulse efficiency of 0.932, g_c 1.065, no carry, a share of 0.504 in S2,
a reset of 55.1 ps, t_pre 308.3 ps, a divider delay of 42.8 ps, dn pulses 2.7 % stronger than up
pulses and -0.019 fC a cycle at zero error. Its CPU was 224 s (ring 101, divider 18, pump 21,
charge path 84), against 80 s for the charge-path fit that the bench ran before.

The figure is most sensitive to the ring's frequency at the preset. With everything else held, 1 mV
on the model's start (1.3 MHz, about 1 ps of drift a cycle) moves agreement_pct at tt by about
9 points. The model as the model bench fitted it at first interpolated band 11 between bands 10
and 12 and drifted 4.95 ps a cycle at the preset, against the check's 1.44 ps, and with the band
measured its straight line drifted -2.49 ps. The three points of each band brought the model's drift within 0.1 ps a
cycle of the check's at tt (failure note "Model against the whole transistor deck: the ring's
frequency at the preset").

At ff two more causes showed. The clean-clone run's check took the pump's bias from its 25 C
operating point, so its first three cycles moved 41 to 87 % of the fitted charge, and the loop
decks now settle that point at -40 C first (failure note "Loop decks at ff: the pump biased at its
25 C point"). Against the new check the model missed by more (39.33 %), because the ring deck ran
at ngspice's default charge tolerance and the whole deck at 1e-17, which puts the ring 0.11 %
faster. With the ring deck at the charge path's 1e-17 at ff, as the transistor check, the figure
came to 5.37 %. The ring deck at ff then takes 239 s of CPU against 75 s.

The model bench's own fit does not need that for its bandwidth rows, because Kvco is an 8 %
difference across the window and moves by 0.5 % at most at the default tolerance. So its band table
runs at the default at ff, and only its Ks and drift points run at 1e-17, in a deck of their own.
Ks is a 0.17 % change and came out a fifth low at the default (failure note "Ks from the ring deck
at the default charge tolerance"). The loop bench's fit gives its band table the transistor
check's tolerance. That was 1e-17 at ff while the check ran there; since the lock window's sampling
flops were mended the check runs at the default at every corner, and so does that band table
(failure note "Settling deck at ff at the default charge tolerance").
In lone runs of the model bench at ff (`python3 -m tyrwake.model --corner ff`, transistor decks,
model figures) the ring decks took 88 s of CPU against 179 s, and the rows moved as follows.

| Figure | ring decks at 1e-17 | band table at 1e-14 |
|---|---|---|
| bw_min_mhz | 13.36 | 13.34 |
| bw_max_mhz | 13.88 | 13.84 |
| peaking_db | 1.322 | 1.323 |
| wake_ns | 372.4 | 372.4 |
| wake_ppm | 11.29 | 13.02 |
| supply_pp_ps | 1.101 | 1.106 |

wake_ppm is the error over ten cycles at 1 us of a loop still settling, and moves by a few ppm
with any change of the fit (13.16 and 5.74 in earlier runs above). drift_room_mv went from
-19.6 to -24.5 mV, because the lock voltage comes from the parabola through each band's three
points.

![Model and whole transistor deck after the 100 ps step at tt](plots/agreement_tt.png)

The plot is the model fitted at tt against the transistor check of the clean-clone sign-off run at
47073cf (`python3 -m tyrwake.loop --corner tt --checked FOLDER --agreement-plot
doc/plots/agreement_tt.png`, FOLDER that run's loop/tt/check), model against schematic,
agreement_pct 11.70 % as in the sign-off.

## What was not run

The lock window's delay twin is the design's 130 ps, not measured. The comparator offsets are zero
in these runs. The logic is not in the model bench's wake run, and the wake's lock count does not
look at out_high and out_low. The crossings (slow-cold, fast-hot) were not run through the model
bench. The divider delay is taken modulo the input period, which is all the loop sees. The model
bench has not yet run under signoff itself, only through Context outside it. The loop bench's
comparison with the whole deck ran outside signoff (`--folder`), at tt as the whole bench and at
ss and ff with `--checked` against transistor checks already run. It was not run at the
crossings, nor at N other than 20. The model bench's
runs with the fitted pump start were outside sign-off as well, and the pump's start was not fitted
at the crossings.
