# Control logic

The control logic is not built yet. This page holds the rules it must follow, so that the
SystemVerilog, its self-checking bench and the model agree when they come. The logic runs on ref
(250 MHz) and counts fdiv in its own small domain.

## Sequence

1. Reset: bias on, ring on, pump off, canceller off, preset vm.
2. Band search against the window comparator: binary over the five band bits, then a sixth step
   that tries the final code, so band 0 and band 31 can both be reached. For each band the loop is
   closed in bypass for 1 µs. `above` means the band is too slow, `below` too fast, neither
   accepts it.
3. Ring gain at the two thresholds. With the loop open, vctrl is preset to vl and fdiv is counted
   over 1024 reference cycles, then the same at vh. Kvco = (f(vh) - f(vl)) / (vh - vl). The lock
   point x = (N·fref - f(vl)) / (f(vh) - f(vl)) must lie in the middle half of the window, or the
   adjacent band that brings it nearer 0.5 is measured and taken instead.
4. Gain trim: icp = round(K·N / Kvco) with g_c folded into K, so that g_c·Icp·R = 0.9 V at
   N = 18 and 1 GHz/V. Codes run from 14 to 63.
5. Close the loop from vm in bypass. Lock is asserted after 32 consecutive in_window cycles, and
   then cancel_req.
6. Loss of lock: 4 out-of-window cycles in 16, or out_high or out_low for 256 cycles. The canceller
   drops to bypass at once. If vctrl left the monitor window, the band search runs again.
7. Standby keeps band and icp and stops ring, buffers, divider and pump. Wake presets vm for
   20 ns, starts the ring, closes the loop in bypass and follows step 5.
8. Calibration failure: no band holds the target. cal_fail is set, the loop stays open at vm in
   the nearest band, and lock is never asserted.

## Rules against hangs and false failures

- Every write of N, in any state including cal_fail, reruns steps 2 to 4 (on wake, if written
  in standby). A write of N or band while locked drops lock and the canceller first.
- Step 5 has a timeout. If lock is not reached within 1024 reference cycles, or out_high or
  out_low holds for 256 cycles, the band search runs again. So a wake whose kept band no longer
  reaches the target ends in a new search, never in a wait without lock or cal_fail.
- When the search ends between two adjacent bands (one read as too slow, the next as too fast),
  both are measured at vl and vh as in step 3 and the one whose lock point lies nearer the middle
  of the window is taken. cal_fail is set only if neither band brackets N·fref. Comparator offset
  alone then cannot fail a legal N.

## Register port

Write enable, a 4-bit address and 8-bit data in and out, on ref. It sets N, overrides band, icp
and the canceller (auto, off, on), requests standby, and reads lock, cal_fail, band, icp and the
two counts.
