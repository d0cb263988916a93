tyrwake model fit: the pump's balance loop from power-up, and the up source against its gate
.param code=28 tstop=10u
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)-2*floor(code/16)}
.param c4={floor(code/16)-2*floor(code/32)} c5={floor(code/32)-2*floor(code/64)}
.include corner.inc
.include cells.sp
.csparam vsup={vdd}
.csparam t_stop={tstop}

* Power-up leaves pg at the supply on Cpg, which hangs from vdd, while the balance amplifier's
* tail and load come up with the bias. The transient starts from the operating point at the full
* supply with pg held there, so the bias, the sources and dum start settled (the bias block's own
* start from a supply ramp takes tens of nanoseconds, bias bench) and pg starts at the supply.
* pump_en is low, as in reset, so both currents run into dum and the amplifier reads dum throughout.
* A second transient does the same with pump_en high and the detector at rest: both currents still
* run into dum, and the amplifier has only the tail that it keeps while the pump is enabled.
vdd vdd 0 {vdd}
rbias vdd bias_en 1k
vc0 icp0 0 {c0*vdd}
vc1 icp1 0 {c1*vdd}
vc2 icp2 0 {c2*vdd}
vc3 icp3 0 {c3*vdd}
vc4 icp4 0 {c4*vdd}
vc5 icp5 0 {c5*vdd}
* the detector at rest (up and dn low) in the transients; up held high in the third analysis
ven pump_en 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold out 0 {vdd/2}
.ic v(xpump.pg)={vdd}

* bias, the unused outputs into diode loads
xbias bias_en ibias_pump ibias_ring ibias_comp vdd 0 bias
Nlr ibias_ring ibias_ring 0 0 nmos_rvt nfin=2 $ ring input stand-in
Nlc ibias_comp ibias_comp 0 0 nmos_rvt nfin=2 $ comparator input stand-in

xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en out ibias_pump vdd 0 pump

* pg held through 1 Ohm in the third analysis only
vpg pg_hold 0 0
rpg xpump.pg pg_hold 1e15

.control
let vdd_v = vsup
let tstop = t_stop
let step = tstop/2000
tran $&step $&tstop 0 $&step
let pg_end = v(xpump.pg)[length(time) - 1]
echo "pg_end_v = $&pg_end"
* pg against time on an even grid, for the model's up current
linearize v(xpump.pg)
wrdata powerup_pg.txt v(xpump.pg)
destroy all

alter ven dc = vdd_v
tran $&step $&tstop 0 $&step
let pg_end = v(xpump.pg)[length(time) - 1]
echo "pg_enabled_end_v = $&pg_end"
linearize v(xpump.pg)
wrdata powerup_pg_enabled.txt v(xpump.pg)
destroy all

* the up source into out at the code, with pg held at each level
alter rpg = 1
alter vup dc = vdd_v
alter vupb dc = 0
let top = vdd_v
dc vpg 0 $&top 5m
let up_current = -i(vhold)
wrdata powerup_up.txt up_current
echo run_complete
.endc
.end
