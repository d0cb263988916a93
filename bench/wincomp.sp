tyrwake wincomp bench: trip points on a slow vctrl ramp and the kick on vctrl
.include corner.inc
.include ip/wincomp.sp
.include ip/bias.sp

.param tramp=2u
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* ref at 250 MHz through an inverter
vsrc src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Ndrvp clk src vdrive vdrive pmos_lvt nfin=2
Ndrvn clk src 0 0 nmos_lvt nfin=2
Cw_clk clk 0 {cwire}

* vctrl ramp behind the filter resistor, 0.15 pF like the released control node
vramp ramp 0 pwl(0 {0.15*vdd} 20n {0.15*vdd} {tramp+20n} {0.85*vdd})
Rseries ramp vctrl 16k
Cvctrl vctrl 0 0.15p

* the same network without the comparators, to see the kick
Rcopy ramp quiet 16k
Ccopy quiet 0 0.15p

vbias vbias 0 {vdd}
xbias vbias pump ring comp vbias 0 bias
Npump pump pump 0 0 nmos_lvt nfin=2
Nring ring ring 0 0 nmos_lvt nfin=2

xwin vctrl clk vl vm vh above below out_high out_low comp vdd 0 wincomp

* logic inputs as stand-in gates
Nla 0 above 0 0 nmos_rvt nfin=1
Nlb 0 below 0 0 nmos_rvt nfin=1
Nlh 0 out_high 0 0 nmos_rvt nfin=1
Nll 0 out_low 0 0 nmos_rvt nfin=1

* settle the output latches away from their metastable point
.ic v(above)=0 v(out_high)=0 v(below)=0 v(out_low)=0

.control
tran 5p 2.04u 0 5p
let vhalf = 0.5*v(vdd)[0]

meas tran tabove when v(above)=$&vhalf rise=1
meas tran thigh when v(out_high)=$&vhalf rise=1
meas tran tbelow when v(below)=$&vhalf fall=1
meas tran tlow when v(out_low)=$&vhalf fall=1
meas tran trip_above find v(vctrl) at=tabove
meas tran trip_high find v(vctrl) at=thigh
meas tran trip_below find v(vctrl) at=tbelow
meas tran trip_low find v(vctrl) at=tlow
meas tran vh_tap avg v(vh) from=100n to=2u
meas tran vl_tap avg v(vl) from=100n to=2u
meas tran tap_high avg v(xwin.tap80) from=100n to=2u
meas tran tap_low avg v(xwin.tap20) from=100n to=2u
let kick = v(vctrl) - v(quiet)
meas tran kick_max max kick from=100n to=2.02u
meas tran kick_min min kick from=100n to=2.02u
meas tran idd avg i(vdd) from=100n to=2u

let kick_mv = 1e3*max(abs(kick_max), abs(kick_min))
let offset_above_mv = 1e3*(trip_above - vh_tap)
let offset_high_mv = 1e3*(trip_high - tap_high)
let offset_below_mv = 1e3*(trip_below - vl_tap)
let offset_low_mv = 1e3*(trip_low - tap_low)
let power_uw = -idd*v(vdd)[0]*1e6
echo "trip_above_v = $&trip_above"
echo "trip_below_v = $&trip_below"
echo "trip_high_v = $&trip_high"
echo "trip_low_v = $&trip_low"
echo "offset_above_mv = $&offset_above_mv"
echo "offset_below_mv = $&offset_below_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "kick_mv = $&kick_mv"
echo "power_uw = $&power_uw"
echo run_complete
.endc
.end
