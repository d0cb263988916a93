# divider

The divider counts the p0 tap of the ring down to fdiv for the phase detector. It is a chain of
four 2/3 cells in the modulus-control arrangement, so the ratio is 16 + p with p = p3..p0 binary
(16 to 31). Cell 0 runs on the divider input, and each later cell runs on the rising edge of the
previous cell's output. Each cell divides by 2 until a mod pulse from the cell behind it arrives
while its own p bit is set, and then divides by 3 once. The last cell's mod input is tied high, so
the mod pulse starts there once per output cycle and travels back up the chain, retimed by each
faster cell on the way.

Each cell holds two positive-edge flip-flops. The divide flop takes not(q or (mod and p)) from an
AOI21, and the mod flop takes mod_in and q, so mod is asserted for exactly one input cycle of the
cell, the cycle after its output was high. The flip-flops are static master-slave flip-flops with
transmission gates and clocked keepers, not TSPC flip-flops. A dynamic node in cells 2 and 3 would
have to hold for up to 4 ns at a 3 GHz input, which ASAP7 leakage at 125 C does not allow (see
the failure note on dynamic flip-flops). Cells 0 and 1 use lvt devices for speed and cells 2 and
3 use rvt devices. Every device has one fin. The keepers are rvt and one fin, since they only
hold a node.

fdiv is the last cell's output re-sampled by one more flip-flop clocked by cell 0's output. The
last cell's output settles three flip-flop delays after a cell-0 edge, and the next cell-0 edge is
at least two input cycles later, so the sample is always clean. The rising edge of fdiv is then
two flip-flop delays after an input edge at every ratio, and the delay does not pile up along the
chain. fdiv is high for one input cycle of the last cell, which is half the period at ratio 16 and
somewhat less at higher ratios (the duty cycle was not measured). Only its rising edge is used.

The divider input presents the gates of cell 0's clock inverter and the clock gates of its two
flip-flops. The tapload block copies that load for the seven buffer taps that do not feed the
divider. It repeats the clock inverter and sums the fins of the transfer and keeper gates onto
four gate-capacitor devices (6 transistors).

## Ports

| Port | Direction | Function |
|---|---|---|
| in | in | divider clock from the p0 buffer tap, rail to rail, 3 to 9 GHz |
| p0, p1, p2, p3 | in | ratio is 16 + p, static while counting |
| fdiv | out | divided clock, rising edge retimed |
| vdd, vss | supply | |

The divider has 202 transistors (cells of 46, 46, 46 and 44, the retiming flip-flop with its clock
inverter 18, and the output inverter 2). tapload has 6.

## Bench

bench/divider.sp drives a real phase buffer from a 20 ps-edge pulse through an inverter, and the
buffer's tap feeds the divider as in the top level. fdiv drives the real PFD and an inverter that
stands in for the lock window input. Each case runs for six output periods from rest and measures
two whole periods after the start-up edge. The ratio is their length in input cycles. The delay is
from the divider input's rising edge to the fdiv rising edge it causes. The supply current is the
divider's own over those periods.

## Results

All figures are schematic, from `python3 -m tyrwake.block divider --corner CORNER`.

| Figure | Unit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Ratio at N = 16, 3 GHz (ratio_16_3ghz) | input cycles | 16.000 | 16.000 | 16.000 | bench/divider.sp, schematic |
| Ratio at N = 16, 9 GHz (ratio_16_9ghz) | input cycles | 16.000 | 16.000 | 16.000 | bench/divider.sp, schematic |
| Ratio at N = 20, 3 GHz (ratio_20_3ghz) | input cycles | 20.000 | 20.000 | 20.000 | bench/divider.sp, schematic |
| Ratio at N = 20, 9 GHz (ratio_20_9ghz) | input cycles | 20.000 | 20.000 | 20.000 | bench/divider.sp, schematic |
| Ratio at N = 31, 3 GHz (ratio_31_3ghz) | input cycles | 31.000 | 31.000 | 31.000 | bench/divider.sp, schematic |
| Input edge to fdiv, N = 16, 3 GHz (delay_16_3ghz_ps) | ps | 42.4 | 56.3 | 33.1 | bench/divider.sp, schematic |
| Input edge to fdiv, N = 20, 9 GHz (delay_20_9ghz_ps) | ps | 42.1 | 55.8 | 32.7 | bench/divider.sp, schematic |
| Supply current, N = 16, 3 GHz (idd_16_3ghz_ua) | uA | 9.7 | 9.2 | 11.0 | bench/divider.sp, schematic |
| Supply current, N = 16, 9 GHz (idd_16_9ghz_ua) | uA | 28.8 | 26.7 | 32.6 | bench/divider.sp, schematic |
| Supply current, N = 20, 9 GHz (idd_20_9ghz_ua) | uA | 27.1 | 25.1 | 30.7 | bench/divider.sp, schematic |
