# pump: bias loops collapsed in standby, slow start at wake

## What failed
Design review, finding 28: a pump woken from standby took about 155 ns to reach its current at tt,
and the model bench's wake_time left that out, because the model turned its pump fully on at
pump_en. The pump wake bench on the old pump confirmed it. With pump_en low at the operating point
(a standby of any length) and up or dn held high, the current into the held output reached 99 % of
its final value this long after pump_en rose (code 28):

| Corner | up (ns) | dn (ns) |
|---|---|---|
| tt | 160.4 | 159.3 |
| ss | 170.2 | 168.4 |
| ff | 180.5 | 148.6 |
| slow-cold | 340.8 | 293.1 |

A disable was slow as well. After pump_en fell with up held high, 225 fC (tt), 447 fC (ss) and
122 fC (ff) reached the output in the next 20 ns at code 28, and at code 63 the up source still
gave 1.9 uA at tt and 23.5 uA at ss at the end of that window.

## Cause
pump_en low pulled the bias diode to vss, which starved the three amplifiers, and pulled pr and pg,
each with its 2 pF dominant-pole capacitor, to vdd. At wake the 5 uA tails slewed those two nodes
back at about 2.5 mV/ns, and at slow-cold, where the pump's bias is only about 6.7 uA (design
review, finding 28), slower still. On the way down only one-fin pull-ups acted against the same 2 pF, so pg took tens
of nanoseconds to turn the up sources off.

## Fix
The bias loops now run whatever pump_en is, and pump_en only steers. Each of the four steering
inputs reaches its switch through a pass gate, and while the pump is disabled the pass gates are
open and a one-fin hold on each switch gate turns both the up and the dn current into dum. The
sources, pr and pg then stay where they are in operation, and out sees neither source. The
diode's pull-down, the pr and pg pull-ups and the six trim-stack pull-downs went, since nothing
is left floating when the bias runs. In the same bench the new pump reaches 99 % within 25 ps of
pump_en at tt, ss, ff and slow-cold, and a disable lets 0.9 to 2.7 fC reach out (see the pump
block note). Standby now costs the pump's operating power, 79 uW at code 28 and 155 uW at code 63
at tt, and 199 uW at code 63 at ff.

## Run that showed it
`make bench-pump_wake CORNER=C` (`python3 -m tyrwake.block pump_wake --corner C`), schematic, on
the pump before the change with pump_en held high for 300 ns (1 us at slow-cold, where up was still
at 8 uA after 300 ns), then on the pump after it at its own 40 ns.
