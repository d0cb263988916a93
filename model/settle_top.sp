* tyrwake for the settling run: transistor reference path, detector, pump, canceller and
* filter, with the behavioural oscillator and divider in place of ring, banks, buffers and divider
.subckt tyrwake_settle clk500 cancel_req bias_en ring_en pump_en preset0 preset1
+ band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5 n0 n1 n2 n3
+ lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7
+ ref fdiv vctrl in_window above below out_high out_low cancel_on vdd vss
+ params: f0=5e9 vc0=0.35 kvco=1e9 ks=0 ndiv=20 phase0=0 start=0 cring=0

* bias and thresholds
xbias bias_en ibias_pump ibias_ring ibias_comp vdd vss bias
nring_load ibias_ring ibias_ring vss vss nmos_rvt nfin=40
rring_load vdd ibias_ring {9k*rscale}
xwincomp vctrl ref preset0 preset1 vl vm vh above below out_high out_low ibias_comp vdd vss wincomp

* reference, detector and window
xphasegen clk500 cancel_req ref s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd vss phasegen
xpfd ref fdiv up upb dn dnb vdd vss pfd
xlockwin ref fdiv up dn in_window vdd vss lockwin

* charge path
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en pump_out ibias_pump vdd vss pump
xcanceller pump_out vctrl s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd vss canceller
xfilter vctrl preset0 preset1 vl vm vh vdd vss filter

* behavioural oscillator and divider, with the ring's load on vctrl
xvco vctrl fdiv vdd vss vcodiv f0={f0} vc0={vc0} kvco={kvco} ks={ks} ndiv={ndiv} phase0={phase0}
+ start={start}
cring vctrl vss {cring+1e-18}
.ends tyrwake_settle
