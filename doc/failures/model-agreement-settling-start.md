# Model against the settling run: charge in the first cycle that no step gives

## What failed
The first comparison of the model with the loop bench's settling run used the settle.sp and
settle.dat of an earlier clean-clone sign-off run (cells as they were then), through
`python3 -m tyrwake.loop --corner C --settled FOLDER`. It gave agreement_pct = 142.4 at tt, 40.6
at ss and 26.6 at ff. At tt the settling run corrected 78 ps of its 80 ps step in the first
cycle and then undershot to -25.5 ps, while the model corrected 12.5 ps. At ss vctrl jumped
88 mV in the first cycle against the model's 27.5 mV.

## Cause
The settling run did not start from a clean step. cancel_on came up high from the deck's uic
start, because the mode line followed the retiming flop alone, so the canceller held the first
pump pulse on its pair and handed it to vctrl in one piece when the first S2 put it in bypass.
At tt vctrl also rose by about 50 mV from 2 ns on, before the step's first reference edge at
4.92 ns. The probe run of that bench shows a reference edge at 2.92 ns from the halving flop's
short first cycle, so the detector most likely had up set from then until the first fdiv edge
(up itself was not recorded). Neither effect is a model parameter, and the model cannot
follow either.

## Fix
The loop decks now start at rest (see the failure note on the start-up state of the loop
decks): cancel_on is gated by cancel_req, and the detector and the reference chain start from
their rest values. With that, the whole loop bench at tt (`python3 -m tyrwake.loop --corner
tt`) gives a first phase error of 100.1 ps, a first vctrl kick of 28.0 mV against the model's
29.1 mV, and agreement_pct = 19.58. What remains is listed in the model notes (Comparison with
the transistor loop).

## Run that showed it
`python3 -m tyrwake.loop --corner tt|ss|ff --settled FOLDER` on copies of the earlier run's
settling data, model against schematic transistors, and the tt loop bench after the fix.
