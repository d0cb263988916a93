tyrwake bias bench: output currents, start-up from supply ramps and from shutdown, power
.include corner.inc
.include ip/bias.sp

vdd vdd 0 {vdd}

* outputs into consumer diodes
xload vdd load_pump load_ring load_comp vdd 0 bias
Ndpump load_pump load_pump 0 0 nmos_lvt nfin=2
Ndring load_ring load_ring 0 0 nmos_lvt nfin=2
Ndcomp load_comp load_comp 0 0 nmos_lvt nfin=2

* outputs held at a fixed consumer voltage
vhold hold 0 {vdd}
xfixed hold fixed_pump fixed_ring fixed_comp hold 0 bias
vfpump fixed_pump 0 {0.3*vdd}
vfring fixed_ring 0 {0.3*vdd}
vfcomp fixed_comp 0 {0.3*vdd}

* power-up ramps of 1 us and 10 ns from 0 V
vslow slow 0 pwl(0 0 10n 0 1.01u {vdd})
xslow slow slow_pump slow_ring slow_comp slow 0 bias
vislow slow_pump slow_diode 0
Nslow slow_diode slow_diode 0 0 nmos_lvt nfin=2
vfast fast 0 pwl(0 0 10n 0 20n {vdd})
xfast fast fast_pump fast_ring fast_comp fast 0 bias
vifast fast_pump fast_diode 0
Nfast fast_diode fast_diode 0 0 nmos_lvt nfin=2

* enable driven low, then high again at 1.2 us
vensrc ensrc 0 pwl(0 0 600n 0 600.02n {vdd} 1.2u {vdd} 1.20002u 0)
Nenp en ensrc sw sw pmos_rvt nfin=1
Nenn en ensrc 0 0 nmos_rvt nfin=1
vsw sw 0 {vdd}
xswitch en sw_pump sw_ring sw_comp sw 0 bias
visw sw_pump sw_diode 0
Nsw sw_diode sw_diode 0 0 nmos_lvt nfin=2

.control
op
let vsup = v(vdd)
let pump_ua = 1e6*@ndpump[ids]
let ring_ua = 1e6*@ndring[ids]
let comp_ua = 1e6*@ndcomp[ids]
let power_uw = -1e6*i(vdd)*vsup
let pump_030 = 1e6*i(vfpump)
let ring_030 = 1e6*i(vfring)
let comp_030 = 1e6*i(vfcomp)
echo "ibias_pump_ua = $&pump_ua"
echo "ibias_ring_ua = $&ring_ua"
echo "ibias_comp_ua = $&comp_ua"
echo "ibias_pump_030_ua = $&pump_030"
echo "ibias_ring_030_ua = $&ring_030"
echo "ibias_comp_030_ua = $&comp_030"
echo "power_uw = $&power_uw"
alter vfpump dc = $&vsup*0.5
alter vfring dc = $&vsup*0.5
alter vfcomp dc = $&vsup*0.5
op
let pump_050 = 1e6*i(vfpump)
let ring_050 = 1e6*i(vfring)
let comp_050 = 1e6*i(vfcomp)
echo "ibias_pump_050_ua = $&pump_050"
echo "ibias_ring_050_ua = $&ring_050"
echo "ibias_comp_050_ua = $&comp_050"

tran 10p 1.5u 0 10p
let islow = i(vislow)
let ifast = i(vifast)
let isw = i(visw)
meas tran slow_final avg islow from=1.4u to=1.5u
meas tran fast_final avg ifast from=1.4u to=1.5u
meas tran sw_final avg isw from=1.4u to=1.5u
meas tran sw_off avg isw from=1.1u to=1.2u
let slow_90 = 0.9*slow_final
let fast_90 = 0.9*fast_final
let sw_90 = 0.9*sw_final
meas tran tslow when islow=$&slow_90 rise=1
meas tran tfast when ifast=$&fast_90 rise=1
meas tran tsw when isw=$&sw_90 rise=1 from=1.2u
let startup_1us_ns = 1e9*(tslow - 10n)
let startup_10ns_ns = 1e9*(tfast - 10n)
let restart_ns = 1e9*(tsw - 1.2u)
let off_na = 1e9*sw_off
echo "startup_1us_ns = $&startup_1us_ns"
echo "startup_10ns_ns = $&startup_10ns_ns"
echo "restart_ns = $&restart_ns"
echo "ibias_off_na = $&off_na"
echo run_complete
.endc
.end
