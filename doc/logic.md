# Control logic

The control logic is synthesisable SystemVerilog in rtl/, clocked by ref (250 MHz). It brings the
loop up from reset, finds the band and the pump trim from the window comparator and fdiv counts,
detects lock and loss of lock, requests the canceller, runs standby and wake, and holds the
register port. Only fdiv is counted in a domain of its own.

| File | Module | Contents |
|---|---|---|
| rtl/tyrwake_ctrl.sv | tyrwake_ctrl | top level: reset release, input synchronisers, trim override |
| rtl/tyrwake_seq.sv | tyrwake_seq | sequencer: search, counts, trim, lock, standby and wake |
| rtl/tyrwake_regs.sv | tyrwake_regs | register port |
| rtl/tyrwake_fdiv_count.sv | tyrwake_fdiv_count | free-running Gray counter on fdiv, read on ref |
| rtl/tyrwake_sync.sv | tyrwake_sync | two-flop synchroniser |

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | ref, 250 MHz |
| rst_n | in | 1 | asynchronous reset, active low, released on ref at any time after power-up; the band search starts 1.5 µs later |
| fdiv | in | 1 | divider output |
| above, below | in | 1 | window comparator: vctrl over vh (band too slow), under vl (band too fast) |
| out_high, out_low | in | 1 | monitor comparators at 0.8 and 0.2 vdd |
| in_window | in | 1 | lock window detector |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 8 | register write |
| reg_rdata | out | 8 | register read data, one cycle after reg_addr |
| bias_en, ring_en, pump_en | out | 1 | block enables |
| cancel_req | out | 1 | canceller request, retimed by phasegen |
| preset | out | 2 | filter preset: 00 released, 01 vl, 10 vm, 11 vh |
| band | out | 5 | band code, 0 the fastest |
| icp | out | 6 | pump trim code, 14 to 63 in use |
| nsel | out | 4 | divider select, N = 16 + nsel |
| lock, cal_fail | out | 1 | lock, calibration failure |

Every output is a flop. The comparator and window inputs pass two synchronising flops before the
sequencer sees them.

## Sequence

After reset the bias and ring are on, the pump is off, the canceller is in bypass and vctrl is
preset to vm. The band search starts 375 cycles (1.5 µs) after reset, and no earlier however
often N or the band is written in the meantime. The pump's up source takes its gate from a slow
balance loop that starts at the supply at power-up, and with the pump disabled that loop brings
the up current to the down current in at most 0.72 µs at the corners and crossings (pump block
note, Power-up); a search that started before then ran its first trials with almost no up current
and could end in cal_fail (failure note "pump: pg from the supply at power-up"). A restart after
a register write, a loss of lock or a standby waits only its own 4 cycles once those 375 have
passed.

The search is a successive approximation over the five band bits, most significant first. Each
trial presets vm for 20 ns and then closes the loop in bypass for 1 µs (250 cycles), after which
`above` and `below` are read. Neither one means the band holds the target and the search stops
there. `below` (too fast) keeps the trial bit, `above` (too slow) clears it. After five trials a
sixth tries the final code itself, so band 0 (never tried by the first five) and band 31 can both
be reached. If the sixth trial still reads too fast, the target lies between the final code and
the next slower one. If it reads too slow, it lies between the final code and the next faster
one. Both bands of such a pair are then measured.

A band is measured with the loop open: vctrl is preset to vl, 16 cycles are allowed to settle, and
fdiv edges are counted over 1024 cycles; then the same at vh. With c_l and c_h the two counts, the
target gives exactly 1024 counts, so the lock point is

    x = (1024 - c_l) / (c_h - c_l)

and the band holds the target when 0 <= x <= 1. A band accepted by the comparators is kept when
x lies in the middle half of the window (0.25 to 0.75). Otherwise the adjacent band on the side that
moves x towards 0.5 is measured as well. Of the measured bands, the one that holds the target with
x nearest 0.5 is taken. If none holds it, cal_fail is set and the loop stays open at vm in the
measured band whose x is nearest 0.5. So comparator offset alone cannot fail a legal N, and a
band whose lock point sits near a window edge is replaced when a better one exists.

