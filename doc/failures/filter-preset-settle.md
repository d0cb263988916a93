# filter: preset too slow from a discharged C1

With 24 fins on the vl switch and 32 on the vh switch, the filter bench at tt settled C1 from 0 V
to within 2 mV of vh in 22.2 ns, against 20 ns required. The tap's own 0.2 kOhm and the switch,
still near 0.4 kOhm, together gave a time constant near 4 ns with 7 pF.

The c1top switches were widened to 40 fins (vl) and 64 fins (vh). The same bench then settled in
15.8 ns for 0 V to vh and 13.5 ns for vh to vl. The vctrl switches stay at two fins, so the step
at release did not grow.

The c1top switches were later changed to rvt (96 fins to vl, 224 to vh) and lvt (64 and 64 to
vm) to cut their leakage at 125 C. The filter bench then settled in 14.3 ns at tt and 17.5 ns at ss.
