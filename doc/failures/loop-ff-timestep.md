# Whole deck stopped at ff

At ff (0.735 V, -40 °C) the whole transistor deck stopped at 4.6 ns with "Timestep too small"
(ngspice names node clk500), with a 4 ps largest step. Moving the first clock edge to 0.5 ns and a
1 kΩ clock source cleared an earlier stop at 54 ps, and neither `rshunt`, `gear` nor a larger gmin
cleared this one. A 2 ps step ran through.

First fix, since withdrawn: a stalled run was repeated once at half the step. Sign-off voids such a
run, so the retry is gone and a stalled run fails its bench.

Cause: not the clock input. Strong gates driving nets with almost no capacitance give edges of about
1.5 ps on nodes that hold a fraction of a femtocoulomb. ngspice's default charge tolerance (10 fC)
never shortens the step for them, and a Newton step lands in NaN in the device model, after which
ngspice names the first node of its list (clk500). In the phase generator's own bench a 1e-18
tolerance cleared the stall from every clock start time tried.

Fix: every output of phasegen carries its real load, and at ff the loop decks run with a tighter
charge tolerance (`CHARGE_TOLERANCE` in tyrwake/top.py). The whole deck takes 1e-16 and the settling
deck 1e-17. At 1e-17 the whole deck cost 3.5 times the CPU of tt, which took the sign-off over its
budget, so the two decks were tried again at ff after the start-up repairs of the note "Start-up state
of the loop decks", 30 ns each from the same preset:

| Deck | chgtol, largest step | Result | CPU, s |
|---|---|---|---|
| whole | 1e-14, 4 ps | stalled at 4.85 ns in the spur bench's run | |
| whole | 1e-16, 4 ps | ran through, and the spur bench's 94 ns run too | 360 |
| whole | 1e-14, 3 ps | ran through | 298 |
| whole | 1e-15, 4 ps | ended without a message at 6.83 ns (the loop bench's check) and 10.64 ns (the spur bench's 94 ns run); ran the 18 ns probe | |
| settling | 1e-14, 4 ps | stalled at 6.82 ns | |
| settling | 1e-16, 4 ps | ran 30 ns, then stalled at 114.8 ns in the loop bench's run | 80 |
| settling | 1e-17, 4 ps | ran the loop bench's 243 ns through | 790 for 243 ns |

The 1e-15 runs printed no "Timestep too small": ngspice spent 1414 iterations on the last time
point, ended the transient, ran the lines after it and exited 0. Every loop deck's data are now
checked against the run's stop time (`spice.reached_end`), as are the model's fit and run decks.

At the stall at 114.8 ns the fastest nodes were the pfd's dn side and lockwin's ref inverter, turning
over at 0.08 V/ps, and the stacked nodes of phasegen's delay inverters sat 80 to 210 mV outside the
rails. tt and ss keep the default, and a largest step over 4 ps stalled the settling deck at tt
within 0.15 ns even at 1e-17.
