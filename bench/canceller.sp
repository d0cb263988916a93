tyrwake canceller bench: share of a known pump charge reaching the filter, and the drift for balanced pulses
.include corner.inc
.include ip/canceller.sp
.include ip/pump.sp
.include ip/filter.sp
.csparam vsup={vdd}
.csparam cs={cscale}
vdd vdd 0 {vdd}

* 10 uA bias stand-in, a pMOS mirror as in the bias block
Rbias bref 0 {25k}
Nbref bref bref vdd vdd pmos_rvt nfin=2
Nbout ibias bref vdd vdd pmos_rvt nfin=2

* S1..S4 at 250 MHz, 1 ns slots with 50 ps between them, each through two inverters
vs1src s1src 0 pulse(0 {vdd} 25p 20p 20p 930p 4n)
vs2src s2src 0 pulse(0 {vdd} 1.025n 20p 20p 930p 4n)
vs3src s3src 0 pulse(0 {vdd} 2.025n 20p 20p 930p 4n)
vs4src s4src 0 pulse(0 {vdd} 3.025n 20p 20p 930p 4n)
Ns1bp s1b s1src vdd vdd pmos_rvt nfin=2
Ns1bn s1b s1src 0 0 nmos_rvt nfin=2
Ns1p s1 s1b vdd vdd pmos_rvt nfin=2
Ns1n s1 s1b 0 0 nmos_rvt nfin=2
Ns2bp s2b s2src vdd vdd pmos_rvt nfin=2
Ns2bn s2b s2src 0 0 nmos_rvt nfin=2
Ns2p s2 s2b vdd vdd pmos_rvt nfin=2
Ns2n s2 s2b 0 0 nmos_rvt nfin=2
Ns3bp s3b s3src vdd vdd pmos_rvt nfin=2
Ns3bn s3b s3src 0 0 nmos_rvt nfin=2
Ns3p s3 s3b vdd vdd pmos_rvt nfin=2
Ns3n s3 s3b 0 0 nmos_rvt nfin=2
Ns4bp s4b s4src vdd vdd pmos_rvt nfin=2
Ns4bn s4b s4src 0 0 nmos_rvt nfin=2
Ns4p s4 s4b vdd vdd pmos_rvt nfin=2
Ns4n s4 s4b 0 0 nmos_rvt nfin=2

* up and dn, idle until a run sets a pulse, each through two inverters
vupsrc upsrc 0 pulse(0 0 12.25n 20p 20p 300p 1u)
vdnsrc dnsrc 0 pulse(0 0 12.25n 20p 20p 300p 1u)
Nupbp upb upsrc vdd vdd pmos_rvt nfin=2
Nupbn upb upsrc 0 0 nmos_rvt nfin=2
Nupp up upb vdd vdd pmos_rvt nfin=2
Nupn up upb 0 0 nmos_rvt nfin=2
Ndnbp dnb dnsrc vdd vdd pmos_rvt nfin=2
Ndnbn dnb dnsrc 0 0 nmos_rvt nfin=2
Ndnp dn dnb vdd vdd pmos_rvt nfin=2
Ndnn dn dnb 0 0 nmos_rvt nfin=2

* static controls through 1 kOhm: code 28, pump on, canceller mode set by each run
vhi hi 0 {vdd}
vlo lo 0 0
Rc0 lo icp0 1k
Rc1 lo icp1 1k
Rc2 hi icp2 1k
Rc3 hi icp3 1k
Rc4 hi icp4 1k
Rc5 lo icp5 1k
Ren hi pump_en 1k
vcan can 0 0
vcanb canb 0 {vdd}
Rcan can cancel_on 1k
Rcanb canb cancel_onb 1k
Rpre0 lo preset0 1k
Rpre1 lo preset1 1k

* ladder stand-in for the preset taps
Rl1 vdd t80 200
Rl2 t80 vh 100
Rl3 vh vm 200
Rl4 vm vl 200
Rl5 vl t20 100
Rl6 t20 0 200

xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en pump_out ibias vdd 0 pump
xcanceller pump_out vctrl s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd 0 canceller
xfilter vctrl preset0 preset1 vl vm vh vdd 0 filter

* A 1 TOhm shunt on every node lets the operating point converge at ff (-40 C), where
* the pump's off devices leave nodes with almost no conductance; it leaks under 1 pA.
.option rshunt=1e12
.ic v(vctrl)={vdd/2} v(xfilter.c1top)={vdd/2} v(pump_out)={vdd/2}

.control
set noaskquit
let c1 = 7p*cs
let cv = 150f*cs
let vdd_v = vsup

