# Loop decks at ff: the pump biased at its 25 C point

## What failed
In the transistor check of the clean-clone run at 45529bd at ff, the charge that reached the
filter in the first cycles after the 100 ps step was 41 %, 62 % and 87 % of what the fitted pump
gives for the same phase error, and about 95 % from the fourth cycle on. At tt it was 93 to 97 %
from the first cycle. So the check's first cycles at ff showed a weak loop that the model, with
its pump on at once, did not follow.

## Cause
The loop decks start the bias, pump, canceller, filter and comparators from the operating point
of bench/pll_preset.sp. Below about -20 C ngspice finds no operating point for that deck, so at
ff (-40 C) the point was taken at 25 C, and the pump's bias nodes (2 pF behind microamp
amplifiers) then had to move by up to 32 mV during the loop run itself.

## Fix
At a corner colder than 25 C the preset's point at 25 C is now settled in a transient of the same
deck at the corner's temperature (400 ns, every node started from the 25 C point, chgtol 1e-17 as
in the ff loop decks), and its end values go into preset.ic. 800 ns gave the same values to five
digits. The check at ff then moved 92 % of the fitted charge on its first cycle and 96 % from the
second, and still showed the right count and sign (check_correction_ps -137.2, check_sign_ok 1,
1,714 s of CPU with its drift run).

## Run that showed it
The charge on C1 and C2 at each reference edge of the clean-clone run's ff check, against the
model's Icp*R over R. After the fix, `python3 -m tyrwake.loop --corner ff --folder
build/run/loop/ff --runs 1 --check-only`, schematic transistors. The settling run and the spur
bench at ff, which take the same preset, were not run again.

## The spur bench at ff
The first clean-clone sign-off run with this settling (at 47bc748, spur bench at
ff) stopped in the preset: the spur bench lays the presets again at the retuned vctrl, 0.2 mV above
the calibration's, and that second settling transient failed its initial time point ("trouble with
node xbias.source"). The first, at 0.3294 V, had run. A 1 ns first step was the cause. The
transient now starts with a 10 ps step and takes at most 1 ns, and the failed deck and the loop
bench's ff deck both run through in about 1.4 s. With the 1 ns step the loop deck's settling had
also left the window comparator's two latches set for vctrl above its upper tap (above and
out_high at vdd); with the 10 ps step they settle clear, as vctrl at the preset requires.
