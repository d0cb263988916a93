# canceller: higher sidebands than bypass in a settled loop

## What failed
Once the spur bench took its windows from a settled loop (failure note "Spur windows taken while
the loop still moved charge onto C1"), the canceller made both reference sidebands worse at tt. In
bypass the loop gave -83.1 dBc at 250 MHz and -91.4 dBc at 500 MHz, and with the canceller on
-74.0 and -82.7 dBc, so cancel_gain_db and cancel_gain_worst_db read -9.1 dB. The earlier gains
(7.95 dB at tt in the clean-clone run) came from bypass windows that were still settling.

## Cause
In a settled loop at tt the pump's net charge is only what the loop must add each cycle to make up
for whatever else lands on vctrl and C1. In bypass that charge and the disturbances that come with
the reference edge land on vctrl together, on 150 fF. With the canceller on, vctrl keeps only B,
then 50 fF. A step of +0.2 mV appears on vctrl at each reference edge (about 0.01 fC, from a block
that is active at that edge, most likely the window comparator's sampling of vctrl), and the loop
answers it with a held charge of the opposite sign that comes back in two steps in S2 and S4.
Both land on a third of the bypass capacitance and relax through R in about 0.8 ns. The switches'
own injection is small beside this (0.016 mV at 500 MHz in the canceller bench with the pump idle).

## Fix
A and C are now 25 fF each and B 100 fF. Bypass still joins 150 fF to vctrl, and with the canceller
on vctrl keeps 100 fF. Each hand-over gives B 80 % of its plate's excess instead of half, so the
charge reaches the filter sooner. In the settled spur bench at tt the canceller-on sidebands fell to
-77.5 dBc at 250 MHz and -91.4 dBc at 500 MHz, but bypass (-82.3 and -90.5 dBc in the same run)
is still better at 250 MHz, by 4.7 dB.

The cost shows in the canceller bench's single 300 ps pulse. On 50 fF instead of 100 fF the held
pulse swings pump_out twice as far (about 0.3 V at tt, 0.4 V at ff) and the pump delivers less, so g_c
over ten cycles falls from 0.975, 0.976 and 0.966 to 0.859, 0.893 and 0.782 at tt, ss and ff. The
canceller is asked for only in lock, where a pulse carries a few femtocoulombs at most, so the
loop's gain with the canceller on moves far less than that. The model fits its own g_c and share in
S2 from its charge-path decks, and those fits were not rerun.

## Run that showed it
`python3 -m tyrwake.spur --corner tt` with both canceller sizes, and
`python3 -m tyrwake.block canceller --corner CORNER` at tt, ss and ff before and after (schematic).
