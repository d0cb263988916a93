# Ring start kicks vctrl

When the ring starts, vctrl jumps by about +270 mV within a few hundred picoseconds and relaxes
through R over a few nanoseconds (spur bench at tt, lock_on run, schematic). The ring's control
device couples its swinging rail back onto vctrl, which carries only C2 (0.15 pF) against it. Part
of the charge lands on C1, so the loop starts 40 to 75 ps away from lock, and the bounded spur runs
measure while it still corrects. The spur row misses at tt (-34.1 dBc) for this reason.

Not fixed yet. A buffer between vctrl and the ring's control device, or a start sequence in which
the ring runs well before the loop closes, would remove it; the bench can only hide it by running
longer.
