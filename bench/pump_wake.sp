tyrwake pump wake bench: up and dn current after a standby, and the charge a disable lets out
.include corner.inc
.include ip/bias.sp
.include ip/pump.sp
.csparam vsup={vdd}

* pump_en high from 1 ns to toff, then low for 20 ns
.param toff=41n
.csparam t_off={toff}
.csparam t_stop={toff+20n}

* The enable edges move node charges far below the default chgtol of 10 fC, and at ff the step
* control without this tolerance stalled on the pump_en edge.
.option chgtol=1e-18

vdd vdd 0 {vdd}
vpump vddp 0 {vdd}

* bias block, its other outputs into diode loads
xbias vdd ibias ibias_ring ibias_comp vdd 0 bias
Nlr ibias_ring ibias_ring 0 0 nmos_rvt nfin=2 $ ring input stand-in
Nlc ibias_comp ibias_comp 0 0 nmos_rvt nfin=2 $ comparator input stand-in

* up and dn held through two inverters each, set for each run
vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
Nupbp upb upsrc vdd vdd pmos_rvt nfin=2
Nupbn upb upsrc 0 0 nmos_rvt nfin=2
Nupp up upb vdd vdd pmos_rvt nfin=2
Nupn up upb 0 0 nmos_rvt nfin=2
Ndnbp dnb dnsrc vdd vdd pmos_rvt nfin=2
Ndnbn dnb dnsrc 0 0 nmos_rvt nfin=2
Ndnp dn dnb vdd vdd pmos_rvt nfin=2
Ndnn dn dnb 0 0 nmos_rvt nfin=2

* trim code static through 1 kOhm, pump_en with a 20 ps edge each way
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
Rc0 c0 icp0 1k
Rc1 c1 icp1 1k
Rc2 c2 icp2 1k
Rc3 c3 icp3 1k
Rc4 c4 icp4 1k
Rc5 c5 icp5 1k
ven en 0 pwl(0 0 1n 0 1.02n {vdd} {toff} {vdd} {toff+20p} 0)
Ren en pump_en 1k

* output held by a source, as by the filter
vout out 0 {vdd/2}

xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en out ibias vddp 0 pump

.control
set noaskquit
let vdd_v = vsup
let toff = t_off
let tstop = t_stop
let settle_end = toff - 2n
let idle_start = tstop - 5n

* The operating point has pump_en low, which is the pump after a standby of any length.
foreach code 28 63
  let rest = $code
  let b = 0
  while b < 6
    let level = (rest - 2*floor(rest/2))*vdd_v
    set name = "vc$&b"
    alter $name dc = $&level
    let rest = floor(rest/2)
    let b = b + 1
  end
  if $code = 28
    set prefix = ""
  else
    set prefix = code{$code}_
  end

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

    * start: the first time the current reaches 99 % of its value at the end of the window
    meas tran t_on when v(pump_en)=$&vdd_v/2 rise=1
    meas tran t_down when v(pump_en)=$&vdd_v/2 fall=1
    let current = abs(i(vout))
    meas tran full avg current from=$&settle_end to=$&toff
    let reached = (current ge 0.99*full) * (time gt t_on)
    let first = vecmin(time*reached + tstop*(1 - reached))
    let start_ns = (first - t_on)*1e9
    let full_ua = full*1e6
    echo "{$prefix}wake_{$side}_ns = $&start_ns"
    echo "{$prefix}wake_{$side}_ua = $&full_ua"

    * disable: charge into out from pump_en falling to the end, then the current left at the end
    meas tran q integ i(vout) from=$&t_down to=$&tstop
    meas tran ileak avg i(vout) from=$&idle_start to=$&tstop
    let q_fc = q*1e15
    let leak_na = ileak*1e9
    echo "{$prefix}disable_{$side}_fc = $&q_fc"
    echo "{$prefix}disabled_{$side}_na = $&leak_na"

    * the pump's own supply power in standby, the same in both runs
    if $held = 1
      meas tran isupply avg i(vpump) from=$&idle_start to=$&tstop
      let standby_uw = -isupply*vdd_v*1e6
      echo "{$prefix}standby_uw = $&standby_uw"
    end
    destroy all
  end
end

echo run_complete
.endc
.end
