# Model against the settling run at ss: 21.5 % against a limit of 20

## What failed
The whole loop bench at ss (`python3 -m tyrwake.loop --corner ss`, model against schematic
transistors) gave agreement_pct = 21.53. tt gave 19.58 and ff 19.96, both just inside. In
every corner the model follows the first ten cycles within a few picoseconds and then
undershoots further (-12.2 ps against -6.9 ps at ss) and returns more slowly.

## Cause
The model's pump delivers Icp*R/R times the pulse width, the same for up and dn, with the
gain fitted from up pulses about 100 ps wide. In the transistor loop, fdiv leads by 1 to 7 ps
through the undershoot, and there the charge path moves about twice the model's charge per
cycle at ss (a fit of the filter's charge per cycle gives 0.058 fC/ps and -0.27 fC at zero
error, against 0.048 fC/ps and nothing). The loop settles with fdiv about 5 ps late. A second
cause is in the settling deck: its first reference period is 3.983 ns instead of 4 ns, so the
reference moves 17 ps under the step after the first cycle.

## Fix
Not made. The model needs a charge per cycle at zero phase error (or separate up and dn pulse
gains), fitted from a charge-path run with fdiv early as well as late. With a patched copy of
the filter model and the loop's own -0.27 fC a cycle the figure at ss was 12.9 %, and at tt,
with the charge-path deck's own -0.179 fC, 10.8 %. The settling deck needs its step on a
reference edge that lies on the grid of the later ones. Both are listed in the model notes
(Comparison with the transistor loop).

## Run that showed it
`python3 -m tyrwake.loop --corner ss` outside signoff, and diagnostic model runs on its
settling data.
