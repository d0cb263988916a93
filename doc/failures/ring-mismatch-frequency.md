# Ring frequency spread with threshold mismatch

## What failed

With threshold mismatch on every device, and band and vctrl held where the oscillator without
mismatch gives 5.0 GHz (band 9, 0.3068 V at tt), seed s01 ran at 4.45 GHz, s06 at 3.69 GHz and
s19 at 2.58 GHz (spacing bench at tt, schematic). Seed s06 reaches 5.0 GHz only in band 0 at
0.485 V, just under vh (0.49 V), and s14 only at 0.168 V, below vl (0.21 V). Seed s19 reaches
5.0 GHz in no band. The logic's band search would end in cal_fail for s19 and would not accept a
band for s14.

## Cause

Only the ring's own offsets move the frequency. The bias block's offsets alone leave s19 at
4.99 GHz, and the ring's offsets alone make it slower than 2.8 GHz (fewer than eleven rising
edges of lane 0 in 4 ns).
The rail current is the Widlar share (about 50 uA) less the supply compensation copy (about
20 uA), so a relative error in either share is multiplied by about 1.7 in the rail current. The
devices that set the two shares, the Widlar diode Nbd, the copy Nq and its mirror Nqd and Nqo,
and the control pair's mirror Nmd and Nmo, are single instances. Which of them sets the spread
has not been run.

## Fix

None in the circuits yet. The spacing bench tunes each seed to 5.0 GHz with vctrl anywhere between
the loss-of-lock taps and fails when no band reaches it, so this failure stays visible there. The
bands bench has no mismatch and does not show it.

## Run that showed it

`python3 -m tyrwake.spacing --corner tt --workers 1` (the band, vctrl and frequency of every seed),
and seed s19 with the offsets of the bias block alone and of the ring alone, vctrl held.
