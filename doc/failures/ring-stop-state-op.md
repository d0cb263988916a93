# Ring bench found no operating point once the bias grew

## What failed

After the ring's bias was rebuilt for more current (two Widlar stages, a 1:1 rail mirror of about
1.3 mA), the ring bench stopped at the transient's operating point at ss, ff and slow and cold
("Transient op failed, timestep too small", gmin and source stepping both failed), and at tt in
one trial. The bench starts with ring_en low, so its operating point is the stopped ring.

## Cause

The stop devices were sized for the old 50 uA bias: one-fin and two-fin switches that pulled the
diode nodes to a rail. Against devices of hundreds of fins they lost. With ring_en low, a plain `op`
at ss gave vbd at 0.07 V (the rail mirror fully on), the cascode gate at 0.51 V instead of vdd and
p0 at 0.10 V: a half-on bias chain whose high-gain nodes Newton cannot settle.

## Fix

Each stop device now wins outright against what it holds: 4 fins on the first diode, 8 on the
first mirror and on the second diode, 16 on the rail mirror's gate, and a switch in series with the
first diode's resistor feed. The stopped chain carries no current, and the ring bench finds its
operating point at every corner and crossing.

## Run that showed it

`python3 -m tyrwake.block ring --corner ss` (and ff, slow_cold), then an `op` of the same deck with
the bias nodes printed.
