tyrwake pump bench: Icp*R for every trim code and up/down match against the output voltage
.include corner.inc
.include ip/pump.sp
.csparam vsup={vdd}
.csparam rs={rscale}
vdd vdd 0 {vdd}

* 10 uA bias stand-in, a pMOS mirror as in the bias block
Rbias bref 0 {25k}
Nbref bref bref vdd vdd pmos_rvt nfin=2
Nbout ibias bref vdd vdd pmos_rvt nfin=2

* Every operating point starts with the stand-in near its settled value. From ngspice's own
* start, Newton turns to NaN at code 23 at slow-cold, although a supply ramp settles at the point
* that the nodeset finds.
.nodeset v(bref)={vdd/3} v(ibias)={0.58*vdd}

* up for 2 ns, then dn for 2 ns, each through two inverters with 20 ps source edges
vupsrc upsrc 0 pulse(0 {vdd} 0.5n 20p 20p 2n 100n)
vdnsrc dnsrc 0 pulse(0 {vdd} 3n 20p 20p 2n 100n)
Nupbp upb upsrc vdd vdd pmos_rvt nfin=2
Nupbn upb upsrc 0 0 nmos_rvt nfin=2
Nupp up upb vdd vdd pmos_rvt nfin=2
Nupn up upb 0 0 nmos_rvt nfin=2
Ndnbp dnb dnsrc vdd vdd pmos_rvt nfin=2
Ndnbn dnb dnsrc 0 0 nmos_rvt nfin=2
Ndnp dn dnb vdd vdd pmos_rvt nfin=2
Ndnn dn dnb 0 0 nmos_rvt nfin=2

* trim code and enable, static through 1 kOhm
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
ven en 0 {vdd}
Ren en pump_en 1k

* output held by a source, as by the filter
vout out 0 {vdd/2}

xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en out ibias vdd 0 pump

.control
set noaskquit
let rfilter = 16e3*rs
let vdd_v = vsup

* Icp*R for every code at vout = vdd/2
let k = 0
while k < 64
  let rest = k
  let b = 0
  while b < 6
    let bit = rest - 2*floor(rest/2)
    let level = bit*vdd_v
    set name = "vc$&b"
    alter $name dc = $&level
    let rest = floor(rest/2)
    let b = b + 1
  end
  tran 2p 5.2n 0 2p
  meas tran iup avg i(vout) from=1.5n to=2.5n
  meas tran idn avg i(vout) from=4n to=5n
  let icpr = (iup - idn)/2*rfilter
  set kk = "$&k"
  echo "icpr_code{$kk}_v = $&icpr"
  destroy all
  let k = k + 1
end

* match over the output range at codes 28, 14 and 63, code 28 under its own names
set worst_mismatch = 0
set least_share = 1000
foreach code 28 14 63
  let rest = $code
  let b = 0
  while b < 6
    let bit = rest - 2*floor(rest/2)
    let level = bit*vdd_v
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
  alter vout dc = $&vdd_v*0.5
  tran 2p 5.2n 0 2p
  meas tran iup avg i(vout) from=1.5n to=2.5n
  meas tran idn avg i(vout) from=4n to=5n
  let inominal = (iup - idn)/2
  set nominal = "$&inominal"
  destroy all

  let tenth = 2
  while tenth < 9
    let level = tenth*vdd_v/10
    alter vout dc = $&level
    tran 2p 5.2n 0 2p
    meas tran iup avg i(vout) from=1.5n to=2.5n
    meas tran idn avg i(vout) from=4n to=5n
    let mismatch = 200*(iup + idn)/(iup - idn)
    let least = 100*iup/$nominal
    if -idn < iup
      let least = -100*idn/$nominal
    end
    let iup_ua = iup*1e6
    let idn_ua = -idn*1e6
    set tag = "0p$&tenth"
    echo "{$prefix}iup_{$tag}_ua = $&iup_ua"
    echo "{$prefix}idn_{$tag}_ua = $&idn_ua"
    if tenth > 2 and tenth < 8
      echo "{$prefix}mismatch_{$tag}_pct = $&mismatch"
      if abs(mismatch) > $worst_mismatch
        let size = abs(mismatch)
        set worst_mismatch = "$&size"
      end
    else
      echo "{$prefix}still_sources_{$tag}_pct = $&least"
      if least < $least_share
        set least_share = "$&least"
      end
    end
    destroy all
    let tenth = tenth + 1
  end
end
echo "mismatch_worst_pct = $worst_mismatch"
echo "still_sources_least_pct = $least_share"

echo run_complete
.endc
.end