Two bands are compared on |2x - 1| without a division, as |2·(1024 - c_l) - (c_h - c_l)| of one
band times c_h - c_l of the other, and without a multiplier: one bit of each span is taken a
cycle, most significant first, into a 34-bit sum, so the comparison takes 16 cycles, and only
after a second band's measurement.

The trim code is then `icp = round(TRIM_K / (c_h - c_l))`, clipped to 14 to 63 (derivation below),
and the loop is closed from vm in bypass. Lock is asserted after 32 consecutive cycles with
in_window high and both monitor comparators low, and cancel_req follows lock in the auto mode.
Lock is declared on phase alone, so when it rises after a close or a wake the frequency can still be more than 100 ppm off; it settles within 100 ppm inside the wake row's 1 µs.
The forced mode (control mode 2) also waits for the lock window (design review, finding 26): in
acquisition it asks for the canceller only in the cycles in which the sequencer reads in_window
high with both monitor comparators low, and in lock always. A pump pulse that ends outside S1
would otherwise land on pump_out while that node has no capacitor.

| Step | Length |
|---|---|
| Start after reset | 375 cycles at vm, the pump disabled |
| One band trial | 5 cycles at vm, then 250 cycles closed in bypass |
| One band measurement | 16 + 1024 cycles at vl, then the same at vh |
| Band comparison | 16 cycles, after a second band's measurement |
| Trim division | up to 64 cycles |
| Close | 5 cycles at vm, then closed in bypass until lock |

A cold start takes at most about 4100 cycles (16 µs) with one band measured and 6200 cycles
(25 µs) with two, plus the acquisition.

### Loss of lock and timeouts

In lock, 4 out-of-window cycles within the last 16 drop lock and the canceller at once, and the
loop stays closed in bypass in the same band until lock returns. If out_high or out_low
stays high for 256 cycles, in lock or while closing, vctrl has left the monitor window and the
search runs again. Closing also has a timeout of 1024 cycles without lock, which reruns the
search. After four failed closings in a row without a lock or a register write in between,
cal_fail is set, so the logic never waits without end with neither lock nor cal_fail.

Every rerun and every cal_fail drops the trim: the sequencer's calibrated flag is cleared there
and when a search or a forced band's measurement starts, and set only at the trim (or when band
and icp are both forced). A standby during a rerun search, or in cal_fail, therefore wakes into a
new search, never into a trial band with the old code (design review, finding 24).

### Standby and wake

Standby keeps band and icp, stops the ring (and with it the buffers and divider) and the pump,
releases the preset and keeps the bias and logic running. On wake vm is preset for 20 ns with the
ring still off, then the ring is started with the preset held for another 20 ns, and the loop is
closed in bypass as above, with the same lock and timeout rules. A wake whose kept band no longer
reaches the target runs into the monitor or the timeout and then into a new search. In cycles,
ring, pump and lock are off 3 edges after the standby write, and the loop closes 13 edges after
the wake write (22 to the first trial when the trim was dropped).

### Register writes

Every write of N reruns the search, in any state including cal_fail; a write made in standby takes
effect on wake. A write of N or of the band register while locked drops lock and the canceller
within three cycles of the write, four cycles before the band can change. A forced band is
measured and trimmed but never replaced by its neighbour, and a closing that times out in it sets cal_fail. When both band
and icp are forced there is nothing to measure, and the loop closes at once.

