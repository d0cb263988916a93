# pump bench: no operating point at code 23 at slow-cold

## What failed
The pump bench at slow-cold (ss models and passives, 0.665 V, -40 °C) lost one run of its code
sweep once the pump kept its bias loops running in standby. The transient operating point failed
through gmin and source stepping, every node came back as NaN, and ngspice named bref, the bias
stand-in's node, as the node in trouble. The pump before that change ran the whole bench there.

The crossings document and the pump block note put the failure at code 22. It was code 23. ngspice
writes its warnings and its results through separate buffers, so in the log the warnings of one
run come before the figures of the run ahead of it. The node voltages printed with the failure
carry code 23 (c0, c1, c2 and c4 high), and code 22 printed its figures (icpr_code22_v = 0.6627 V).

## Cause
Newton diverges from ngspice's default start at code 23 at -40 °C. The node voltages turn to NaN
in the first iterations (ngspice reports a singular matrix at bref), and the gmin and source
stepping that follow start from the NaN and fail as well. ngspice then names the first node of its list, which is why
bref was blamed. The order of the runs plays no part, because code 23 alone in a deck of its own
fails the same way, and code 22 alone converges.

The circuit has one operating point there, and no node floats:

- The operating point (`op`) of every other code from 0 to 63 was found at slow-cold, and pg falls
  smoothly with the code (0.4289 V at code 22, 0.4257 V at code 24).
- A supply ramp from 0 V over 10 ns at code 23 (`tran 50p 600n uic`) settled at pr = 0.3300 V and
  pg = 0.4273 V. An `op` with any small help lands on the same point: 25.01 kOhm in place of 25 kOhm
  in the stand-in, a nodeset on bref and ibias, or a nodeset on pr and pg.
- An ideal 10 uA source in place of the stand-in converged as well (pg = 0.4272 V), so the
  stand-in itself has no second state.
- The disabled pump at code 0, -40 °C, has every inner node at a rail or at its bias value. Its
  least-held nodes are the replica's island (rep 0.654 V) and the trim stacks (d0 to d5 at vdd).

So the failure is the solver's start, and the pump change only moved it onto a code that the
bench visits. It moves with any small change: with 25.01 kOhm in the stand-in, a scan of
operating points (`op`) over every code at 0.2 to 0.5 vdd and codes 0, 14, 28 and 63 at 0.6 to
0.8 vdd, 268 in all and every condition of the bench among them, failed at code 62 and 0.3 vdd
instead. The bias stand-in and ip/pump.sp were left as they are.

## Fix
The pump bench sets a nodeset on the bias stand-in (bref at vdd/3, ibias at 0.58 vdd), close to
their settled values at every corner.
ngspice releases a nodeset once the operating point is found, so it moves no figure. With it,
the same 268 operating points converged at 24.99, 25 and 25.01 kOhm. A first try that also set pr
and pg let code 23 through but lost more than twenty other runs of the slow-cold bench, with
ngspice pointing at xm and pr, so the nodeset stays on the stand-in alone. The figures
at tt, ss, ff and the four crossings after the change are in the pump block note.

## Run that showed it
`python3 -m tyrwake.block pump --corner slow_cold` before the change, then, schematic at
slow-cold, decks of the bench's circuit with code 23 alone, codes 22 and 23, codes 0 and 23,
an `op` of every code, the supply ramp above, `op` at code 23 with the changes above, and the
268-point scan with and without the nodeset.
