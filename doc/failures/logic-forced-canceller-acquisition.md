# logic: the forced canceller mode asked for the canceller in acquisition

## What failed
Design review finding 26: control mode 2 (canceller on) raised cancel_req as soon as the loop
closed, straight after a wake too, before the phase error was inside the lock window.

## Cause
The mode was decoded as "closed loop", with no look at in_window. A pump pulse that ends outside
S1 lands on pump_out, which has no capacitor from S2 to the next S1, and the model's hold
integrates it where the circuit does not.

## Fix
In mode 2 cancel_req follows the synchronised window in acquisition (in_window high, out_high and
out_low low) and stays on in lock. The canceller_forced case checks that cancel_req rises exactly
at the first edge at which the sequencer reads the window, after the close and after a wake. On
the old RTL it fails at the first edge of each closing.

## Run that showed it
`python3 -m tyrwake.logic --engine icarus --case canceller_forced`, before and after the change.
