tyrwake model fit: up and dn current into a held output after pump_en rises from a standby
.param code=28 tstop=21n
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)-2*floor(code/16)}
.param c4={floor(code/16)-2*floor(code/32)} c5={floor(code/32)-2*floor(code/64)}
.include corner.inc
.include cells.sp
.csparam vsup={vdd}
.csparam t_stop={tstop}

* As in the pump wake bench: at ff the default chgtol let the step stall on the pump_en edge.
.option chgtol=1e-18

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
rbias hi bias_en 1k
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

* pump_en rises at 1 ns; the operating point is the pump after a standby of any length
ven en_src 0 pwl(0 0 1n 0 1.02n {vdd})
ren en_src pump_en 1k

* up or dn held high through two kit inverters, set for each run
vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
Nupbp upb upsrc vdd vdd pmos_rvt nfin=2 $ detector output stage stand-in
Nupbn upb upsrc 0 0 nmos_rvt nfin=2 $ detector output stage stand-in
Nupp up upb vdd vdd pmos_rvt nfin=2 $ detector output stage stand-in
Nupn up upb 0 0 nmos_rvt nfin=2 $ detector output stage stand-in
Ndnbp dnb dnsrc vdd vdd pmos_rvt nfin=2 $ detector output stage stand-in
Ndnbn dnb dnsrc 0 0 nmos_rvt nfin=2 $ detector output stage stand-in
Ndnp dn dnb vdd vdd pmos_rvt nfin=2 $ detector output stage stand-in
Ndnn dn dnb 0 0 nmos_rvt nfin=2 $ detector output stage stand-in

* bias, the unused outputs into diode loads
xbias bias_en ibias_pump ibias_ring ibias_comp vdd 0 bias
Nlr ibias_ring ibias_ring 0 0 nmos_rvt nfin=2 $ ring input stand-in
Nlc ibias_comp ibias_comp 0 0 nmos_rvt nfin=2 $ comparator input stand-in

vhold out 0 {vdd/2}
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en out ibias_pump vdd 0 pump

.control
let vdd_v = vsup
let tstop = t_stop
let settle_end = tstop - 2n
foreach held 1 0
  let up_level = $held*vdd_v
  let dn_level = (1 - $held)*vdd_v
  alter vupsrc dc = $&up_level
  alter vdnsrc dc = $&dn_level
  if $held = 1
    set side = up
  else
    set side = dn
  end
  tran 1p $&tstop 0 20p

  * the first time the current reaches 99 % of its value over the last 2 ns
  meas tran t_on when v(pump_en)=$&vdd_v/2 rise=1
  let current = abs(i(vhold))
  meas tran full avg current from=$&settle_end to=$&tstop
  let reached = (current ge 0.99*full) * (time gt t_on)
  let start_s = vecmin(time*reached + tstop*(1 - reached)) - t_on
  echo "start_{$side}_s = $&start_s"
  echo "current_{$side}_a = $&full"
  destroy all
end
echo run_complete
.endc
.end
