# Whole deck stopped at ff

At ff (0.735 V, -40 °C) the whole transistor deck stopped at 4.6 ns with "Timestep too small"
(ngspice names node clk500), with a 4 ps largest step. Moving the first clock edge to 0.5 ns and a
1 kΩ clock source cleared an earlier stop at 54 ps, and neither `rshunt`, `gear` nor a larger gmin
cleared this one. A 2 ps step ran through.

Fix: a stalled loop run is repeated once at half the step, and the bench keeps the smaller step
for its later runs. tt and ss keep 4 ps. The cause inside the deck is not found.
