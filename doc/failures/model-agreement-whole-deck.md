# Model against the whole transistor deck: the ring's frequency at the preset

## What failed
When agreement_pct first compared the model bench's fit with the loop bench's transistor check
(the whole deck, twenty cycles from the 100 ps step, in bypass), it gave 43.2 % at tt (limit
20 %). The model corrected the step more slowly than the transistors and ended at +7.4 ps where
the check reached -9.8 ps.

## Cause
The model ran at the wrong frequency at the check's preset vctrl (0.4103 V). One millivolt there
is 1.3 MHz, or about 1 ps of drift a reference cycle, and at tt it moves the figure by about nine
points. The model bench measures only the bands that the ratios pick, so the check's band 11 was
interpolated in period between bands 10 and 12, and the model drifted 4.95 ps a cycle with the
pump off where the check drifted 1.44 ps. With band 11 measured, the line through its ends at vl
and vh ran 3.3 MHz fast at 0.409 V, because the tuning curve bends below that line in the upper
part of the window. The ring deck at that exact point gave 4.9984 GHz against the whole deck's
4.9982 GHz, so the deck itself was not at fault. The charge at zero error, the divider delay and
the pump's gain matched the check's correction of each cycle to within about 2 ps once the drift
was taken out.

## Fix
The loop bench's fit measures the check's own band and runs the charge path at the check's trim
code, and every measured band is also measured at vm. The model's oscillator runs on the parabola
through the three points. The model's drift at the preset then came within 0.1 ps a cycle of the
check's at tt.

At ff the same fit still missed. The clean-clone run's check there took its pump's bias from the
25 C operating point (failure note "Loop decks at ff: the pump biased at its 25 C point"), and once
that was mended the model missed by more, because its ring deck ran at ngspice's default charge
tolerance while the whole deck at ff runs at 1e-17. The ring runs 0.11 % faster at 1e-17 (band 20
at 0.329 V, 4.9962 against 5.0016 GHz). The ring deck now takes the charge path's tolerance, which
is 1e-17 at ff alone, and costs 239 s of CPU at ff against 75 s.

| Attempt | tt | ss | ff, clean-clone check | ff, check with the cold preset |
|---|---|---|---|---|
| the model bench's fit as it was (band 11 interpolated, charge path at code 24) | 43.20 | | | |
| the check's band measured, charge path at the check's code | 24.42 | | | |
| each band also measured at vm, parabola through the three points | 10.49 | 14.18 | 28.82 | 39.33 |
| the ring deck at the charge path's tolerance (changes ff alone) | 10.49 | 14.18 | 17.49 | 5.37 |

## Run that showed it
`python3 -m tyrwake.loop --corner C --checked FOLDER` on copies of the transistor checks of the
clean-clone run at 45529bd and on the ff check with the cold preset, model against schematic
transistors. The first attempt ran the same comparison with `model.fit` called without the
check's band and code. tt is also from the whole bench, `python3 -m tyrwake.loop --corner tt
--folder build/run/loop/tt`, which gave the same 10.49 %.
