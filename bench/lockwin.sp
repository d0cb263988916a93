tyrwake lockwin bench: window edges against the fdiv offset, with the pfd
.include corner.inc
.include ip/pfd.sp
.include ip/windelay.sp
.include ip/lockwin.sp
.param toffps=0
vdd vdd 0 {vdd}

* a 1 TOhm shunt on every node; without it the ff run at zero offset stops with a step too small
.option rshunt=1e12
* node charges here are far below the default chgtol of 10 fC, which leaves the step to tmax alone
.option chgtol=1e-18
vmid mid 0 {vdd/2}

* ref and fdiv at 250 MHz through inverters, fdiv shifted by toffps (early negative)
vrefsrc refsrc 0 pulse({vdd} 0 1.5n 20p 20p 1.98n 4n)
vdivsrc divsrc 0 pulse({vdd} 0 {1.5n+toffps*1e-12} 20p 20p 1.98n 4n)
Nsrp ref refsrc vdd vdd pmos_rvt nfin=2
Nsrn ref refsrc 0 0 nmos_rvt nfin=2
Nsdp fdiv divsrc vdd vdd pmos_rvt nfin=2
Nsdn fdiv divsrc 0 0 nmos_rvt nfin=2

xpfd ref fdiv up upb dn dnb vdd 0 pfd
xlw ref fdiv up dn in_window vdd 0 lockwin

* pump switch gates and one logic input as load
Nlu1 mid up 0 0 nmos_rvt nfin=4
Nlu2 mid up vdd vdd pmos_rvt nfin=4
Nlub1 mid upb 0 0 nmos_rvt nfin=4
Nlub2 mid upb vdd vdd pmos_rvt nfin=4
Nld1 mid dn 0 0 nmos_rvt nfin=4
Nld2 mid dn vdd vdd pmos_rvt nfin=4
Nldb1 mid dnb 0 0 nmos_rvt nfin=4
Nldb2 mid dnb vdd vdd pmos_rvt nfin=4
Nli1 lin in_window vdd vdd pmos_rvt nfin=1
Nli2 lin in_window 0 0 nmos_rvt nfin=1

.control
* in_window is read at 12.9 ns, after the flop has registered the third cycle
set lo = -300
set hi = 0
compose coarse values (-1000) (-300) 0 300 1000
set k = 0
foreach lab m1000 m0300 0 p0300 p1000
  let o = coarse[$k]
  alterparam toffps = $&o
  reset
  tran 2p 13n uic
  let half = v(vdd)[0]/2
  meas tran iw find v(in_window) at=12.9n
  let inside = iw gt half
  echo in_window_{$lab} = $&inside
  if o = 0
    meas tran tref when v(ref)=$&half td=9n rise=1
    meas tran tcku when v(xlw.cku)=$&half td=9n rise=1
    let t_win_ps = (tcku - tref)*1e12
    echo "t_win_ps = $&t_win_ps"
  end
  let kk = $k + 1
  set k = $&kk
end

* early edge between -200 ps (out) and 0 (in), bisected on the magnitude
set edge_out = 200
set edge_in = 0
foreach step 1 2 3 4 5 6
  let m = ($edge_out + $edge_in)/2
  set trial = "$&m"
  let mneg = -m
  alterparam toffps = $&mneg
  reset
  tran 2p 13n uic
  let half = v(vdd)[0]/2
  meas tran iw find v(in_window) at=12.9n
  if iw gt half
    set edge_in = $trial
  else
    set edge_out = $trial
  end
end
let window_early_ps = -($edge_out + $edge_in)/2
echo "window_early_ps = $&window_early_ps"

* late edge between 0 (in) and +200 ps (out)
set edge_out = 200
set edge_in = 0
foreach step 1 2 3 4 5 6
  let m = ($edge_out + $edge_in)/2
  set trial = "$&m"
  alterparam toffps = $&m
  reset
  tran 2p 13n uic
  let half = v(vdd)[0]/2
  meas tran iw find v(in_window) at=12.9n
  if iw gt half
    set edge_in = $trial
  else
    set edge_out = $trial
  end
end
let window_late_ps = ($edge_out + $edge_in)/2
echo "window_late_ps = $&window_late_ps"
echo run_complete
.endc
.end
