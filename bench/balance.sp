tyrwake balance bench: static phase offset of the detector and pump with mismatch, and the lock window there
.include corner.inc
* every cell instance below runs on its own copy of the cell, with its own offsets
.include cells.inc

* pump trim code 24
.param code=24
.param i0={code-2*floor(code/2)} i1={floor(code/2)-2*floor(code/4)}
.param i2={floor(code/4)-2*floor(code/8)} i3={floor(code/8)-2*floor(code/16)}
.param i4={floor(code/16)-2*floor(code/32)} i5={floor(code/32)-2*floor(code/64)}

vdd vdd 0 {vdd}

* The detector's input nodes stop the step at the first edge with "trouble with node ref" at
* the default charge tolerance and any largest step above 5 ps, and with trap at 1e-18 runs still
* stopped on the lock window's dn flop as ckd fell (4 of 84 at tt, ss, ff and fast and hot). With
* gear at 1e-18 every run went through, and a 50 ps largest step moves a cycle's charge by under
* 0.01 fC against 5 ps. A reltol of 2e-3 saved a third of the CPU and stopped one run of 84 at
* slow and cold the same way.
.option chgtol=1e-18 method=gear

* ref and fdiv at 250 MHz from 20 ps source edges through 2 kOhm, ref with 5 fF more
vrefsrc refsrc 0 pulse(0 {vdd} 1.5n 20p 20p 1.98n 4n)
rref refsrc ref 2k
cref ref 0 5f
* fdiv's source edge in cycle k is o_k ps behind ref's, late positive.
* The bench writes this line for each run with its offsets as numbers: with the times as
* expressions of parameters, ngspice took about 5 s of CPU to read it. Here o = 0, -16, +16 ps.
vdivsrc divsrc 0 pwl(0 0 1.49n 0 1.51n 0.7 3.49n 0.7 3.51n 0 5.474n 0 5.494n 0.7 7.474n 0.7 7.494n 0
+ 9.506n 0 9.526n 0.7 11.506n 0.7 11.526n 0)
rdiv divsrc fdiv 2k

* bias, its other outputs into diode loads
ven en 0 {vdd}
rben en bias_en 1k
xbias bias_en ibias_pump ibias_ring ibias_comp vdd 0 bias
Nlr ibias_ring ibias_ring 0 0 nmos_rvt nfin=2 $ ring input stand-in
Nlc ibias_comp ibias_comp 0 0 nmos_rvt nfin=2 $ comparator input stand-in

* detector and lock window, in_window into one logic input
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xlockwin ref fdiv up dn in_window vdd 0 lockwin
Nli1 lin in_window vdd vdd pmos_rvt nfin=1
Nli2 lin in_window 0 0 nmos_rvt nfin=1

* pump enabled, code static through 1 kOhm, its output held at vdd/2 as by the filter
vc0 c0 0 {i0*vdd}
vc1 c1 0 {i1*vdd}
vc2 c2 0 {i2*vdd}
vc3 c3 0 {i3*vdd}
vc4 c4 0 {i4*vdd}
vc5 c5 0 {i5*vdd}
rc0 c0 icp0 1k
rc1 c1 icp1 1k
rc2 c2 icp2 1k
rc3 c3 icp3 1k
rc4 c4 icp4 1k
rc5 c5 icp5 1k
rpe en pump_en 1k
vout out 0 {vdd/2}
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en out ibias_pump vdd 0 pump

* The lock window's flops hold dynamic nodes on which the operating point finds no solution,
* so they are held during it at their levels for ref, fdiv, up and dn low, and released.
.ic v(xlockwin.cku)=0 v(xlockwin.ckd)=0 v(xlockwin.fum)={vdd} v(xlockwin.fux)={vdd}
+ v(xlockwin.fuy)={vdd} v(xlockwin.fuz)=0 v(xlockwin.fuw)=0 v(xlockwin.uq)=0
+ v(xlockwin.fdm)={vdd} v(xlockwin.fdx)={vdd} v(xlockwin.fdy)={vdd} v(xlockwin.fdz)=0
+ v(xlockwin.fdw)=0 v(xlockwin.dq)=0 v(xlockwin.nw)={vdd} v(xlockwin.nx)=0
+ v(xlockwin.refb)={vdd} v(xlockwin.fom)=0 v(xlockwin.fox)=0 v(xlockwin.foy)={vdd}
+ v(xlockwin.foz)=0 v(xlockwin.fow)=0 v(xlockwin.oq)=0 v(xlockwin.ob)={vdd} v(in_window)=0

.control
set noaskquit
tran 5p 12.1n 0 50p
let half = v(vdd)[0]/2

* each cycle: charge into out, the edges' skew at the detector's inputs, in_window once ref's
* falling edge has registered it
foreach k 0 1 2
  let edge = 4n*$k + 1.5n
  let t1 = edge - 0.5n
  let t2 = edge + 1.5n
  meas tran q integ i(vout) from=$&t1 to=$&t2
  let qf = q*1e15
  echo charge_$k = $&qf
  let ta = edge - 0.3n
  meas tran tr when v(ref)=$&half rise=1 td=$&ta
  meas tran tf when v(fdiv)=$&half rise=1 td=$&ta
  let skew = (tf - tr)*1e12
  echo skew_$k = $&skew
  let tw = edge + 2.5n
  meas tran w find v(in_window) at=$&tw
  let high = w gt half
  echo window_$k = $&high
end
echo run_complete
.endc
.end
