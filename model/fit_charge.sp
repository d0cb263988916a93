tyrwake model fit: phasegen, detector, pump, canceller and filter, with ref and fdiv each through a delay, so that fdiv lags, leads or is level
* 4 ps largest step (ten points on each 20 ps clock edge would need 2 ps; 4 ps moved the fitted
* up gain by at most 0.6 % and g_c by 0.8 % against 2 ps). chgtol is set for each corner by the fit.
.param tstop=26n tmax=4p cancel=1 rlate=10k rref=1 code=28 chgtol=1e-14
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)-2*floor(code/16)}
.param c4={floor(code/16)-2*floor(code/32)} c5={floor(code/32)-2*floor(code/64)}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam chgtol={chgtol}
.include corner.inc
.include cells.sp

vdd vdd 0 {vdd}

* clk500 through 1 kOhm with 20 ps edges
* A kit inverter here stalled the run at tt and code 35 ("Timestep too small" on clk500).
vclk clk_src 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
rclk clk_src clk500 1k
Cw_clk500 clk500 0 {cwire}

* fdiv follows ref through an RC and two inverters, so it is late by about 80 ps every cycle
rlate ref late {rlate}
clate late 0 8f
Nl1p late_b late vdd vdd pmos_rvt nfin=1 $ restores the RC edge
Nl1n late_b late 0 0 nmos_rvt nfin=1 $ restores the RC edge
Nl2p fdiv late_b vdd vdd pmos_rvt nfin=2 $ drives the detector like the divider's output
Nl2n fdiv late_b 0 0 nmos_rvt nfin=2 $ drives the detector like the divider's output
Cw_late_b late_b 0 {cwire}
Cw_fdiv fdiv 0 {cwire}

* the detector's ref through the same RC and inverters, so that fdiv can lead as well as lag;
* the RC's capacitor is there only when its resistor is, so that phasegen's ref keeps its own load
rref ref refrc {rref}
cref refrc 0 {rref > 100 ? 8f : 0.01f}
Nr1p refrc_b refrc vdd vdd pmos_rvt nfin=1 $ restores the RC edge
Nr1n refrc_b refrc 0 0 nmos_rvt nfin=1 $ restores the RC edge
Nr2p refp refrc_b vdd vdd pmos_rvt nfin=2 $ drives the detector like phasegen's ref
Nr2n refp refrc_b 0 0 nmos_rvt nfin=2 $ drives the detector like phasegen's ref
Cw_refrc_b refrc_b 0 {cwire}
Cw_refp refp 0 {cwire}

* static controls through 1 kOhm
vhi hi 0 {vdd}
vreq req_src 0 {cancel*vdd}
rreq req_src cancel_req 1k
rbias hi bias_en 1k
ren hi pump_en 1k
rpre0 0 preset0 1k
rpre1 0 preset1 1k
vc0 c0_src 0 {c0*vdd}
vc1 c1_src 0 {c1*vdd}
vc2 c2_src 0 {c2*vdd}
vc3 c3_src 0 {c3*vdd}
vc4 c4_src 0 {c4*vdd}
vc5 c5_src 0 {c5*vdd}
rc0 c0_src icp0 1k
rc1 c1_src icp1 1k
rc2 c2_src icp2 1k
rc3 c3_src icp3 1k
rc4 c4_src icp4 1k
rc5 c5_src icp5 1k

* preset taps from a ladder, released in this deck
rl1 vdd t80 {200*rscale}
rl2 t80 vh {100*rscale}
rl3 vh vm {200*rscale}
rl4 vm vl {200*rscale}
rl5 vl t20 {100*rscale}
rl6 t20 0 {200*rscale}

* bias, the unused outputs into diode loads
xbias bias_en ibias_pump ibias_ring ibias_comp vdd 0 bias
Nlr ibias_ring ibias_ring 0 0 nmos_rvt nfin=2 $ ring input stand-in
Nlc ibias_comp ibias_comp 0 0 nmos_rvt nfin=2 $ comparator input stand-in

* charge path; vmeter only reads the current into the filter
xphasegen clk500 cancel_req ref s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd 0 phasegen
xpfd refp fdiv up upb dn dnb vdd 0 pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en pump_out ibias_pump vdd 0 pump
xcanceller pump_out vout s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd 0 canceller
vmeter vout vctrl 0
xfilter vctrl preset0 preset1 vl vm vh vdd 0 filter

* ngspice finds no operating point with phasegen's flops in the deck, so the run starts with uic
* from the operating point of the rest with the clocks idle (fit_start.sp). The pump's bias nodes
* carry 2 pF behind microamp amplifiers and would take over 100 ns to settle from zero.
.ic v(vdd)={vdd} v(hi)={vdd} v(vout)={vdd/2}
.include start.ic

.control
option method=trap chgtol=$&chgtol
tran $&tmax $&tstop 0 $&tmax uic
wrdata charge.txt v(ref) v(refp) v(fdiv) v(up) v(dn) v(s1) v(s2) v(s4) i(vmeter)
echo run_complete
.endc
.end