* charge moved into C1 and onto vctrl's capacitors from the end of S4 in cycle 2 to the end of S4 in cycle 12
let mode = 0
while mode < 2
  let can_v = mode*vdd_v
  let canb_v = (1 - mode)*vdd_v
  alter vcan dc = $&can_v
  alter vcanb dc = $&canb_v

  alter @vupsrc[pulse] = [ 0 0 12.25e-9 20e-12 20e-12 300e-12 1e-6 ]
  tran 5p 52n 0 5p
  meas tran v1a find v(xfilter.c1top) at=11.9n
  meas tran v1b find v(xfilter.c1top) at=51.9n
  meas tran vca find v(vctrl) at=11.9n
  meas tran vcb find v(vctrl) at=51.9n
  let quiet = c1*(v1b - v1a) + cv*(vcb - vca)
  set qquiet = "$&quiet"
  let drift = vcb - vca
  set vdrift = "$&drift"
  set qdrift = "$&quiet"
  destroy all

  alter @vupsrc[pulse] = [ 0 $&vdd_v 12.25e-9 20e-12 20e-12 300e-12 1e-6 ]
  tran 5p 52n 0 5p
  meas tran v1a find v(xfilter.c1top) at=11.9n
  meas tran v1b find v(xfilter.c1top) at=51.9n
  meas tran vca find v(vctrl) at=11.9n
  meas tran vcb find v(vctrl) at=51.9n
  let charge = c1*(v1b - v1a) + cv*(vcb - vca) - $qquiet
  let charge_fc = charge*1e15
  if mode = 0
    echo "q_bypass_fc = $&charge_fc"
    set qbypass = "$&charge"
  else
    echo "q_on_fc = $&charge_fc"
    let g_c = charge/$qbypass
    echo "g_c = $&g_c"
  end
  destroy all
  let mode = mode + 1
end

* ten cycles of balanced 100 ps up and dn pulses, canceller on and then in bypass, against the quiet runs
alter @vupsrc[pulse] = [ 0 $&vdd_v 12.25e-9 20e-12 20e-12 100e-12 4e-9 ]
alter @vdnsrc[pulse] = [ 0 $&vdd_v 12.25e-9 20e-12 20e-12 100e-12 4e-9 ]
tran 5p 52n 0 5p
meas tran vpulsed0 find v(vctrl) at=11.9n
meas tran vpulsed1 find v(vctrl) at=51.9n
let zero_charge_mv = (vpulsed1 - vpulsed0 - $vdrift)*1e3
echo "zero_charge_mv = $&zero_charge_mv"
meas tran wpulsed0 find v(xfilter.c1top) at=11.9n
meas tran wpulsed1 find v(xfilter.c1top) at=51.9n
let zero_charge_fc = (c1*(wpulsed1 - wpulsed0) + cv*(vpulsed1 - vpulsed0) - $qdrift)*1e15
echo "zero_charge_fc = $&zero_charge_fc"
meas tran ripple_high max v(vctrl) from=36n to=52n
meas tran ripple_low min v(vctrl) from=36n to=52n
let ripple_mv = (ripple_high - ripple_low)*1e3
echo "ripple_on_mv = $&ripple_mv"
destroy all

alter vcan dc = 0
alter vcanb dc = $&vdd_v
alter @vupsrc[pulse] = [ 0 0 12.25e-9 20e-12 20e-12 100e-12 4e-9 ]
alter @vdnsrc[pulse] = [ 0 0 12.25e-9 20e-12 20e-12 100e-12 4e-9 ]
tran 5p 52n 0 5p
meas tran vquiet0 find v(vctrl) at=11.9n
meas tran vquiet1 find v(vctrl) at=51.9n
meas tran wquiet0 find v(xfilter.c1top) at=11.9n
meas tran wquiet1 find v(xfilter.c1top) at=51.9n
let drift = vquiet1 - vquiet0
set vdrift = "$&drift"
let quiet = c1*(wquiet1 - wquiet0) + cv*drift
set qdrift = "$&quiet"
destroy all
alter @vupsrc[pulse] = [ 0 $&vdd_v 12.25e-9 20e-12 20e-12 100e-12 4e-9 ]
alter @vdnsrc[pulse] = [ 0 $&vdd_v 12.25e-9 20e-12 20e-12 100e-12 4e-9 ]
tran 5p 52n 0 5p
meas tran vpulsed0 find v(vctrl) at=11.9n
meas tran vpulsed1 find v(vctrl) at=51.9n
let zero_charge_bypass_mv = (vpulsed1 - vpulsed0 - $vdrift)*1e3
echo "zero_charge_bypass_mv = $&zero_charge_bypass_mv"
meas tran wpulsed0 find v(xfilter.c1top) at=11.9n
meas tran wpulsed1 find v(xfilter.c1top) at=51.9n
let zero_charge_bypass_fc = (c1*(wpulsed1 - wpulsed0) + cv*(vpulsed1 - vpulsed0) - $qdrift)*1e15
echo "zero_charge_bypass_fc = $&zero_charge_bypass_fc"
meas tran ripple_high max v(vctrl) from=36n to=52n
meas tran ripple_low min v(vctrl) from=36n to=52n
let ripple_mv = (ripple_high - ripple_low)*1e3
echo "ripple_bypass_mv = $&ripple_mv"
echo run_complete
.endc
.end