## Registers

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | control | rw | [0] standby request, [2:1] canceller mode: 0 auto (with lock), 1 off, 2 on (in the lock window, lock or not), 3 off | 0x00 |
| 0x1 | ratio | rw | [3:0] nsel, N = 16 + nsel; a write reruns the search | 0x04 |
| 0x2 | band | rw | [7] force, [4:0] band; a write restarts calibration | 0x10 |
| 0x3 | icp | rw | [7] force, [5:0] code; takes effect at once | 0x1c |
| 0x4 | status | r | [0] lock, [1] cal_fail, [2] cancel_req, [3] calibrating | |
| 0x5 | band in use | r | [4:0] | |
| 0x6 | icp in use | r | [5:0] | |
| 0x7, 0x8 | count at vl | r | low byte, high byte | |
| 0x9, 0xa | count at vh | r | low byte, high byte | |

Other addresses read 0. The counts are those of the band in use.

## Gain trim in counts

The trim must give g_c·Icp·R = 0.9 V at N = 18 and 1 GHz/V, and scale with N/Kvco:

    g_c·Icp·R = 0.9 V · (N / 18) · (1 GHz/V / Kvco)

The pump's unit current is a fraction of vdd across a resistor of the filter's kind, so
Icp·R = icp · a · vdd with a = R / (2·Rref) = 16 kΩ / 348 kΩ = 0.046 (pump block note). A count
over 1024 reference cycles is c = 1024·f / (N·fref), and vh - vl = 0.4·vdd, so

    Kvco = (f_h - f_l) / (0.4·vdd) = (c_h - c_l)·N·fref / (1024 · 0.4·vdd)

Putting both in gives

    icp = [0.9 V · 1 GHz/V · 1024 · 0.4 / (18 · fref · g_c · a)] / (c_h - c_l) = TRIM_K / (c_h - c_l)

N and vdd cancel, so the trim needs no multiplier and no knowledge of the supply. With
fref = 250 MHz the bracket is 81.92 / (g_c·a). TRIM_K = 1812 for g_c = 0.983 (canceller block note,
tt). For example, N = 18 and 1 GHz/V at 0.7 V give c_h - c_l = 63.7, so icp = 28 and
g_c·Icp·R = 0.89 V. A band with 0.78 GHz/V at N = 20 gives 45 counts and icp = 40. Codes 14 to 63
cover c_h - c_l from 29 to 130 counts. Each count is within one edge of its true value, so the
difference is within two counts, which moves the code by up to 3 % at the nominal 64 counts.
TRIM_K is a parameter of tyrwake_ctrl and must follow the canceller's g_c when that changes.

The codes at the ends of the designed ring gain, from the formula above (the exact quotient, then
the code):

| Supply | N | 0.5 GHz/V | 1.0 GHz/V | 1.8 GHz/V |
|---|---|---|---|---|
| 0.665 V | 16 | 53.2, 53 | 26.6, 27 | 14.8, 15 |
| 0.665 V | 20 | 66.5, 63 | 33.3, 33 | 18.5, 18 |
| 0.735 V | 16 | 48.2, 48 | 24.1, 24 | 13.4, 14 |
| 0.735 V | 20 | 60.2, 60 | 30.1, 30 | 16.7, 17 |

Two corners clip: 0.5 GHz/V at N = 20 and 0.665 V asks 66.5 and gets 63 (5 % low gain), and
1.8 GHz/V at N = 16 and 0.735 V asks 13.4 and gets 14 (4 % high). Both lie inside the ±15 % gain
error of tyrwake architecture, Loop budget.

## Benches

Both benches run from `python3 -m tyrwake.logic`, which prints `reset_unknowns`, `cases` and
`failures` (rows logic_reset, logic_cases and logic_failures) and the CPU of its simulations,
in all and for each case. It exits non-zero when a run cannot complete.

The reset test (bench/logic/reset_tb.sv, Icarus) starts with the register inputs unknown, holds
rst_n low for 8 cycles, drives seeded random comparator and window inputs, and counts the output
bits (reg_rdata included) that are ever x or z from the first ref edge to 3000 cycles.

