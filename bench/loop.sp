tyrwake loop settling run, behavioural oscillator and divider, the rest transistors
.include corner.inc
.include ip/bias.sp
.include ip/wincomp.sp
.include ip/windelay.sp
.include ip/phasegen.sp
.include ip/pfd.sp
.include ip/lockwin.sp
.include ip/pump.sp
.include ip/canceller.sp
.include ip/filter.sp
.include model/vcodiv.sp
.include model/settle_top.sp

* run settings, set by the loop and spur benches
.param band=16
.param icp=28
.param ratio=20
.param preset=0
.param vctrl0=0.35
.param clock_delay=2.5n
.param ring_at=1n
.param pump_on=1
.param cancel_at=1
.param tstop=320n
.param tmax=4p

* behavioural oscillator and divider, fitted at the corner
.param f0=5e9
.param kvco=1e9
.param phase0=0
.param div_start=0

* code bits
.param b0={band-2*floor(band/2)}
.param b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)}
.param b4={floor(band/16)-2*floor(band/32)}
.param i0={icp-2*floor(icp/2)}
.param i1={floor(icp/2)-2*floor(icp/4)}
.param i2={floor(icp/4)-2*floor(icp/8)}
.param i3={floor(icp/8)-2*floor(icp/16)}
.param i4={floor(icp/16)-2*floor(icp/32)}
.param i5={floor(icp/32)-2*floor(icp/64)}
.param nsel={ratio-16}
.param s0={nsel-2*floor(nsel/2)}
.param s1={floor(nsel/2)-2*floor(nsel/4)}
.param s2={floor(nsel/4)-2*floor(nsel/8)}
.param s3={floor(nsel/8)-2*floor(nsel/16)}
.param p0={preset-2*floor(preset/2)}
.param p1={floor(preset/2)-2*floor(preset/4)}
.csparam tstop={tstop}
.csparam tmax={tmax}

* supply, up from the start so that nothing hung from vdd is lifted by a first step
vdd vdd 0 {vdd}

* 500 MHz input, 20 ps edges behind 1 kOhm
vclk clk500_src 0 pulse(0 {vdd} {clock_delay} 20p 20p 980p 2n)
rclk clk500_src clk500 1k

* enables behind 1 kOhm, edges 20 ps
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
vring_en ring_en_src 0 pwl(0 0 {ring_at} 0 {ring_at+20p} {vdd})
rring_en ring_en_src ring_en 1k
vpump_en pump_en_src 0 {pump_on*vdd}
rpump_en pump_en_src pump_en 1k
vcancel cancel_req_src 0 pwl(0 0 {cancel_at} 0 {cancel_at+20p} {vdd})
rcancel cancel_req_src cancel_req 1k

* codes, static behind 1 kOhm
vpreset0 preset0_src 0 {p0*vdd}
rpreset0 preset0_src preset0 1k
vpreset1 preset1_src 0 {p1*vdd}
rpreset1 preset1_src preset1 1k
vband0 band0_src 0 {b0*vdd}
rband0 band0_src band0 1k
vband1 band1_src 0 {b1*vdd}
rband1 band1_src band1 1k
vband2 band2_src 0 {b2*vdd}
rband2 band2_src band2 1k
vband3 band3_src 0 {b3*vdd}
rband3 band3_src band3 1k
vband4 band4_src 0 {b4*vdd}
rband4 band4_src band4 1k
vicp0 icp0_src 0 {i0*vdd}
ricp0 icp0_src icp0 1k
vicp1 icp1_src 0 {i1*vdd}
ricp1 icp1_src icp1 1k
vicp2 icp2_src 0 {i2*vdd}
ricp2 icp2_src icp2 1k
vicp3 icp3_src 0 {i3*vdd}
ricp3 icp3_src icp3 1k
vicp4 icp4_src 0 {i4*vdd}
ricp4 icp4_src icp4 1k
vicp5 icp5_src 0 {i5*vdd}
ricp5 icp5_src icp5 1k
vn0 n0_src 0 {s0*vdd}
rn0 n0_src n0 1k
vn1 n1_src 0 {s1*vdd}
rn1 n1_src n1 1k
vn2 n2_src 0 {s2*vdd}
rn2 n2_src n2 1k
vn3 n3_src 0 {s3*vdd}
rn3 n3_src n3 1k

* the PLL with the behavioural oscillator and divider, which drive no lanes
xpll clk500 cancel_req bias_en ring_en pump_en preset0 preset1
+ band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5 n0 n1 n2 n3
+ lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7
+ ref fdiv vctrl in_window above below out_high out_low cancel_on vdd 0 tyrwake_settle
+ f0={f0} vc0={vctrl0} kvco={kvco} ndiv={ratio} phase0={phase0}
+ start={div_start}

* the logic's input on in_window, as in the lock window's own bench, written as gate load. With its
* wire alone, a run at ff stopped on its edge (failure note "Settling deck at ff at the default
* charge tolerance").
Nlogic_p vdd in_window vdd vdd pmos_rvt nfin=1 $ one logic input
Nlogic_n 0 in_window 0 0 nmos_rvt nfin=1 $ one logic input

* Initial voltages. The deck has no operating point that ngspice finds, so it starts with uic.
* The filter and the canceller's pair start at the preset vctrl, and the bias and pump nodes
* from their own operating point in preset.ic, taken with the pump enabled or disabled as here.
* The pump's bias capacitors would take over 100 ns to settle from anything else.
.ic v(vdd)={vdd} v(vctrl)={vctrl0} v(xpll.xfilter.c1top)={vctrl0} v(xpll.pump_out)={vctrl0}
.include preset.ic
* phasegen starts in S2 (A and B high) with clk500 low and the reference chain at rest, so that
* S1 first opens at the third rising edge of clk500 and ref first rises at about 4.9 ns, as it did
* from zero volts before. From zero volts the flops give a first S1 of under 200 ps at 2.6 ns,
* which the two delay cells pass on as a runt ref edge that sets the detector's up for the whole
* next cycle.
.ic v(xpll.xphasegen.ckb)={vdd} v(xpll.xphasegen.a)={vdd} v(xpll.xphasegen.ay)={vdd}
+ v(xpll.xphasegen.b)={vdd} v(xpll.xphasegen.by)={vdd}
+ v(xpll.xphasegen.ad2)={vdd} v(xpll.xphasegen.ad)={vdd}
+ v(xpll.xphasegen.bd2)={vdd} v(xpll.xphasegen.bd)={vdd}
+ v(xpll.xphasegen.n1)={vdd} v(xpll.xphasegen.n3)={vdd} v(xpll.xphasegen.n4)={vdd}
+ v(xpll.s2)={vdd} v(xpll.s1b)={vdd} v(xpll.s3b)={vdd} v(xpll.s4b)={vdd} v(xpll.s1)=0
+ v(xpll.xphasegen.xpre1.inb)={vdd} v(xpll.xphasegen.xpre1.rc)={vdd} v(xpll.xphasegen.xpre1.outb)={vdd}
+ v(xpll.xphasegen.xpre2.inb)={vdd} v(xpll.xphasegen.xpre2.rc)={vdd} v(xpll.xphasegen.xpre2.outb)={vdd}
+ v(xpll.xphasegen.preb)={vdd} v(ref)=0

* charge tolerance of the step control, set by the loop and spur benches for each corner
.options chgtol=1e-14

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p $&tstop 0 $&tmax uic
wrdata loop.dat v(ref) v(fdiv) v(vctrl) v(xpll.xfilter.c1top) v(in_window) v(cancel_on) i(vdd)
echo run_complete
.endc
.end
