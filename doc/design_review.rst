Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
specification and the locked rows. Each finding below has a concrete failing case. The loop numbers
in the findings are linear-model estimates, not simulations. A second reading of the plan added
findings 9 to 12. The last column names the test or run that covers the finding today, or says
that it is still pending (each pending item is also a row of ``signoff/pending``).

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
     - ``python3 -m tyrwake.linear`` (linear model). The model bench rows are pending.
   * - 2
     - A 4-bit trim clipped or rounded by up to 15 %, and a constant-gm unit current let Icp·R
       wander between 0.7 and 1.4 of nominal over corners.
     - serious
     - 6-bit trim, codes 14 to 63. The unit current is a fraction of vdd across a resistor of the
       filter's kind, so Icp·R follows vdd alone.
     - Pump bench (``make bench-pump``) prints Icp·R for each code. The logic case is pending.
   * - 3
     - A one-sided lock window read any leading divider as in window, so a wake 2 to 5 % fast
       asserted lock with 1250 ppm error.
     - serious
     - Two-sided window: up sampled at ref + t_win, dn at fdiv + t_win.
     - Lockwin bench (``make bench-lockwin``) prints both window edges: -45 and +48 ps at tt,
       -70 and +73 ps at ss, -27 and +30 ps at ff. The logic case is pending.
   * - 4
     - A lock point near a window edge with supply ripple or comparator offset tripped loss of
       lock every ripple period and restarted the band search without end.
     - serious
     - Loss of lock watches separate 0.2 and 0.8 vdd taps. The lock point must lie in the middle
       half of the search window.
     - Wincomp bench prints the four trip points. The model and logic cases are pending.
   * - 5
     - A five-step binary search tests only 31 of 32 codes, so a target that only band 0 holds
       ended in cal_fail.
     - serious
     - A sixth step tries the final code.
     - Pending (logic not built).
   * - 6
     - With single devices the worst phase spacing error over 20 seeds was estimated at 3.3 to
       5.4 ps (limit 3 ps).
     - serious
     - Every edge-setting ring and buffer device is four repeated instances.
     - Built into ring and buffer. The spacing bench is pending.
   * - 7
     - The supply-ripple expression had the wrong units, and at the 6 MHz bandwidth floor it gave
       23 ps peak-to-peak (limit 20 ps).
     - serious
     - Ks·A·f/(fc·fz) with Ks under 8 GHz/V.
     - Ring bench prints Ks. The first-cut ring misses it (10.4 GHz/V at tt, 9.4 at ss, 8.0 at ff,
       with the bias block in the bench), so the finding is open again for the circuit. The
       model's supply run is pending.
   * - 8
     - In bypass the filter took the whole pump charge with 100 fF tracking capacitors, leaving
       37° of margin and 3.9 dB of peaking during acquisition.
     - minor
     - g_c between 0.5 and 1.0, icp·g_c in bypass, 50 fF canceller capacitors counted in C2.
     - Canceller bench prints g_c. The model wake run is pending.
   * - 9
     - A band code calibrated at 0.70 V cannot hold lock when the supply falls to 0.665 V: the
       ring slows by about 280 MHz and vctrl can recover only about 182 MHz before the 0.8 tap.
       Every row passes because each corner is calibrated and run at its own supply.
     - serious
     - Compensate the ring's supply and temperature drift and widen the band span until a code
       calibrated at any allowed condition locks at every other. Hold and wake cases that
       calibrate at one extreme and run at the other.
     - Still open: listed in ``signoff/pending``. The first-cut ring makes it worse (Ks of 8 to
       10.4 GHz/V, and Kvco of 0.24 GHz/V at ss, where no band reaches 5.0 GHz inside the
       window).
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
     - Pending (logic not built). The rule is in the logic's description.
   * - 12
     - Comparator offset can make the search reject both usable adjacent bands and set cal_fail
       at a legal N.
     - serious
     - When the search ends between two adjacent bands, measure both at vl and vh and choose by
       the counts. Set cal_fail only if neither band brackets N·fref.
     - Pending (logic not built). The rule is in the logic's description.

One fault was found while mending the plan. Presetting vctrl alone would leave C1 charging through
R (112 ns) on every wake, so the preset drives both vctrl and the C1 node.
