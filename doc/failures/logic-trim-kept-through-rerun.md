# logic: a standby during a rerun search woke into a trial band

## What failed
Design review finding 24 (Icarus): the loop was locked at N = 20 in band 20, the supply fell by
70 mV, and standby was requested in the first trial of the search that the monitor started. The
wake closed the loop in band 16 with icp 41 and no count check, and only the monitor, 1.06 µs
later, ran the search again.

## Cause
The sequencer's calibrated flag was cleared only by register writes. A rerun from the monitor or
the acquisition timeout left it set while the search moved band_reg through its trials, so the
wake took the trial band for a calibrated one.

## Fix
calibrated is cleared when a search or a forced band's measurement starts, at every rerun from
the monitor or the timeout, and at cal_fail, and set only at the trim (or when band and icp are
both forced). The drift_standby case of the logic bench reproduces the finding: it fails on the
old RTL ("the wake closed the loop before a new search") and passes on the new.

## Run that showed it
`python3 -m tyrwake.logic --engine icarus --rtl DIR` with DIR holding the RTL before the change.
