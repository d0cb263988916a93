tyrwake PLL preset, operating point of bias, detector, pump, canceller, filter and comparators for the loop decks' initial voltages
.include corner.inc
.include ip/bias.sp
.include ip/pump.sp
.include ip/canceller.sp
.include ip/filter.sp
.include ip/wincomp.sp
.include ip/pfd.sp

* run settings, set by the loop and spur benches
.param icp=28
.param vctrl0=0.35
.param pump_on=1
.param op_temp=25
.csparam op_temp={op_temp}

* code bits
.param i0={icp-2*floor(icp/2)}
.param i1={floor(icp/2)-2*floor(icp/4)}
.param i2={floor(icp/4)-2*floor(icp/8)}
.param i3={floor(icp/8)-2*floor(icp/16)}
.param i4={floor(icp/16)-2*floor(icp/32)}
.param i5={floor(icp/32)-2*floor(icp/64)}

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias with the ring's input diode as its load
xbias en ibias_pump ibias_ring ibias_comp vdd 0 bias
nring ibias_ring ibias_ring 0 0 nmos_rvt nfin=40 $ ring's input diode
rring vdd ibias_ring {9k*rscale} $ and its own feed

* canceller in bypass, filter released and comparators in their reset phase, on the preset vctrl
vvctrl vctrl 0 {vctrl0}
vpreset preset 0 0
vref ref 0 0
vslot slot 0 0
vslotb slotb 0 {vdd}
xcanceller out vctrl slot slotb slot slotb slot slotb slot slotb slot slotb vdd 0 canceller
xfilter vctrl preset preset vl vm vh vdd 0 filter
xwincomp vctrl ref preset preset vl vm vh above below out_high out_low ibias_comp vdd 0 wincomp

* pump idle, enabled or disabled, with its output held at the preset vctrl. The detector
* sits at rest with both inputs low, so that the loop decks start it cleared: from
* uic its latches can come up with up set, which pumps for a whole first cycle.
vfdiv fdiv 0 0
xpfd ref fdiv up upb dn dnb vdd 0 pfd
vpump pump_en 0 {pump_on*vdd}
vout out 0 {vctrl0}
vicp0 icp0 0 {i0*vdd}
vicp1 icp1 0 {i1*vdd}
vicp2 icp2 0 {i2*vdd}
vicp3 icp3 0 {i3*vdd}
vicp4 icp4 0 {i4*vdd}
vicp5 icp5 0 {i5*vdd}
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en out ibias_pump vdd 0 pump

.control
* The operating point is taken at op_temp. Below about -20 C ngspice's first Newton steps on
* this deck give NaN in the device model, so cold corners take their point at 25 C, and the loop
* and spur benches settle it in a transient of this deck at the corner's own temperature.
option temp=$&op_temp
op
print all
echo run_complete
.endc
.end
