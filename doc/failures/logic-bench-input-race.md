# logic bench: window samples one edge off through d_cosim

## What failed
The monitor_taps case passed in Icarus and failed through d_cosim: cal_fail came one edge after
the edge that the sequencer's rules give from the traced out_high.

## Cause
The host traced the raw comparator inputs at each ref edge. In the model the pump's up pulse
starts at the reference edge, and with vctrl near 0.8 vdd out_high flips within a picosecond of
the logic's ref edge, inside one step of Icarus' 1 ps resolution. The host and the first
synchronising flop then read it in either order.

## Fix
The host traces the synchronisers' outputs (in_window_s, out_high_s, out_low_s through
hierarchical references in the two benches' top levels), which is exactly what the sequencer
reads at each edge.

## Run that showed it
`python3 -m tyrwake.logic --case monitor_taps` (build/cosim_new), before and after the change.
