# Model agreement missed at ff with the rebuilt ring's first gain

## What failed

The first version of the rebuilt ring had the control pair at 5 kOhm. At ff the loop bench then
chose band 20 with Kvco 1.743 GHz/V and pump code 18, and agreement_pct came out at 21.2 % (limit
20 %), where it had been 17.05 % with the old ring (Kvco 1.375 GHz/V, code 23). tt and ss held
(10.8 and 17.4 %), but each had lost 1.6 to 2 points against the old ring at its lower gain and
higher code.

## Cause

The settling run with the behavioural oscillator falls behind the model on the second or third
reference cycle after the step (103.5, 86.2, 78.4 ps against the model's 102.6, 84.2, 66.2 ps at
ff), the irregular start of the reference chain that earlier failure notes describe, and then
trails it by about a cycle. The same disturbance costs more of the figure when the pump runs at a
lower code for the same loop gain. Making the settling run's stand-in for the ring's ibias input
match the preset deck's (40 fins and the ring's own 9 kOhm feed) changed nothing (21.20 %). Why
the lower code costs agreement was not traced further.

## Fix

The control pair's resistors went from 5 to 6.2 kOhm, which brings the ring's gain at the band
that holds 5.0 GHz back near the old ring's (1.383 GHz/V at ff, code 23). The band bank's unit went
from 2.7 to 2.55 fF so that ss keeps its overlap (23.1 %) and ff still reaches 3.88 GHz. The loop
bench at ff then gave 16.6 %.

## Run that showed it

`python3 -m tyrwake.loop --corner ff`, before and after, and the same at tt and ss before.
