# pump: trim codes not proportional

The first pump passed the trim sum through three mirrors (trim sum diode, an nMOS copy into a pMOS
diode, the pMOS diode to the up sources) and let the replica amplifier set the down sources' gate.
The pump bench at tt gave Icp*R = 0.903 V at code 28 but 0.493 V at code 14 and 1.786 V at
code 63, where proportional codes give 0.451 V and 2.031 V. The error ran from +9 % to -12 %.

Each diode's drain voltage is its gate voltage, which rose with the code, while the drains of the
copies stayed near the output voltage. With single short devices every hop moved 3 to 8 % over
the code range, and the three hops added up.

The down sources now mirror the trim sum directly, and the replica amplifier sets the up sources'
gate instead, which removes two hops. The reference, the trim sources and the down mirrors are
stacked pairs. The same bench at tt then gave 0.857 V at code 28, 0.438 V at code 14 and
1.860 V at code 63, against 0.429 V and 1.929 V in proportion to code 28, so the error is now
+2.3 % to -3.5 %. Rref was then trimmed from 183 kOhm to 174 kOhm to bring code 28 back to 0.9 V.
