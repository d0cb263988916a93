# Band bank: no operating point with open capacitors

## What failed
With three or more band bits low, the ring with its band bank found no DC operating point at tt.
Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient stopped
before its first step. A deck of the ring and one bank with band code 0 showed it (ring at vctrl = 0.35 V,
op analysis).

## Cause
An open switch leaves the node between the switch and its capacitor with no DC path at all. One such
node converged, but several in one bank left the matrix too close to singular for the BSIM-CMG model.

## Fix
Each capacitor node has a 1 MOhm bleeder to vss. It is three orders above the on resistance of the
smallest switch and draws under 0.3 uA from a node while its bit is set. The same deck with two banks at band
code 0 then found its operating point at once.
