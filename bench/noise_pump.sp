tyrwake noise bench: pump output current noise with up and dn both on
.include corner.inc
.param code=28 vlock=0.35
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)-2*floor(code/16)}
.param c4={floor(code/16)-2*floor(code/32)} c5={floor(code/32)-2*floor(code/64)}
.include ip/bias.sp
.include ip/pump.sp

vdd vdd 0 {vdd}
vben bias_en 0 {vdd}
xbias bias_en ibias_pump ibias_ring ibias_comp vdd 0 bias
Nlr ibias_ring ibias_ring 0 0 nmos_rvt nfin=2 $ ring input stand-in
Nlc ibias_comp ibias_comp 0 0 nmos_rvt nfin=2 $ comparator input stand-in

* pump at the trim code with both outputs steered on, its output held at the lock voltage
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
ven pump_en 0 {vdd}
vc0 icp0 0 {c0*vdd}
vc1 icp1 0 {c1*vdd}
vc2 icp2 0 {c2*vdd}
vc3 icp3 0 {c3*vdd}
vc4 icp4 0 {c4*vdd}
vc5 icp5 0 {c5*vdd}
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en out ibias_pump vdd 0 pump
vhout out 0 dc {vlock} ac 1
* a noiseless reading of the holding source's current, 1 V per A
hsout sout 0 vhout 1

* KLU gives wrong .noise results, so the default sparse solver is kept here
.options sparse
.control
noise v(sout) vhout dec 10 1k 10g
setplot noise1
wrdata pump_noise.txt onoise_spectrum
echo run_complete
.endc
.end
