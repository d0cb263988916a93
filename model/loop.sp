tyrwake behavioural loop, phase step from a preset control voltage
.include corner.inc
.include vcodiv.sp

* loop setting
.param ndiv=20
.param fref=250e6
.param kvco=1e9
.param gc=0.5
.param cancel=1
.param tpre=240p
.param treset=60p
.param step=100p
.param offset=0
.param tstop=1u
.param tmax=25p

* derived
.param vc0={0.5*vdd}
.param gainv={0.9*ndiv/18*1e9/kvco}
.param rfilt={16k*rscale}
.param c1filt={7p*cscale}
.param c2filt={0.15p*cscale}
.param icp={gainv/(gc*rfilt)}
.param chold=100f
.param tslot=950p
.param tref={25p+tpre}
.csparam tstop={tstop}
.csparam tmax={tmax}

Vdd vdd 0 {vdd}

* switch phases, 1 ns slots with 50 ps non-overlap
* S2 has no work here, since the ideal pump leaves no pedestal to sample away.
Vs1 s1 0 PULSE(0 {vdd} 15p 20p 20p 930p 4n)
Vs3 s3 0 PULSE(0 {vdd} 2.015n 20p 20p 930p 4n)
Vs4 s4 0 PULSE(0 {vdd} 3.015n 20p 20p 930p 4n)
Vref ref 0 PULSE(0 {vdd} {tref-10p} 20p 20p {2n-20p} 4n)

* oscillator and divider, first fdiv edge one step after the first ref edge, running
* fast by offset from the preset voltage
Xosc vctrl fdiv vdd 0 vcodiv f0={ndiv*fref*(1+offset)} vc0={vc0} kvco={kvco} ks=0 ndiv={ndiv}
+ phase0={1-fref*(tref+step)}

* PFD: edge pulses set the up and dn latches, and both high resets them after treset
* The latch and delay capacitors are picofarads behind ohms, not femtofarads behind kilohms,
* so that their charge is well above chgtol and the truncation error check sees every edge.
Bref_sharp ref_sharp 0 V={vdd}*(0.5+0.5*tanh(20*(v(ref)/{vdd}-0.5)))
Rref_late ref_sharp ref_late 10
Cref_late ref_late 0 3p
Bset_up set_up 0 V=(0.5+0.5*tanh(20*(v(ref)/{vdd}-0.5)))*(0.5-0.5*tanh(20*(v(ref_late)/{vdd}-0.5)))
Bdiv_sharp div_sharp 0 V={vdd}*(0.5+0.5*tanh(20*(v(fdiv)/{vdd}-0.5)))
Rdiv_late div_sharp div_late 10
Cdiv_late div_late 0 3p
Bset_dn set_dn 0 V=(0.5+0.5*tanh(20*(v(fdiv)/{vdd}-0.5)))*(0.5-0.5*tanh(20*(v(div_late)/{vdd}-0.5)))

Bup up_next 0 V={vdd}*(0.5+0.5*tanh(10*(v(up)/{vdd}-0.5)+20*v(set_up)-40*v(reset)))
Rup up_next up 1
Cup up 0 3p
Bdn dn_next 0 V={vdd}*(0.5+0.5*tanh(10*(v(dn)/{vdd}-0.5)+20*v(set_dn)-40*v(reset)))
Rdn dn_next dn 1
Cdn dn 0 3p

* An ideal line gives the reset delay exactly and independent of the time step.
Bboth both 0 V=(0.5+0.5*tanh(20*(v(up)/{vdd}-0.5)))*(0.5+0.5*tanh(20*(v(dn)/{vdd}-0.5)))
Treset both 0 reset 0 z0=50 td={treset}
Rreset reset 0 50

* pump, at g_c*icp in bypass so that both modes share one loop gain
Bpump 0 pump_out I={icp*(cancel+(1-cancel)*gc)}*((0.5+0.5*tanh(20*(v(up)/{vdd}-0.5)))-(0.5+0.5*tanh(20*(v(dn)/{vdd}-0.5))))
Cpump pump_out 0 1f

* canceller off: pump joined to vctrl
Bbypass pump_out vctrl I={(1-cancel)*1m}*(v(pump_out)-v(vctrl))

* canceller on, S1: pump into the hold capacitor, parked on a copy of vctrl outside S1
Ecopy copy 0 vctrl 0 1
Bslot1 pump_out hold I={cancel*1m}*(0.5+0.5*tanh(20*(v(s1)/{vdd}-0.5)))*(v(pump_out)-v(hold))
Bpark pump_out copy I={cancel*1m}*(0.5-0.5*tanh(20*(v(s1)/{vdd}-0.5)))*(v(pump_out)-v(copy))
Chold hold 0 {chold}

* S3: the cycle's charge held as a voltage against the start of S1
Bslot3 held 0 I=1*(0.5+0.5*tanh(20*(v(s3)/{vdd}-0.5)))*(v(held)-v(hold)+v(start))
Cheld held 0 10p

* S4: g_c of the held charge into the filter, hold capacitor and start reset to vctrl
Btransfer 0 vctrl I={cancel*gc*chold/tslot}*v(held)*(0.5+0.5*tanh(20*(v(s4)/{vdd}-0.5)))
Bclear hold copy I=1m*(0.5+0.5*tanh(20*(v(s4)/{vdd}-0.5)))*(v(hold)-v(copy))
Bstart start copy I=1*(0.5+0.5*tanh(20*(v(s4)/{vdd}-0.5)))*(v(start)-v(copy))
Cstart start 0 10p

* filter
Rfilt vctrl c1 {rfilt}
C1 c1 0 {c1filt}
C2 vctrl 0 {c2filt}

.ic v(vctrl)={vc0} v(c1)={vc0} v(up)=0 v(dn)=0 v(hold)={vc0} v(start)={vc0} v(held)=0

* The default tolerances let the pump charge drift by picoseconds a cycle, so both are tightened.
.options reltol=1e-4 chgtol=1e-18

.control
option method=trap
tran 1p $&tstop 0 $&tmax
set numdgt=15
wrdata loop.txt v(ref) v(fdiv) v(vctrl)
echo run_complete
.endc
.end
