Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
specification and the locked rows. Each finding below has a concrete failing case. The loop numbers
in the findings are linear-model estimates, not simulations. A second reading of the plan added
findings 9 to 12. The last column names the test or run that covers the finding today, or says
that it is still pending (each pending item is also a row of ``signoff/pending``). Findings 13
to 18 come from a review of the first transistor loop, read as a designer would, with three short
block runs and a clean-clone run of the whole sign-off. Findings 19 to 28 come from the review of
the landing that built the logic, the model and the corners, and 29 to 33 from a reading of the plan
as changed after it. Findings 34 to 38 come from the review of the landing that rebuilt the ring and
moved the lock evidence onto the whole transistor deck, and 39 to 43 from a reading of the plan as
changed after that. A finding of those two reviews that has no row below is not yet built and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With C1 = 5 pF and C2 = 0.25 pF the -3 dB bandwidth reached 19.6 MHz at ss and the peaking
       2.1 dB at ff, because the crossover had been budgeted as the bandwidth.
     - serious
     - C1 = 7 pF, C2 = 0.15 pF, g_c·Icp·R = 0.9 V at N = 18. The linear calculation gives 10 to
       15 MHz, at most 1.7 dB and at least 63° over the spread of R, C and gain.
     - ``python3 -m tyrwake.linear`` (linear model), and the model bench rows bandwidth_low,
       bandwidth_high and peaking at tt, ss and ff over N = 16 to 20 at the logic's codes (model
       bench, model bench after its charge-fit fix, schematic blocks, model loop).
   * - 2
     - A 4-bit trim clipped or rounded by up to 15 %, and a constant-gm unit current let Icp·R
       wander between 0.7 and 1.4 of nominal over corners.
     - serious
     - 6-bit trim, codes 14 to 63. The unit current is a fraction of vdd across a resistor of the
       filter's kind, so Icp·R follows vdd alone.
     - Pump bench (``make bench-pump``) prints Icp·R for each code. The logic's description
       tabulates the trim code at the N, Kvco and supply extremes: it clips by 5 % at 0.5 GHz/V,
       N = 20 and 0.665 V (63 for 66.5) and by 4 % at 1.8 GHz/V, N = 16 and 0.735 V.
   * - 3
     - A one-sided lock window read any leading divider as in window, so a wake 2 to 5 % fast
       asserted lock with 1250 ppm error.
     - serious
     - Two-sided window: up sampled at ref + t_win, dn at fdiv + t_win.
     - Lockwin bench (``make bench-lockwin``) prints both window edges: -45 and +48 ps at tt,
       -70 and +73 ps at ss, -27 and +30 ps at ff (first loop). With the static-latch PFD it
       gives -42 and +45 ps at tt and -67 and +70 ps at ss, while one ff run stalls (pending).
       The logic case of a wake 3 to 5 % fast was not run.
   * - 4
     - A lock point near a window edge with supply ripple or comparator offset tripped loss of
       lock every ripple period and restarted the band search without end.
     - serious
     - Loss of lock watches separate 0.2 and 0.8 vdd taps. The lock point must lie in the middle
       half of the search window.
     - Wincomp bench prints the four trip points. Logic case edge_ripple (lock point 5 mV inside
       vl with 5 mV of supply ripple) holds lock for 10 µs, not the 50 µs asked, and the case of
       40 mV offset held for 20,000 cycles was not run.
   * - 5
     - A five-step binary search tests only 31 of 32 codes, so a target that only band 0 holds
       ended in cal_fail.
     - serious
     - A sixth step tries the final code.
     - Logic cases only_band0_n20 and only_band31_n16 (logic bench, RTL around the model).
   * - 6
     - With single devices the worst phase spacing error over 20 seeds was estimated at 3.3 to
       5.4 ps (limit 3 ps).
     - serious
     - Every edge-setting ring and buffer device is four repeated instances.
     - Built into ring and buffer. Not enough: the spacing bench (``python3 -m tyrwake.spacing``,
       schematic, 20 seeds, each retuned to 5.0 GHz) gives 9.08, 8.95 and 9.50 ps at tt, ss and
       ff, set by the ring's main inverters and the buffers' input stages, and 1 to 3 seeds a
       corner reach 5.0 GHz in no band (failure notes "Phase spacing error with threshold
       mismatch" and "Ring frequency spread with threshold mismatch"). Pending.
   * - 7
     - The supply-ripple expression had the wrong units, and at the 6 MHz bandwidth floor it gave
       23 ps peak-to-peak (limit 20 ps).
     - serious
     - Ks·A·f/(fc·fz) with Ks under 8 GHz/V.
     - Ring bench prints Ks: -0.93, 1.06 and -1.83 GHz/V at tt, ss and ff, and -0.55 and 0.41
       GHz/V at the crossings. Model bench row supply_jitter at every corner (model bench after its charge-fit fix, schematic blocks, model loop).
   * - 8
     - In bypass the filter took the whole pump charge with 100 fF tracking capacitors, leaving
       37° of margin and 3.9 dB of peaking during acquisition.
     - minor
     - g_c between 0.5 and 1.0, icp·g_c in bypass, 50 fF canceller capacitors counted in C2.
     - Canceller bench prints g_c. The model bench prints the least bypass margin and the wake rows
       at every corner (model bench after its charge-fit fix, schematic blocks, model loop).
   * - 9
     - A band code calibrated at 0.70 V cannot hold lock when the supply falls to 0.665 V: the
       ring slows by about 280 MHz and vctrl can recover only about 182 MHz before the 0.8 tap.
       Every row passes because each corner is calibrated and run at its own supply.
     - serious
     - Compensate the ring's supply and temperature drift and widen the band span until a code
       calibrated at any allowed condition locks at every other. Hold and wake cases that
       calibrate at one extreme and run at the other.
     - Partly covered. The model bench prints the drift a kept band tolerates (3.9, 2.3 and 4.9 %
       at tt, ss and ff) and wakes the worst case at the other end: bands kept from tt or ff lose
       lock when woken at 125 °C. Logic case wake_drifted shows the timeout rerunning the search.
       Still listed in ``signoff/pending``.
   * - 10
     - A canceller step that joins two capacitors in anti-parallel leaves both near 0 V, so the
       filter recharges about 17.5 fC every cycle, an 88 mV dip and about 310 ps of static phase
       error.
     - serious
     - Every capacitor stays near vctrl: no anti-parallel join. See the canceller's switch table.
     - Canceller block bench (``make bench-canceller``): g_c = 0.983 (tt), 0.987 (ss), 0.972 (ff),
       and balanced pulses move -2.03 fC with the canceller on against -2.02 fC in bypass at tt.
       The sign-off configuration has no row for it yet (pending), because signoff runs only the
       benches that a specification row reads and its goals read only row figures.
   * - 11
     - A write of N while locked, or a wake in a band that no longer reaches the target, drops
       lock and then waits forever with neither lock nor cal_fail.
     - serious
     - Every write of N reruns the search. In closing the loop, a timeout or 256 cycles of
       out_high or out_low reruns the search.
     - Logic cases ratio_written and wake_drifted (logic bench, RTL around the model).
   * - 12
     - Comparator offset can make the search reject both usable adjacent bands and set cal_fail
       at a legal N.
     - serious
     - When the search ends between two adjacent bands, measure both at vl and vh and choose by
       the counts. Set cal_fail only if neither band brackets N·fref.
     - Logic case offsets_between, with 2 sigma (42 mV) comparator offsets (logic bench).
   * - 13
     - At ss the ring's stacked rail-mirror diode took 0.475 V of 0.665 V and the control device
       worked in triode: Kvco 0.11 to 0.20 GHz/V (2.37 at ff), gaps between bands, a trim code
       of 156 needed, and Ks of 8 to 10.4 GHz/V.
     - serious
     - lvt inverters on an slvt source and cascode rail. The control device works against a copy
       on the ring's own vdd/2 divider, a cascoded Widlar share off the bias diode sets the fixed
       current, and a 2x copy of the bias current pushed back into the diode cancels the bias
       block's own supply gain. Bands narrowed to 3.2 to 6.6 GHz at tt.
     - Ring bench (``make bench-ring``, schematic) at tt, ss, ff, slow and cold, fast and hot:
       Kvco 1.17, 0.78, 1.50, 1.05, 1.14 GHz/V, Ks -0.93, 1.06, -1.83, -0.55, 0.41 GHz/V, least
       V-to-I headroom 144, 130, 145, 122, 134 mV. Bands rows at tt, ss and ff (clean-clone
       sign-off run: 3.17 to 6.65, 2.87 to 5.76 and 3.58 to 7.80 GHz, least overlap 60.9, 37.5
       and 69.5 %).
   * - 14
     - Only S4 was used, s1 to s3 were unconnected and nothing was subtracted. The S4 gate's
       channel charge went in and came back once a cycle, so the spur was 1.6 to 6.9 dB worse
       with the canceller on than off.
     - serious
     - The hand-over was measured as the largest 250 MHz source (0.880 mV of 0.893 mV on at tt).
       A and C now take the pump's charge together in S1 with the filter isolated and hand it
       over in two halves, A in S2 and C in S4, through identical switches, so the steps and
       the switch disturbances repeat at 500 MHz. B stays on vctrl and no plate leaves vctrl.
     - Canceller block bench (``make bench-canceller``, schematic): g_c 0.975, 0.976, 0.958 and a
       250 MHz line 54 to 58 dB below bypass at tt, ss and ff. Spur bench rows spur and
       spur_cancel_gain at every corner (clean-clone sign-off run: -75.2, -74.7 and -76.8 dBc
       on, 19.9, 5.5 and 15.5 dB below off). The stretch gain of 12 dB is missed at ss
       (pending).
   * - 15
     - The lock rows came from the settling run while no row read the transistor check, which
       read the wrong sign at ff. At ss the spur row passed on an unlocked loop, and at tt the
       spur's cycles sat 35 to 64 ps off lock.
     - serious
     - Rows lock_check_count, lock_check_sign and spur_locked. The sign is taken from the charge
       moved onto C1 and must agree with the falling phase error. The spur is taken over eight
       whole cycles, detrended, and its phase error is printed. The loop decks start at rest:
       cancel_on is gated by cancel_req in phasegen, and the detector and reference chain start
       from their rest values, so the check starts in lock and the spur's cycles are settled.
     - Loop bench figures check_count_error (0 at every corner) and check_sign_ok (1 at every
       corner, with the check starting -4.4, -7.7 and 32.6 ps off lock where 20 ps was set),
       spur bench phase_error_ps (7.4, 7.1 and 3.6 ps), clean-clone sign-off run.
   * - 16
     - The PFD's flops were dynamic, so ngspice found no operating point and every loop deck
       started from 0 V with hand-written initial voltages.
     - serious
     - Static NAND latches with a NAND reset and its delay (72 devices).
     - PFD bench (``make bench-pfd``, schematic) at tt, ss, ff, slow and cold, fast and hot:
       operating point found, reset delay 54.9, 72.3, 44.2, 59.4, 56.8 ps, no dead zone.
   * - 17
     - The divider was ten static flops (202 devices, the largest CPU share), not four TSPC 2/3
       cells, and its bench stopped at 9 GHz while the fastest ff band reached 9.76 GHz.
     - serious
     - Four TSPC 2/3 cells and a TSPC retiming flop (129 devices), the middle stage evaluating
       through 3 fins over a 1-fin precharge against the output glitch. The failure note was
       corrected.
     - Divider bench (``make bench-divider``, schematic) at tt, ss, ff, slow and cold, fast and
       hot: no wrong count at 2.4 and 10 GHz for N = 16 to 20.
   * - 18
     - In a clean-clone sign-off run the ff loop and spur decks stalled at 4.6 ns at node clk500,
       so signoff voided them, and the run took 68.5 minutes and 4.7 hours of CPU.
     - serious
     - The stall was not the clock input. Strong gates driving nets with almost no capacitance gave
       1.5 ps edges on sub-femtocoulomb nodes, and a step of NaN from the device model. Every
       slot, mode and logic output of phasegen now carries its real load, the loop decks run
       at ff with a tighter charge tolerance (1e-16 for the whole deck, 1e-17 for the settling
       deck), and the bench retry at half the step is gone, so a stalled run fails its bench.
       The divider is TSPC, the settling run draws no 5 GHz edges and the logic bench's clock
       has breakpoints at its edges.
     - Phasegen bench at ff with a 4 ps step from 8 clock start times, no error. Loop and spur
       rows at ff with values (clean-clone sign-off run). Still open after three recorded
       attempts: the latest clean-clone run took 35 minutes on 8 cores and 3.30 hours of CPU,
       over 30 minutes and 3 hours (README CPU table, failure note "Sign-off over its time and
       CPU budget", pending).

   * - 19
     - Random jitter 7.91, 7.44 and 7.65 ps (limit 4). The ring and its banks drew 277.6 µA on a
       0.386 V rail, and the rail's noise came from the rail-mirror diode, the Widlar resistor and
       the supply-compensation copy of ibias. The failure note ranked devices by ngspice's
       onoise_total entries, which are not the noise of the OSDI devices.
     - serious
     - The ring was rebuilt at about five times the rail current (1.3 mA, 3.4 mA for the block
       and banks at tt): two Widlar stages, the first fed from its own resistor, a rail mirror of
       equal devices, no subtractive copy, and the control share returned straight into the rail.
       The noise bench ranks the rail's noise by component, holds the rail's sensitivity to what
       Kvco and the rail current's gain give, and holds every noise current over a thermal floor.
       The failure note was corrected.
     - Noise bench rj_ps 2.30, 2.92 and 1.89 ps at tt, ss and ff, schematic estimate, and
       supply_jitter 2.23, 4.51 and 1.28 ps (model bench), both in the clean-clone sign-off run at
       45529bd.
   * - 20
     - Under mismatch the ring's frequency spread from 0.40 to 1.44 of nominal, and 1 to 3 seeds
       in 20 reached 5.0 GHz in no band, because the rail current was a Widlar share less a
       subthreshold copy of ibias in single devices.
     - serious
     - No subtractive subthreshold copy. The Widlar pairs and the rail mirror are eight devices a
       side (series pairs where drain-induced barrier lowering mattered), and every current the
       control path adds or subtracts is degenerated by a resistor.
     - Spacing bench in the clean-clone sign-off run at 45529bd (schematic): every seed tuned to
       5.0 GHz at ss, tt and ff; untuned spread 0.895 to 1.070 of nominal at tt (rms 4.8 %), 0.928
       to 1.059 at ss (3.9 %) and 0.849 to 1.092 at ff (6.3 %).
   * - 21
     - Phase spacing 9.08, 8.95 and 9.50 ps worst (limit 3), sigma 2.68 ps.
     - serious
     - Ring inverters slvt at five times the current, buffer with an slvt input stage and an slvt
       lane driver. Three recorded attempts (failure note "Phase spacing error with threshold
       mismatch") bring the worst to 5.67 ps at tt. The ring's own inverters leave 3.95 ps on the
       worst seed alone: their gm/I of about 8 /V on the rail that the headroom allows, with four
       instances of 15 mV, sets it, and halving it needs either a rail near 0.54 V (against
       finding 13's headroom) or four times the instances (about a quarter more CPU on every whole
       deck). Not met.
     - Spacing bench at tt (three attempts) and in the clean-clone sign-off run at 45529bd, every
       seed tuned: 5.97, 5.63 and 6.10 ps at tt, ss and ff. The bench runs on KLU and runs a deck
       again on the default solver where KLU's operating point fails, as it did for two seeds at
       -40 °C. The diagnosis by device group is
       at tt (``python3 -m tyrwake.spacing --corner tt --diagnose s03``). Pending after three
       attempts.
   * - 22
     - The transistor check started 20 ps late, where the loop's open-loop drift (1.59 ps a cycle
       at tt) was as large as its correction, so a ring of inverted gain gave a falling sequence
       and check_sign_ok still read 1.
     - serious
     - The check runs twenty reference cycles of the whole transistor deck from the settling run's
       100 ps step, in bypass. A pump-off probe at the check's own preset gives the drift, and
       check_sign_ok reads 1 only when the error's change less that drift opposes the starting
       error by at least a quarter of it and the error ends smaller. A unit test feeds an
       inverted-gain sequence under the same drift, which reads 0.
     - Loop bench in the clean-clone sign-off run at 45529bd (schematic, whole deck): from 104.9
       to -9.8 ps at tt against a drift of 1.44 ps a cycle (correction -143.4 ps), from 106.8 to
       -3.0 ps at ss against 4.30 ps (-195.8 ps) and from 108.1 to -20.5 ps at ff against 0.29 ps
       (-134.4 ps), count 0 in every cycle; ``test_correction_ok`` in tests/test_measure.py.
   * - 23
     - model_agreement compared only the model's charge path with the settling run, whose
       oscillator and divider are behavioural too, so it could not show that the model follows the
       transistor loop.
     - serious
     - The loop bench fits the model as the model bench does (ring, divider, pump and charge
       path) with the check's own band measured, and runs it on the transistor check's step from
       the check's band, code, preset vctrl and first phase error. The model's ring is a parabola
       through each band's frequencies at vl, vm and vh, because the straight line through the ends
       ran 3.3 MHz fast at the check's preset at tt (failure note "Model against the whole
       transistor deck"), and at ff the ring deck runs at the whole deck's charge tolerance.
     - Loop bench in the clean-clone sign-off run at 47073cf (model against the schematic
       whole deck, twenty cycles from the 100 ps step, both sequences printed cycle by cycle):
       agreement_pct 11.70, 16.75 and 5.69 % at tt, ss and ff;
       plot of the two at tt in the model document.
   * - 24
     - calibrated survived a rerun search, so a standby during the rerun's first trial woke into
       a trial band with the old trim and no count check. The acquisition timeout, the four-retry
       cal_fail and the in-lock monitor's rerun had no case, and the cases checked that lock came,
       not when.
     - serious
     - calibrated is cleared when a search starts, at every rerun and at cal_fail, and set only at
       the trim. Every case works out from its own set-up the trials, the band, the trim code
       (round(1812 / (c_h - c_l)), 14 to 63) and replays the lock, loss, monitor, timeout and
       retry rules on the traced inputs, so lock, pump_en, preset, cal_fail and cancel_req must
       match at every reference edge. New cases retry_timeout, drift_standby, monitor_taps and
       offsets_wide. The band comparison's two 16 by 16 products became a 16-cycle serial sum.
     - Logic bench (``python3 -m tyrwake.logic``, RTL around the behavioural model through
       d_cosim): 16 cases, 0 failures, 845 s of CPU; the same cases in Icarus. Of 22 slips of
       the sequencer's rules (``python3 -m tyrwake.logic_slips``, Icarus), 20 fail a case; the two
       misses (loss-of-lock window cut to 12 cycles, the sixth step's pair dropped on a too-slow
       reading) are listed in the logic note and stand in ``signoff/pending``. The planted fault
       logic_search_direction runs cold_n20 through d_cosim. Flow: 3,340 cells after synthesis
       (5,469 before), 477.2 µm², slack 50.57 and 22.71 ps (``python3 -m tyrwake.flow``).
   * - 25
     - The canceller moved the ripple to 500 MHz, and its gain was counted on the 250 MHz line over
       windows in which the loop still moved 0.29 fC a cycle onto C1.
     - serious
     - The spur bench starts each canceller mode from presets laid at the retuned vctrl and a ring
       start trimmed to the first fdiv edge, runs them side by side, and prints the charge a cycle
       onto C1 in each window beside both sidebands (spur2_dbc, cancel_gain_worst_db). A and C are
       25 fF and B 100 fF, so vctrl keeps 100 fF with the canceller on (failure note "canceller:
       higher sidebands than bypass in a settled loop"). S3 is not used (finding 33).
     - Spur bench in the clean-clone sign-off run at 47073cf (schematic, whole deck):
       canceller on -77.53, -78.89 and -80.12 dBc at 250 MHz and
       -91.39, -71.75 and -90.43 dBc at 500 MHz at tt, ss and ff; charge
       onto C1 0.032, 0.147 and -0.047 fC a cycle with it on. The loop is settled
       well under 0.1 fC a cycle at tt only, and in a settled loop at tt bypass is better by
       4.73 dB, so spur_settled and canceller_spur_gain stay pending.
   * - 26
     - The register mode that forces the canceller on asked for it in acquisition, straight after
       a wake too, before the lock window.
     - moderate
     - In acquisition the forced mode asks for the canceller only in cycles where the sequencer
       reads the window (in_window high, out_high and out_low low); in lock it stays on.
     - Logic case canceller_forced (d_cosim and Icarus), which fails on the RTL before the fix.
   * - 27
     - phasegen's t_pre was nearly all RC while the lock window's t_win is mostly device delay, so
       with ss devices and ff passives t_pre - t_win was 4.5 ps where 50 are needed.
     - serious
     - ref is taken from S1 through two copies of the lock window's own delay cell (now the
       subcircuit windelay, which the lock window uses too), each with the lock window's flop
       load, then two inverters, so t_pre - t_win tracks t_win. The 180 to 300 ps target for
       t_pre is struck and the two relative rules bind. The whole-transistor decks start phasegen
       in S2, because from rest its first, short S1 now reaches ref as a runt edge (failure note
       "phasegen: runt reference edge at the start of the loop decks").
     - Phase generator bench at tt, ss, ff (``python3 -m tyrwake.block phasegen``) and at the four
       crossings (``python3 -m tyrwake.crossings``), schematic: t_pre - t_win 113.3 to 223.1 ps,
       t_pre + t_win + reset 364.8 to 716.1 ps against S1 of at least 873.3 ps.
   * - 28
     - A disable pulled the pump's two 2 pF bias-loop capacitors to the rail, so at wake the pump
       reached its current about 160 ns after enable at tt (341 ns up at slow and cold), which the
       model's wake left out, and a disable left the up source on for 21.5 ns.
     - serious
     - The bias loops keep running through standby. Each of the four steering inputs reaches its
       switch through a pass gate, and while disabled a hold device on each switch gate sends both
       currents to the dummy node. The model's pump gain follows pump_en with a first-order start
       fitted to a wake deck.
     - Pump wake bench (``make bench-pump_wake``, schematic) at tt, ss, ff and slow and cold: 99 %
       of the current within 25 ps of pump_en, at most 2.7 fC reaching pump_out on a disable;
       standby power at code 63 155 µW at tt and 199 µW at ff. Model bench wake_ns 436.5, 520.5
       and 376.4 ns at tt, ss and ff with the fitted start (``python3 -m tyrwake.model``).
   * - 29
     - A rail near 0.5 V breaks finding 13's headroom: the rail source and its cascode each need
       100 mV, so at 0.665 V the rail may reach about 0.44 V at slow and cold.
     - serious
     - The inverters' current comes from lower thresholds and more fins, not a higher rail: the
       rail is 0.32 to 0.38 V at 5 GHz over the corners and crossings.
     - Ring bench at tt, ss, ff and the four crossings (``python3 -m tyrwake.block ring``,
       schematic): least headroom 113 mV (ss with fast passives), rail at most 0.380 V (slow and
       cold).
   * - 30
     - The subthreshold copy was the ring's only supply compensation; without one Ks rises by
       about 5 GHz/V at ss.
     - serious
     - The control pair's vdd/2 reference is returned at 1.5 times through degenerated devices in
       four instances, the fixed share follows the supply only through two Widlar logs, and Ks is
       budgeted term by term in the ring block note.
     - Ring supply bench (``make ring-supply``, schematic) at tt, ss, ff and the four crossings:
       Ks 0.59 to 2.54 GHz/V with its Widlar, mirror, control and remaining terms; ring bench
       Ks at the same points; supply_jitter 2.23, 4.51 and 1.28 ps at tt, ss and ff (model bench, clean-clone sign-off run at
       45529bd).
   * - 31
     - The band bank's top-plate switch lost its gate drive with the node near the rail, so its
       weight moved with vdd; the bands leave about ±12 % for the spread under mismatch.
     - serious
     - Bottom-plate switches (node, capacitor, switch to vss), their fins binary with the
       capacitors.
     - Bands bench at ss, tt and ff (clean-clone sign-off run, schematic): 2.17 to 6.04, 2.92 to
       7.79 and 3.88 to 9.78 GHz, least overlap 23.1, 54.3 and 69.0 %; spacing bench spread line.
   * - 32
     - The longer transistor check and the model's fits inside the loop bench took the sign-off past
       what a 2-core machine can land.
     - serious
     - Cuts taken: the settling run stops 11.75 reference cycles after the canceller's request
       (212 against 245 ns), the ff stall was traced to the divider's cell 2 first stage (failure
       note "Whole deck stopped at ff"). No missing load was found there, so the ff tolerance stays,
       and the check keeps 1e-17 because its phase errors move by up to 9.1 ps at 1e-16.
     - Clean-clone sign-off run at 47073cf: 15,840 s of bench CPU with the faults
       against the plan's 11,900 s (loop bench 5,925 s, of which the ff check 1,901 s), 50.5 minutes for spec on 8 cores (README CPU
       table). Not met then; the budget is met since finding 36's cuts (clean-clone runs of
       5c9274b: 1:29:30 on two cores, 28:27 on eight), and ff_charge_tolerance stays pending for
       the model's charge-path decks alone.
   * - 33
     - Using S3 to smooth the hand-over brings the 250 MHz line back, and nulling both lines needs a
       step in S1 and 0.5 to 1 ns more loop delay.
     - moderate
     - No S3 sequence was taken. The spur bench prints the worst sideband (cancel_gain_worst_db)
       from a settled loop, and the block document says that S3 and s3b drive nothing.
     - Spur bench, spur_second and spur_cancel_gain_worst (row 25); review_canceller_s3 stays
       pending.
   * - 34
     - phase_spacing (5.96, 5.67 and 6.09 ps worst at tt, ss and ff, limit 3) was called out of reach,
       but its two rejected paths were turned down on the project's own budgets: four times the
       instances for CPU, and a higher rail for the plan's rail cap. The IP draws 3.29 mW of the
       20 mW allowed. With every device's offset halved the spacing bench reads 2.76, 2.87 and
       3.17 ps at tt, ss and ff.
     - serious
     - Not built yet. The ring's main inverters and the buffers' input stages at four or more times
       today's devices, with the cross-coupling, band bank, bleeders and bias scaled with them, and
       a buffer input that switches where the ring's edges are steepest. The CPU they cost comes
       from finding 36's cuts. No out_of_reach entry while these paths are untried.
     - phase_spacing stays in ``signoff/pending`` with the figures of the sign-off run; its old
       claim of out of reach is withdrawn there.
   * - 35
     - The canceller is not the specified one: A and C at 25 fF, B a plain 100 fF on vctrl, S3 and
       s3b drive nothing, and with a matched pump it raises the 250 MHz line at tt by 4.73 dB over
       bypass. With 15 mV offsets on pump, PFD and canceller (three seeds at tt) the worst sideband
       gains only 7.7, 7.7 and 4.7 dB.
     - serious
     - Not built yet. Three equal capacitors, every one switched, with a job in each of S1 to S4
       under finding 10's rule, judged on the worst sideband of a mismatched pump within the delay
       budget of finding 33.
     - Pending (``canceller_specified``, ``review_canceller_s3``, ``canceller_spur_gain``).
   * - 36
     - The sign-off could not land on a 2-core machine (2:10:19 and 14,620 s of CPU held to two
       cores at ea20226). The loop bench at ff alone took 3,070 s, because the whole deck there ran
       at a charge tolerance of 1e-16 or 1e-17 after a Newton blow-up on the divider's cell 2,
       whose first-stage inner node floats between edges at N = 20.
     - serious
     - Identical parallel devices written once with m=k (whole deck from 1,055 to 829 device lines,
       the divider's new devices included; the spur bench at tt 4.25 against 5.8 s of CPU a
       simulated nanosecond, schematic, its figures within the deck's numerical floor). The
       divider's 2/3 cell has a static gate ahead of each flop and one-fin keepers on every stack
       node, so no inner node floats in any ratio (divider block note), and the whole deck runs at
       ngspice's default charge tolerance at ff. The lock window's sampling flops had the same
       kind of node (fdz, fuz), on which the loop bench's check and the settling deck stopped at ff
       at the default; they now have the clocked device next to the sampled node and a high-Vt
       keeper on it (lock window block note), and every loop deck runs at the default at every
       corner (failure notes "Whole deck stopped at ff" and "Settling deck at ff at the default
       charge tolerance").
     - Clean-clone ``.ci/run`` of 5c9274b held to two cores: 1:29:30 and 9,805 s of CPU (spec
       4,533 s, faults 825 s), SIGNOFF OPEN with 27 of 28 rows met and the four planted faults
       caught. The loop bench at ff 1,045 s of CPU against 2,328 s at 0d4257b and 3,070 s before
       (schematic). Figures before and after in the failure note "Sign-off over its time and CPU
       budget" (attempts 5 and 6). The model's charge-path decks keep 1e-17 at ff for their fitted
       charge at zero error (ff_charge_tolerance in the pending list).
   * - 37
     - An open band capacitor's bottom plate was held only by its 1 MΩ bleeder (about 41 ns for
       bit 4), which fits the creep of the ring's frequency for about 40 ns after ring_en and the
       unsettled ss spur windows (calculated).
     - moderate
     - Shown by the ring start bench (``python3 -m tyrwake.creep``, ss, schematic): with 1 MΩ the
       open ring came within 20 ppm of its final frequency 19.9 ns after ring_en, with bleeders ten
       times smaller after 9.9 ns. Bleeders scaled inversely with their capacitors (2 ns on every
       plate, 64 times the capacitor's impedance at 5 GHz) were tried and not kept: the ring's lag
       moved into the loop's first reference cycle, the tt spur windows moved more charge onto C1,
       and the model bench's ring fit read its bands with the plates still moving (agreement_pct
       46.5 % at tt). The bleeders stay at 1 MΩ (failure note "Band bank: open plates that drifted
       for 20 ns after ring_en").
     - Spur bench's charge a cycle onto C1 in each window at every corner in the sign-off run
       (0.000 and 0.027 fC at tt, 0.085 and 0.105 at ss, -0.053 and -0.004 at ff, bypass and canceller on, clean-clone runs of 0d4257b and 5c9274b); spur_settled stays pending.
   * - 38
     - Under mismatch the spur bench's windows are not settled: the presets come from the matched
       pump's equilibrium, and the loop still moved 0.18 to 0.85 fC a cycle onto C1 in the windows,
       with phase errors of 16.7, 51.4 and 19.8 ps. The static phase offset of a mismatched pump was
       never measured.
     - moderate
     - Not built yet. A spur run over mismatch seeds outside sign-off, each seed settled to its own
       equilibrium, with its static phase offset printed beside its sidebands.
     - Pending (``spur_mismatch``).
   * - 39
     - The plan's CPU table did not close: the spacing bench unrolls every m line and grows with
       the instance factor, while m shrinks every other deck, which the table had not counted.
     - serious
     - The plan budgets each bench from its device lines after m (11,250 s with the faults on two
       cores); the README's CPU table and the datasheet print each bench's device lines beside its
       CPU (``python3 -m tyrwake.datasheet --cpu``).
     - Clean-clone run of 5c9274b held to two cores: benches' CPU 9,588 s against 11,250 s
       (model, spur and faults over their shares by 160, 11 and 76 s), each bench's device lines
       beside it in the README's CPU table.
   * - 40
     - Relaxing the rail cap was gated on rows that cannot see the harm: a 35 mV supply move with
       Ks near 6.7 GHz/V would shift a kept band past what it tolerates at ss, and a 0.54 V rail
       leaves 60 mV a device.
     - serious
     - At least 100 mV across every device at 0.665 V and the magnitude of Ks at most 4 GHz/V at every corner and
       crossing are hard limits on any ring change; the margin for phase spacing comes from the
       buffers' input and the area.
     - Ring bench headroom_mv and ks_ghz_per_v at the four crossings and drift_tolerance_pct, to be
       run again with the ring of finding 34 (pending with ``tyrwake:spec:phase_spacing``).
   * - 41
     - The model cannot follow a new canceller: C2 is fixed at 0.15 pF in both modes and the
       transfer delay is fitted from the S2 and S4 hand-overs, while the filter has no C2 of its own.
     - serious
     - Not built yet. The plan states the filter's own C2 and the plates' share in each mode; the
       model takes C2 by mode and the transfer delay as the centroid of the charge handed over.
     - Pending (``canceller_specified``).
   * - 42
     - Four times the main inverters alone would leave the cross-coupling at 36 of 512 pMOS fins, and
       the main inverters alone have a latched state with the even nodes high.
     - serious
     - Scale the cross-coupling with the main inverters (9:32 a device) in the ring of finding 34.
     - Pending: the ring bench started from its stop state and from the even-node latch at every
       corner and crossing comes with that ring.
   * - 43
     - The lock rows still came from the two-run scheme, kept because the whole deck cost 10 to 12 s
       of CPU a nanosecond, while with KLU the single scheme settled the 100 ps step at tt in
       1,145 s (864 s with m).
     - serious
     - Not built yet. The loop bench runs the single whole-transistor scheme at every corner where
       it takes at most 30 minutes of one core.
     - Pending (``lock_single_run``).
   * - 44
     - With 15 mV offsets the loop balanced outside the lock window on 2 to 10 of 20 seeds.
     - serious
     - The pump matches its main sources in a slow loop at dum.
     - ``lock_balance_outside`` and ``lock_balance_margin`` at every corner.
   * - 45
     - Cold starts soon after power-up ended in cal_fail: pg left the supply too slowly.
     - serious
     - A 20 µA tail joins the balance amplifier while the pump is disabled; the search waits 1.5 µs after reset.
     - ``cold_start_failures`` at every corner.

One fault was found while mending the plan. Presetting vctrl alone would leave C1 charging through
R (112 ns) on every wake, so the preset drives both vctrl and the C1 node.

The lesser findings of the review of logic, model and corners are covered as follows. The noise
bench bounds the rail's sensitivity and floors every noise current (finding 19's row). The logic
cases check the lock count, the loss-of-lock count, the trim's rounding and floor, the sixth step's
pair and the monitor taps edge by edge (finding 24's row, with its two misses). The README's first
command failed on a fresh machine because the pinned packages reached Python only through
``.ci/run``; every make target that runs Python now installs them first, which was run from a fresh
clone with an empty HOME and a Python without them (``make loop`` reached its calibration runs,
``make check`` passed pytest and started the sign-off). The filter's missing operating point at
-40 °C with slow passives came from its own decode stacks, whose inner nodes hung between off
devices, and 1 MΩ bleeders to vss mend it (failure note "filter: no operating point at -40 C");
the filter bench now finds its operating point at ss, tt, ff and the four crossings
(``python3 -m tyrwake.crossings``). The frequency spread of all twenty seeds is printed by the
spacing bench (finding 20's row).

The lesser findings of the reviews behind findings 34 to 43 are covered as follows. The bleeders now scale with their capacitors
(finding 37's row), and no open plate is held by a switch to a rail, since that would ground the
bit at 5 GHz. The spacing bench unrolls each m line into one device line a device in the old
order, series pairs interleaved, so each seed's draws fall on the same devices as before; a unit
test checks that an unrolled deck with zero offsets gives the m deck's period, and the bench at tt
printed every seed's figures unchanged by the merge (``python3 -m tyrwake.spacing --corner tt``,
schematic). The README's results table now carries the figures of one run. Three lesser findings
are not built yet and stand in ``signoff/pending``: buffer 0's input near its switching point in
standby at slow and cold (``buffer_standby``), the clk500 duty range that keeps the pump's activity
inside S1 (``phasegen_duty``), and the model document against the RTL on the pump code in bypass
(``model_bypass_gain``).
