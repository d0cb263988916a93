# Phase step came out half a reference cycle off

The loop and spur benches first placed the phase step by delaying the 500 MHz input, on the
assumption that every ref edge moves with it. The transistor check run then started with fdiv 1.9 ns
early instead of 20 ps late. The halving flop in phasegen starts from its `uic` state, and with a
later first clock edge it settled to the other phase, so ref moved by 2 ns more than intended.

Fix: the reference stays put and the ring is started later by the needed shift, from its stopped
state into a divider that has settled. The run at tt then started with a first error of -44 ps
against the intended +20 ps, the rest coming from the open-loop calibration reading the frequency
0.4 % low. A retune run of the whole deck now measures the divider's period and corrects the
preset vctrl before the alignment.
