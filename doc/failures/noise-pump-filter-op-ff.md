# noise: no operating point for pump and filter together at ff

## What failed
The noise bench's first ff run stopped in its pump deck: "Timestep too small; frequency = 0:
trouble with node xbias.enb" after dynamic gmin, true gmin and source stepping had all failed,
so neither the pump's nor the filter's .noise ran. The same deck had run at tt and ss.

## Cause
That deck held bias, pump and filter in one circuit. At -40 °C Newton did not converge on the
three together, as the project has seen for bias with canceller and filter in the loop decks
below about -20 °C. The pump with its bias, and the filter, each find an operating point at ff
without any stepping.

## Fix
The filter's noise runs in a deck of its own (bench/noise_filter.sp), and the pump deck holds only
bias and pump. The two circuits share nothing but the supply, so the split changes no figure.
Why the joined circuit fails cold has not been traced.

## Run that showed it
`python3 -m tyrwake.noise --corner ff --workers 1`, then the two halves of its deck by hand in
ngspice at ff.
