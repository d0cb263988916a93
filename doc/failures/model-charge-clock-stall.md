# Charge-path fit deck stopped on clk500

## What failed

The model bench's charge-path deck (model/fit_charge.sp: bias, phasegen, PFD, pump, canceller and
filter) stopped with "Timestep too small; ... trouble with node clk500" with a 5 ps largest step:

| Corner | clk500 driver | Stop |
|---|---|---|
| tt, trim code 35, bypass | kit inverter, two fins each, 20 ps source edges | 4.66 ns |
| ff, trim code 24, bypass | pulse source through 1 kOhm, 20 ps edges | 2.61 ns |

## Cause

Not found. It is the stop of design review finding 18 (the whole deck at ff, same node), seen here
in a deck of about 250 devices, so it does not come from the deck's size. At ff it came 110 ps
after the first rising clock edge that opens S1. None of these cleared it at ff: 10 fF on clk500
(a 10 ps RC on the input), the PFD of the previous revision, the gear method instead of trap, and
starting without the operating point of the pump and bias.

## Fix

clk500 comes from the pulse source through 1 kOhm, which cleared the tt stop, and the deck's
largest step is 2 ps at every corner, which cleared the ff stop. The step is fixed in the deck,
not a retry after a stall: the deck integrates charge from pulses of 56 to 72 ps with 20 ps
edges, and 2 ps puts ten points on each edge. The cause inside phasegen's clock input stays open
with finding 18, and this deck should go back to a 5 ps step once that is cured. The 2 ps step
costs 130 to 166 s of CPU per corner against about 55 s at 5 ps.

## Step taken back to 4 ps

The loop decks' stop at ff was later traced to sub-femtocoulomb nets that step the device model
into NaN under the default 10 fC charge tolerance (failure note "Whole deck stopped at ff"). The
charge-path deck now runs with a 4 ps largest step at every corner, and at ff with a charge
tolerance of 1e-17 (`CHARGE_TOLERANCE` in tyrwake/model.py). Each of its four runs (fdiv late, late
with the canceller, level, early) was run at 2 ps and at 4 ps at each corner from the clean-clone
run's decks, and the fit computed from each set:

| Corner | Step, chgtol | CPU of the four runs, s | up gain, A/s | dn/up | g_c | reset, ps |
|---|---|---|---|---|---|---|
| tt | 2 ps, default | 173 | 5.225e-5 | 1.045 | 1.042 | 54.8 |
| tt | 4 ps, default | 95 | 5.254e-5 | 1.030 | 1.050 | 55.1 |
| ss | 2 ps, default | 218 | 4.798e-5 | 1.055 | 1.029 | 71.9 |
| ss | 4 ps, default | 115 | 4.781e-5 | 1.063 | 1.029 | 72.0 |
| ff | 2 ps, default | 224 | 5.663e-5 | 1.035 | 1.104 | 44.4 |
| ff | 4 ps, default | | stopped on clk500 at 4.94 ns (fdiv late) | | | |
| ff | 4 ps, 1e-16 | 115 | 5.601e-5 | 1.055 | 1.091 | 44.7 |
| ff | 4 ps, 1e-17 | 146 | 5.643e-5 | 1.039 | 1.107 | 44.3 |

The up gain moves by at most 0.6 % and g_c by 0.8 % against 2 ps. The charge at zero error, a few
hundredths of a femtocoulomb, is the figure that moves most (tt -0.040 and -0.038 fC, ss -0.060 and
-0.040 fC, ff -0.029 and -0.027 fC at 1e-17). The four runs now go side by side, each in its own
folder.

## Run that showed it

`python3 -m tyrwake.model --corner tt` and `--corner ff` (build/run/model/CORNER/fit_charge.log),
then the ff deck cut to 8 ns and changed one thing at a time by hand.
