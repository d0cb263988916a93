# Lock window and reference delay part at the crossings

## What failed

With ss devices and ff passives (0.665 V, 125 °C), `make crossings` gave phasegen's t_pre 161.6 ps
and the lock window's t_win 157.0 ps, so t_pre - t_win was 4.5 ps where the phase generator's
block note asks for at least 50 ps. Fast and hot kept 67.0 ps, and the three locked corners pass.

## Cause

t_pre, the delay from S1 opening to the reference edge, is set mostly by an RC, which gets faster
with fast passives. t_win, a 10 kOhm and 6 fF RC into four inverters, is mostly device delay, which
gets slower with slow devices. When the passives move against the devices the two part, and the
pump's pulses can start before S1 opens.

## Fix

Making t_win an RC as well cannot track, because at ss t_pre's device term is negative: fits at RC
scales of 1.265 and 0.765 gave t_pre = 236 ps·RC - 19 ps at ss against t_win = 63 ps·RC + 109 ps
(design review, finding 27). So phasegen now builds t_pre from the lock window's own delay cell:
s1 goes through two copies of windelay, each loaded as in lockwin, and two inverters to ref. Then
t_pre - t_win is t_win plus the two inverters, and the passives and devices move both alike. The
old 180 to 300 ps target for t_pre is struck, since the two relative rules are what bind.

After the change the phasegen bench, which carries the real lockwin and pfd, gives t_pre - t_win
of 218.3, 132.9, 188.5 and 144.3 ps at slow-cold, fast-hot, ss devices with fast passives and ff
devices with slow passives, and the pump's activity ends 696.1, 432.0, 611.0 and 455.0 ps after S1
opens, with S1 892.2, 909.3, 874.2 and 933.2 ps long.

## Run that showed it

`python3 -m tyrwake.crossings` at commit 812c2e1, schematic (doc/crossings.md), and the same
command after the change.
