# Band bank: bands out of order and no overlap

## What failed
The first band sweep (`python3 -m tyrwake.bands --corner tt`, real bias and tapload blocks) gave bands
out of order. Band 4 ran faster than band 3 (7.135 against 7.077 GHz at vl), band 8 faster than band 7
and band 16 faster than band 15 (5.295 against 4.995 GHz). The least overlap of adjacent bands was
-116%, and the band at band 16 spanned only 2.7% from vl to vh (0.51 GHz/V).

## Cause
The switches were sized 1, 1, 2, 4, 8 fins for capacitors of 1, 2, 4, 8 and 16 units. A closed switch
adds its own channel and junction charge to the node, about as much per fin as a unit capacitor adds,
so the low bits weighed more than their share and the weights were no longer binary. Separately, the
vctrl share of the rail current (50 kOhm) gave half the intended Kvco once the real bias block set the
fixed share, so each band was narrower than the step to the next.

A second sweep with binary switch fins (1, 2, 4, 8, 16), a 0.14 fF unit and 25 kOhm in the vctrl
share still had band 8 above band 7 and band 16 above band 15 (4.663 against 4.451 GHz at vl), with
the least overlap at -7.2%. Every capacitor node also carries its own {cwire} of 0.15 fF, the same for
every bit, which is as large as the unit capacitor. The low bits again weighed too much.

## Fix
The switch fins are binary (1, 2, 4, 8, 16), so each bit adds its capacitor and its switch in the
same ratio. Bit k now has 2^k times 0.02 fF (scaled by cscale) plus 2^k - 1 wire loads, so with its
own wire load every bit is 2^k units of 0.17 fF at tt. The vctrl resistor went from 50 to 25 kOhm,
which doubles the control share, so each band spans about 5% from vl to vh.
