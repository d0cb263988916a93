# Larger buffer input lost two spacing seeds at tt

## What failed

With the redesigned buffer, the whole spacing bench at tt could tune only 17 of its 20 seeds to
5.0 GHz. Seeds s06 and s15 reached 4.30 and 4.41 GHz in band 0 at vm and the tuning gave up, where
the previous buffer had lost only s19.

## Cause

The new input stage (four six-fin slvt nMOS and four one-fin lvt pMOS) takes 1.76 fF from a ring
node against 0.80 fF before, so the ring runs about 9 % slower in every band (band 8 at vm: 4.722
against 5.174 GHz at tt). The ring's frequency spread under mismatch is skewed slow (failure note on
the ring frequency spread), and the seeds at the slow end no longer reach 5.0 GHz in the fastest
band. At ss, 5.0 GHz without mismatch now needs band 1.

## Fix

None in the buffer. A smaller input stage (four-fin nMOS, 1.28 fF) gave back half of the frequency
but raised the per-edge sensitivity from 0.66 to 0.72 ps, so the six-fin stage is kept and the
rebuilt ring carries the 1.76 fF per node in its band plan. On the rebuilt ring, whose nodes carry
60 to 130 fF, the input stage later went to ten fins (2.67 fF at the ring's 0.36 V swing), which
slows the ring by about 1 % (failure note on the buffer input stage and the ring's steepest edge).

## Run that showed it

`python3 -m tyrwake.spacing --corner tt --workers 2` with the new buffer, and
`python3 -m tyrwake.block ring --corner tt` before and after the change.
