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
The charge-path deck now drives the detector's ref through its own RC and two inverters, so that
fdiv can lead as well as lag, and the pump is fitted from three runs in bypass: fdiv late, the
inputs level and fdiv early. The up gain is the slope from the level run to the late one, the dn
gain the slope from the early run to the level one, and the charge left at zero offset enters the
filter model as a constant current while the pump is enabled (dn_scale and ioffset). On the
settling data of a clean-clone sign-off run the figure fell from 19.62, 21.83 and 19.96 % to 8.19,
15.37 and 17.19 % at tt, ss and ff. The settling deck's first reference period is still off the
grid of the later ones.

## Run that showed it
`python3 -m tyrwake.loop --corner ss` outside signoff, and diagnostic model runs on its
settling data.
`python3 -m tyrwake.loop --corner C --settled FOLDER` on copies of the clean-clone run's settling
data, after the three-run fit.
