tyrwake pfd bench: reset delay, pulse widths against phase offset, dead zone
.include corner.inc
.include ip/pfd.sp
.param toffps=0
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* ref and fdiv at 250 MHz, each through an inverter with 20 ps source edges
vrefsrc refsrc 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
vdivsrc divsrc 0 pulse({vdd} 0 {1n+toffps*1e-12} 20p 20p 1.98n 4n)
Nsrp ref refsrc vdd vdd pmos_rvt nfin=2
Nsrn ref refsrc 0 0 nmos_rvt nfin=2
Nsdp fdiv divsrc vdd vdd pmos_rvt nfin=2
Nsdn fdiv divsrc 0 0 nmos_rvt nfin=2

xpfd ref fdiv up upb dn dnb vdd 0 pfd

* pump switch gates as load
Nlu1 mid up 0 0 nmos_rvt nfin=4
Nlu2 mid up vdd vdd pmos_rvt nfin=4
Nlub1 mid upb 0 0 nmos_rvt nfin=4
Nlub2 mid upb vdd vdd pmos_rvt nfin=4
Nld1 mid dn 0 0 nmos_rvt nfin=4
Nld2 mid dn vdd vdd pmos_rvt nfin=4
Nldb1 mid dnb 0 0 nmos_rvt nfin=4
Nldb2 mid dnb vdd vdd pmos_rvt nfin=4

.control
compose offs values (-200) (-100) (-50) (-20) (-10) (-5) (-2) (-1) 0 1 2 5 10 20 50 100 200
compose wups values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose wdns values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
set k = 0
foreach lab m200 m100 m050 m020 m010 m005 m002 m001 0 p001 p002 p005 p010 p020 p050 p100 p200
  let o = offs[$k]
  alterparam toffps = $&o
  reset
  tran 1p 9.6n uic

  * widths in the third cycle, edges near 9 ns
  let half = v(vdd)[0]/2
  meas tran wu trig v(up) val=$&half td=8.6n rise=1 targ v(up) val=$&half td=8.6n fall=1
  meas tran wd trig v(dn) val=$&half td=8.6n rise=1 targ v(dn) val=$&half td=8.6n fall=1
  let wups[$k] = wu*1e12
  let wdns[$k] = wd*1e12
  let wuv = wu*1e12
  let wdv = wd*1e12
  echo up_{$lab}_ps = $&wuv
  echo dn_{$lab}_ps = $&wdv

  let kk = $k + 1
  set k = $&kk
end

* reset delay and complement skew at zero offset
alterparam toffps = 0
reset
tran 1p 9.6n uic
let reset_ps = (wups[8] + wdns[8])/2
let half = v(vdd)[0]/2
meas tran tur when v(up)=$&half td=8.6n rise=1
meas tran tubf when v(upb)=$&half td=8.6n fall=1
meas tran tuf when v(up)=$&half td=8.6n fall=1
meas tran tubr when v(upb)=$&half td=8.6n rise=1
meas tran tdr when v(dn)=$&half td=8.6n rise=1
meas tran tdbf when v(dnb)=$&half td=8.6n fall=1
meas tran tdf when v(dn)=$&half td=8.6n fall=1
meas tran tdbr when v(dnb)=$&half td=8.6n rise=1
let skews = vector(4)
let skews[0] = abs(tur - tubf)*1e12
let skews[1] = abs(tuf - tubr)*1e12
let skews[2] = abs(tdr - tdbf)*1e12
let skews[3] = abs(tdf - tdbr)*1e12
let skew_ps = vecmax(skews)

* dead zone: largest tested offset whose net width moves by under half of it
let net = wups - wdns
let dead_zone_ps = 0
foreach i 9 10 11 12 13
  let j = 16 - $i
  let gain_late = (net[$i] - net[8])/offs[$i]
  let gain_early = (net[8] - net[$&j])/offs[$i]
  if (gain_late lt 0.5) or (gain_early lt 0.5)
    let dead_zone_ps = offs[$i]
  end
end

echo "reset_ps = $&reset_ps"
echo "complement_skew_ps = $&skew_ps"
echo "dead_zone_ps = $&dead_zone_ps"
echo run_complete
.endc
.end
