# Pump gave no charge in the first closed loops

The first whole-PLL runs held vctrl flat for 70 ns while the phase error grew, so the loop never
corrected. The pump's bias nodes (pr and pg) carry 2 pF to vdd behind amplifiers of a few
microamps. From a start at zero they needed over 100 ns to settle, and once they were preset, the
supply's step from 0 V at the start of the `uic` run lifted both nodes by 0.7 V through the same
capacitors (pr read 1.09 V), which turned every source off.

Fix: the loop decks take the operating point of bias and pump alone (pump output held at vctrl) as
initial voltages, and preset vdd itself, so the supply has no step. The 12 ns run at tt then showed
the phase error falling from 122 ps to 63 ps over three cycles (settling deck, schematic blocks with
the behavioural oscillator).