The self-checking bench closes the loop around the behavioural model, model/tyrwake_model.sp, with
the logic in it through d_cosim (bench/logic/cosim.sp, the default `--engine cosim`). The 500 MHz
input is a trapezoid with 4 ps edges behind 100 Ω and 2 fF, the logic's controls reach the model
through 1 kΩ and 1 fF, and a register host (bench/logic/host.sv) runs each case's script on ref
and writes a trace of every output change, register access and frequency measurement. phase_step
takes a smooth edge of the same speed instead, because its trigger delays the input gradually and
a trapezoid cannot be delayed that way. The model runs with approach = 1, so the solver aims each
step just past the next fdiv edge (failure note "logic bench: most of its CPU spent on the
clock edges"). The host
can raise a trigger line that starts the case's supply step or reference phase step, and it ends
the run with a stop condition once its script is done. `--engine icarus` runs the same cases and
host around a Verilog loop (bench/logic/loop_model.sv) in Icarus alone, for work on the logic.

The host also traces, at every ref edge, in_window, out_high and out_low as the sequencer reads
them, after the synchronisers (hierarchical references in the two benches' top levels, failure
note "logic bench: window samples one edge off through d_cosim"). Every traced event falls on a ref
edge, so the checks count edges, not nanoseconds.

Each case checks exact outcomes against figures it works out from its own set-up and from the
inputs the logic read:

- Calibration. From the band table, the supply and the comparator offsets, the case works out the
  trials of the search (each band's lock point settled against vl and vh), the band or pair handed
  to the measurement, the bands measured, the band taken and whether cal_fail follows. Each count
  may be one edge off, so every decision is also made with the counts one edge either side, and a
  set-up whose outcome depends on that is refused as set up wrongly. The trace must show exactly
  these trials (each 250 cycles closed), measurements (each 1040 cycles at vl and at vh) and band.
- Trim. The counts read back from the registers must lie within one count of the set-up's, and
  icp must equal round(TRIM_K / (c_h - c_l)) of the counts read, clipped to 14 to 63, exactly.
- Closing. From the first edge of every closing, the sequencer's rules are replayed on the traced
  window and monitor inputs: lock at the edge after 32 cycles read in the window inside the taps,
  loss at 4 misses of the last 16, the monitor's rerun (or cal_fail in a forced band) after 256
  cycles outside a tap, in acquisition or in lock, the timeout at 1024 cycles, and cal_fail at
  the fourth failed closing in a row. lock, pump_en, preset, cal_fail and cancel_req must follow
  the replay at every edge, so the edges of lock, of cancel_req and of each rerun are checked, not
  only their order.
- Register and standby timing. Lock and cancel_req fall exactly 3 edges after a write of N, ring,
  pump and lock 3 edges after a standby write, and the loop closes 13 edges after a wake write
  (the first trial 22 edges after it when the trim was dropped).
- Frequency. fdiv against ref within 100 ppm over 250 reference cycles after the last lock.

| Case | Set-up | What it checks besides the above |
|---|---|---|
| cold_n20 | bands from 5.3 GHz, 2.5 % apart, 12.53 % span | trials 16, 8, 4, band 4; register reads of counts, band, icp and status; c_h - c_l is 122.9 counts, so every difference the logic can read gives TRIM_K / (c_h - c_l) between 14.5 and 15, and only rounding gives 15; the pump first enabled no earlier than 375 cycles after reset |
| cold_n16 | bands from 4.4 GHz with a 16 % span (about 2 GHz/V), N = 16 | trials 16, 8, band 8; TRIM_K / (c_h - c_l) is about 12.3, so icp is the floor, 14; the pump first enabled no earlier than 375 cycles after reset |
| standby_wake | band 16 holds the target at x = 0.5 | standby keeps band and icp and stops ring and pump, not bias; the wake closes with no calibration and locks within 250 cycles (1 µs) |
| phase_step | band 16 and its code forced; 1.5 ns step of ref | loss of lock within 40 cycles, relock in the same band; canceller forced off and on while locked |
| out_of_range | bands from 4.7 GHz: none reaches 5.0 GHz | trials 16, 8, 4, 2, 1, 0, band 0 measured, cal_fail, never closed, open at vm |
| ratio_written | band 16 at N = 20, then N = 18 written | the band does not move before lock falls; the search at N = 18 (trial 16, band 16) |
| only_band0_n20, only_band31_n16 | only an end band holds the target | trials down to 0 (band 0), or 16, 24, 28, 30, 31 (band 31) |
| offsets_between | 4 % band steps, comparator offsets of 2 sigma (42 mV) | trials 16, 8, 12, 10, 9, 9: the sixth step hands the pair 9 and 10 to the measurement, band 10, no cal_fail |
| offsets_wide | 4 % steps, 8 % span, offsets of 4 sigma (85 mV) | trials 16, 8, 12, 10, 11, 10: band 10 reads too fast at x = 0.28, inside the middle half, so only the sixth step's pair has band 11 measured; band 10 |
| wake_drifted | calibrated at 0.735 V, supply 60 mV down in standby | the wake's closing in the kept band ends by the monitor; new search at 0.675 V (trials 16, 8, 12, 14, band 14) |
| edge_ripple | forced band, lock point 5 mV inside vl, 5 mV peak-to-peak ripple at 1 MHz | lock held for 10 µs |
| retry_timeout | pump forced to code 0, lock point at x = 0.4 | four calibrations (trial 16, band 16), four closings of exactly 1024 cycles that time out, cal_fail at the fourth; out_high and out_low never read in a closing |
| drift_standby | band 16 at x = 0.5; supply eases down 42 mV with a 2 µs time constant while locked | lock held until the in-lock monitor reruns the search; standby in the rerun's first trial; the wake searches again (trials 16, 8, 12, 14, bands 14 and 15 measured, band 15 at 0.658 V) |
| monitor_taps | forced bands whose lock points lie at 0.86 and at 0.14 of vdd, then a forced band at 0.39 of vdd and the supply eased up 40 mV with a 2 µs time constant | the window is read with out_high (then out_low) for at least 32 cycles, lock never comes, the monitor gives cal_fail in each; then lock, and the in-lock monitor gives cal_fail with vctrl under the low tap |
| canceller_forced | band 16 forced, canceller mode 2 | cancel_req rises exactly at the first edge at which the window is read, before lock, after the close and after a wake |

retry_timeout holds the pump off rather than disturbing the loop, because four calibrations are
the longest run of the bench: a supply ripple that kept the phase out of the window (40 mV at
10 MHz) took 297 s of d_cosim CPU where the pump held off took 241 s, both beside a CI run. The run limit of the cold and end-band cases is their
own calibration plus a closing's timeout, so a run whose loop never locks ends early.

The band tables are geometric, 2.5 % per band with a 4.5 % span from vl to vh unless given above,
and a supply gain of 4 GHz/V.

## Results

RTL around the behavioural model, one corner (tt). The model's band tables, supply gain, pump
weights (the pump block note's 0.046·vdd per code) and g_c = 0.983 are set by each case, not
fitted to block benches. Both runs are of 81abab2.

| Run | reset_unknowns | cases | failures | Simulation CPU |
|---|---|---|---|---|
| `python3 -m tyrwake.logic` (d_cosim with model/tyrwake_model.sp), the cases split over three processes (build/cosim_final1 to 3) | 0 | 16 | 0 | 845 s |
| `python3 -m tyrwake.logic --engine icarus` | 0 | 16 | 0 | 33 s |

The d_cosim cases span 297 µs of loop time, at 2.8 s of CPU per µs. The machine ran nothing else
during these runs. The CPU of each case:

| Case | Loop time | d_cosim CPU | Icarus CPU |
|---|---|---|---|
| cold_n20 | 13.2 µs | 33.8 s | 1.2 s |
| cold_n16 | 12.2 µs | 31.5 s | 1.1 s |
| standby_wake | 11.9 µs | 29.8 s | 1.2 s |
| phase_step | 3.5 µs | 14.4 s | 0.6 s |
| out_of_range | 14.6 µs | 42.6 s | 1.4 s |
| ratio_written | 23.3 µs | 66.5 s | 3.1 s |
| only_band0_n20 | 16.4 µs | 44.7 s | 1.7 s |
| only_band31_n16 | 15.2 µs | 46.1 s | 1.8 s |
| offsets_between | 24.9 µs | 73.1 s | 3.3 s |
| offsets_wide | 24.7 µs | 65.8 s | 2.3 s |
| wake_drifted | 25.8 µs | 81.7 s | 4.0 s |
| edge_ripple | 10.5 µs | 31.4 s | 1.0 s |
| retry_timeout | 54.7 µs | 141.8 s | 5.1 s |
| drift_standby | 38.0 µs | 103.6 s | 3.5 s |
| monitor_taps | 6.0 µs | 29.4 s | 0.6 s |
| canceller_forced | 2.1 µs | 5.9 s | 0.3 s |
| all 16 | 297.0 µs | 842.1 s | 32.2 s |

The five new cases take 346 s of the 842 s (retry_timeout alone 142 s, with four calibrations
and four timeouts, which cannot be shorter). The eleven older ones take 496 s, against 712 s in the
last run before these changes, partly because their scripts now end sooner after the lock they
check: standby_wake sleeps 64 cycles after lock, phase_step steps 64 cycles after lock and
measures 436 cycles after the step, and the reads and frequency measurement of each cold case
follow its lock at once. The same d_cosim cases but offsets_wide, run earlier on one core beside
a clean-clone CI run (build/cosim_all), took 865 s.

Nearly all of the CPU is time steps near the clock edges. In a 3 µs piece of cold_n20 (in the
earlier run that the failure note "logic bench: most of its CPU spent on the clock edges"
describes) the model took 40 steps per ns, 56 % of them within 10 ps of a clk500 edge: the 4 ps
edge itself under the truncation error of the 2 fF load, the model's own bridges and gates, which
switch 1 ps apart on every clk500 edge, and the regrowth of the step after each of them. Every
accepted step also hands the logic over to Icarus and back, which is about a quarter of the CPU as
kernel time.

## Size and timing

The band comparison used to take two 16 by 16 products in one cycle, most of the logic's adders.
Taken one bit a cycle, it gives the same outcome in every case and costs 16 cycles of a
calibration that measures two bands. `python3 -m tyrwake.flow` on the RTL of 5f91610 (build/flow,
3 cores, routed and extracted, details in Control logic layout):

| Figure | Before (f7956b4) | Now |
|---|---|---|
| cells after synthesis | 5,469 (858 adders, 360 flip-flops) | 3,340 (278 adders, 395 flip-flops) |
| standard cells routed, fill aside | 6,176 | 4,048 |
| cell area | 660.5 µm² | 477.2 µm² |
| worst slack, slow corner (setup, hold) | 320.89 ps, 50.30 ps | 1049.29 ps, 50.57 ps |
| worst slack, fast corner (setup, hold) | 1340.17 ps, 20.67 ps | 1352.93 ps, 22.71 ps |
| route violations | 0 | 0 |
| flow CPU | 2,004 s | 696 s (376 s wall) |

The earlier routed figures are those of the sign-off run at e035b56, and its synthesis figures a
`flow/run.sh synth` of f7956b4 with today's config.

## Slips

Each slip below was made in a scratch copy of rtl/ and run through every case in Icarus
(`python3 -m tyrwake.logic_slips --jobs 3` at abbbca7, which writes the copies and logs under
build/logic_slips and never into rtl/). The planted fault of the sign-off stays the one patch in tests/faults/.

| Slip | Change in tyrwake_seq.sv | Cases that fail |
|---|---|---|
| lock_31 | lock after 31 cycles in the window | 14 of 16 (all that lock but retry_timeout, out_of_range) |
| lock_33 | lock after 33 cycles in the window | 14 of 16 (all that lock but retry_timeout, out_of_range) |
| loss_3 | lock dropped at 3 misses of 16 | phase_step |
| loss_5 | lock dropped at 5 misses of 16 | phase_step |
| loss_of_12 | misses counted over the last 12 cycles, not 16 | none (miss) |
| trim_floor_division | trim rounded down, not to nearest | cold_n20, offsets_wide |
| trim_floor_13 | lowest trim code 13 | cold_n16 |
| trim_no_floor | no lowest trim code | cold_n16 |
| pair_below_wrong | a sixth step reading too fast pairs the band with the next faster one | offsets_between, offsets_wide |
| pair_below_none | a sixth step reading too fast measures one band | offsets_wide |
| pair_above_none | a sixth step reading too slow measures one band | none (miss) |
| lock_ignores_high | lock counts with out_high set | monitor_taps |
| lock_ignores_low | lock counts with out_low set | monitor_taps |
| monitor_255 | monitor after 255 cycles | wake_drifted, drift_standby, monitor_taps |
| monitor_257 | monitor after 257 cycles | wake_drifted, drift_standby, monitor_taps |
| locked_monitor_high_only | the in-lock monitor reads out_high only | monitor_taps |
| locked_monitor_low_only | the in-lock monitor reads out_low only | drift_standby |
| locked_monitor_none | no in-lock monitor | drift_standby, monitor_taps |
| timeout_1023 | acquisition timeout after 1023 cycles | retry_timeout |
| timeout_none | no acquisition timeout | retry_timeout |
| retries_3 | cal_fail after three failed closings | retry_timeout |
| retries_5 | cal_fail after five failed closings | retry_timeout |

Two slips are missed. loss_of_12 changes the loss-of-lock window, not its count, and no case
loses lock with its misses spread over more than 12 cycles: the phase step gives consecutive
misses, and the drifts and ripples of the other cases either hold lock or leave the window for
good. A case would need a disturbance that starts after lock and gives single misses about five
cycles apart, which neither loop model has yet. pair_above_none cannot change any outcome while
the comparators read the same band the same way each time: the sixth trial repeats the last band
that read too fast, so it can only read too slow at code 0, where there is no pair. It would show
only with readings that change during a search.

## What was not run

Only tt: the model cases set their own supplies and tables, and the logic has no corner of its
own. The logic was not run against the transistor loop. Design review finding 4's case of 40 mV
of comparator offset holding lock for 20,000 cycles and finding 3's wake with the ring 3 to 5 %
fast were not run, and edge_ripple holds lock for 10 µs, not 50. The slips were run in Icarus
only, not through d_cosim. The Icarus loop's lock window is ±70 ps, the model's ±130 ps (t_win),
so the two engines lock and lose lock on different cycles, and each case's exact edges come from
the inputs of its own run. The logic's layout is described in Control logic layout.

## Planted fault

tests/faults/logic_search_direction.patch makes the search keep a trial bit when the band reads
too slow. The sign-off's [[fault]] entry runs `python3 -m tyrwake.logic --case cold_n20 --strict`
on the patched copy, the d_cosim bench on one search case. Run by hand the same way (the tree at
abbbca7 with the patch, in /tmp), cold_n20 failed with exit 1 in 43.9 s of CPU. The loop never
locked and the run ended at the case's limit of 4,413 cycles. The checks as committed now read
the same trace as four failures: the trials went 16, 24, 28, 30, 31, 31 where the set-up gives
16, 8, 4, the measurements were cut short, no lock came and the register reads are missing. With
`--engine icarus` on the same copy, 11 of the 16 cases fail (failures = 20). The five that pass
never take a search step: phase_step, edge_ripple, monitor_taps and canceller_forced force their
bands, and the targets of standby_wake and retry_timeout lie in band 16, the first band tried.
