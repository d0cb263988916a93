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

* pump at the trim code with both outputs steered on, its output held at the lock voltage; the
* steering starts off for the first operating point below
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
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

* The balance loop is frozen while the pump is on: pg keeps on its capacitor the value that the
* loop set while both currents ran into dum, and dum and the loop's input are cut off from out. So
* pg, dum, dsamp and the switch's two inner nodes are held through 1 Ohm at their values with the
* steering off, and then the steering is turned on for the point that .noise takes.
vpg pg_hold 0 0
rpg xpump.pg pg_hold 1e15
vdum dum_hold 0 0
rdum xpump.dum dum_hold 1e15
vds dsamp_hold 0 0
rds xpump.dsamp dsamp_hold 1e15
vtn trn_hold 0 0
rtn xpump.trn trn_hold 1e15
vtp trp_hold 0 0
rtp xpump.trp trp_hold 1e15

* KLU gives wrong .noise results, so the default sparse solver is kept here
.options sparse
.control
op
let pg_v = v(xpump.pg)
let dum_v = v(xpump.dum)
let dsamp_v = v(xpump.dsamp)
let trn_v = v(xpump.trn)
let trp_v = v(xpump.trp)
let on = v(vdd)
alter vpg dc = pg_v
alter vdum dc = dum_v
alter vds dc = dsamp_v
alter vtn dc = trn_v
alter vtp dc = trp_v
alter rpg = 1
alter rdum = 1
alter rds = 1
alter rtn = 1
alter rtp = 1
alter vup dc = on
alter vupb dc = 0
alter vdn dc = on
alter vdnb dc = 0
destroy all
noise v(sout) vhout dec 10 1k 10g
setplot noise1
wrdata pump_noise.txt onoise_spectrum
echo run_complete
.endc
.end
