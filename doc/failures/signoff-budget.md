# Sign-off over its time and CPU budget

## What fails

The whole sign-off must finish in 30 minutes on 8 cores and within 3 hours of CPU, so that a
2-core machine still finishes CI in its 120 minutes. Three recorded attempts, each a clean-clone
`.ci/run` on this 8-core machine (`/usr/bin/time -v`, user plus system CPU of the whole run):

| Attempt | What changed | Wall | CPU |
|---|---|---|---|
| 1, at 781bb6e | TSPC divider, settling run without 5 GHz edges, ff charge tolerance set per deck, the logic bench's clock and step cut | 49:38 | 12,174 s (3.38 h) |
| 2, at 043cb48 | independent runs of a bench side by side (loop, model, bands), the charge path at 4 ps, the probe run cut from 18 to 9.6 ns | 35:31 | 12,659 s (3.52 h) |
| 2, at c3284a9 | the same, each run taking a core lock when one is free | 35:41 | 12,692 s (3.53 h) |
| 3, at 812c2e1 | runs beside a bench's chain wait while the machine is full, calibration runs stop at 1.55 ns | 35:11 | 11,866 s (3.30 h) |
| at 7eafa47 | the noise and spacing benches added to the sign-off | 41:18 | 15,527 s (4.31 h) |

## Cause

The work itself. At 8 cores the sign-off is paced by its longest chains: the spur bench at ff
(24 minutes, a 94 ns run of the whole transistor deck) and the loop bench at ff (22 minutes, the
245 ns settling run), which cannot start before the bands and model benches have freed their slots.
The faults then take 6 more minutes, since each circuit fault reruns its bench at every corner.

Most of the CPU is in runs whose step is set by the device model, not by the signals:

- The whole deck and the settling deck both run at their 4 ps largest step: the transistor check
  took 12,278 time points for 47.9 ns and the settling run 62,804 for 245 ns, 3.9 ps apart on
  average (tt, `rusage all`). With a larger step the
  settling deck stops without an error message: at 16.8 ns with 6 ps, 5.9 ns with 8 ps and 2.9 ns
  with 10 ps at tt. The whole deck follows the kit notes' 50 steps a cycle at 5 GHz.
- At ff the tighter charge tolerance that keeps the device model out of NaN costs 40 to 55 % over
  tt on the whole deck (transistor check 584 against 418 s, spur run 1230 against 795 s) and 39 %
  on the settling deck (856 against 617 s), in attempt 3. 1e-15 for the whole deck ended its runs early
  (failure note "Whole deck stopped at ff").
- The per-process CPU rises with the machine's load: one oscillator deck took 9.9 s alone,
  12.3 s with eight copies running and 14.0 s with twelve. Attempt 2 ran up to 13 processes at
  once and its CPU rose, although it simulated less.

## Fix, and what is left

Attempt 3 stands. The spur bench's run was split into two runs side by side once, which moved its
figures (failure note "Spur bench split into two runs"), and was put back. The budget stays in
`signoff/pending` (cpu_budget) until the whole specification is built, with these figures.
Cutting it further needs less work in the whole-deck and settling runs: a cure for the device
model's NaN at ff and for the settling deck's stop at steps over 4 ps, or fewer whole-deck
nanoseconds in the spur and loop benches.
