# Control current returned below the cascode lost most of its gain

## What failed

In the first trial of the rebuilt ring the control share was returned into cmid, the node between
the rail source and its cascode. Kvco at ss came out at 0.35 GHz/V (band 8), under the 0.5 that the
loop is designed for, and the rail current moved by 50 uA from vl to vh where the control pair's
1:4 return should have moved it by 168 uA (ring bench and a trial deck that reads the rail current
through a 0 V source).

## Cause

cmid sits only 0.11 to 0.12 V under vdd at ss, so the rail source works at the edge of saturation.
The extra control current raised cmid, and the rail source gave back most of it through its output
conductance. The return device itself also worked at that low drain voltage.

## Fix

The control return drains straight into the rail, where it has about 0.3 V across it. Kvco at band 8
is now 0.99 to 1.87 GHz/V over ss, tt and ff, and the bands that hold 5.0 GHz stay inside 0.5 to
1.8 GHz/V (the loop bench's calibration).

## Run that showed it

`python3 -m tyrwake.block ring --corner ss`, before and after.
