tyrwake vcodiv check, frequency and edges against the formula
.include corner.inc
.include vcodiv.sp

Vdd vdd 0 {vdd+0.01}
Vctrl vctrl 0 0.45
Xosc vctrl fdiv vdd 0 vcodiv f0=5e9 vc0=0.35 kvco=1e9 ks=8e9 ndiv=20 phase0=0.25
.options reltol=1e-4 chgtol=1e-18

.control
tran 1p 200n 0 25p
meas tran first when v(fdiv)=0.355 rise=2
meas tran last when v(fdiv)=0.355 rise=42
meas tran low when v(fdiv)=0.142 rise=2
meas tran high when v(fdiv)=0.568 rise=2
let fdiv_mhz = 40/(last-first)/1e6
let expected_mhz = (5e9+1e9*0.1+8e9*0.01)/20/1e6
let edge_ps = (high-low)*1e12
echo "fdiv_mhz = $&fdiv_mhz"
echo "expected_mhz = $&expected_mhz"
echo "edge_ps = $&edge_ps"
echo run_complete
.endc
.end
