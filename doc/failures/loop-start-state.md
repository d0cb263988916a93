# Start-up state of the loop decks

## What failed
The ten-cycle transistor check was set up to start in lock with fdiv 20 ps late, but at tt its
phase error went from -8 ps to -81 ps over the first two cycles before the loop turned it, and C1
had moved by 3 mV before the first counted cycle. vctrl jumped by +46 mV at 3.0 ns and by +108 mV
at 5.75 ns, both before or at the first aligned reference edge.

## Cause
Two blocks came up from the decks' uic start in states that the chip at rest never has.

- phasegen's cancel_on flop came up set, so the canceller ran in its on state with cancel_req low
  until the first S2 retimed it. pump_out was isolated outside S1 and the pump's first pulse took it
  to vdd, and the S2 and S4 hand-overs then dumped that charge onto vctrl.
- The reference chain started at zero volts, which looks to the chain like S1 opening: ref rose at
  20 ps, and the detector held up from then until the first fdiv edge near 4.9 ns. With the canceller
  mode repaired this steered the pump's current straight onto vctrl for 5 ns (+300 mV on vctrl,
  +13 mV on C1).

## Fix
In phasegen, cancel_on is now the flop's output gated by cancel_req itself, so the canceller stays in
bypass while cancel_req is low whatever state the flop powers up in, and it drops to bypass at once
when cancel_req falls. The loop decks take the detector's operating point with both inputs low into
their preset (bench/pll_preset.sp), and start the reference chain at its rest values (n1 and rc at
vdd, ref low). At tt the first reference edge then comes at 4.92 ns, regular from the start, and vctrl
stays within 3 mV of its preset through the first two cycles, with C1 within 0.1 mV.

## Run that showed it
The whole deck at tt, band 9, code 27, 12 ns, with up, dn, pump_out, s1, s4 and cancel_on written
out, before and after each change (schematic, about 100 s of CPU each).
