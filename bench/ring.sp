tyrwake ring bench: ring, eight band banks, eight buffers and their tap loads
.include corner.inc
.include ip/ring.sp
.include ip/bandbank.sp
.include ip/buffer.sp
.include ip/divider.sp
.include ip/bias.sp
.include ip/tapload.sp

.param vc={0.5*vdd} band=16
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}
.param b4={floor(band/16)-2*floor(band/32)}

* supplies, buffers on their own source for the power split
vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}

* control voltage, enable and band code through source resistors
vvc vc_src 0 {vc}
rvc vc_src vctrl 1k
ven en_src 0 {vdd}
ren en_src ring_en 1k
vb0 b0_src 0 {b0*vdd}
rb0 b0_src band0 1k
vb1 b1_src 0 {b1*vdd}
rb1 b1_src band1 1k
vb2 b2_src 0 {b2*vdd}
rb2 b2_src band2 1k
vb3 b3_src 0 {b3*vdd}
rb3 b3_src band3 1k
vb4 b4_src 0 {b4*vdd}
rb4 b4_src band4 1k

* bias, the unused outputs into diode loads
vben ben_src 0 {vdd}
rben ben_src bias_en 1k
xbias bias_en ibias_pump ibias ibias_comp vdd 0 bias
Nlp ibias_pump ibias_pump 0 0 nmos_rvt nfin=2
Nlc ibias_comp ibias_comp 0 0 nmos_rvt nfin=2

* oscillator
xring vctrl ring_en ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
xbank0 p0 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank1 p1 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank2 p2 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank3 p3 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank4 p4 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank5 p5 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank6 p6 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank7 p7 band0 band1 band2 band3 band4 vdd 0 bandbank

* buffers, divider on tap0 at N = 20
xbuf0 p0 lane0 tap0 vddbuf 0 buffer
xbuf1 p1 lane1 tap1 vddbuf 0 buffer
xbuf2 p2 lane2 tap2 vddbuf 0 buffer
xbuf3 p3 lane3 tap3 vddbuf 0 buffer
xbuf4 p4 lane4 tap4 vddbuf 0 buffer
xbuf5 p5 lane5 tap5 vddbuf 0 buffer
xbuf6 p6 lane6 tap6 vddbuf 0 buffer
xbuf7 p7 lane7 tap7 vddbuf 0 buffer
vn2 n2_src 0 {vdd}
rn2 n2_src n2 1k
xdivider tap0 0 0 n2 0 fdiv vdd 0 divider

* tap loads on the other seven
xtl1 tap1 vdd 0 tapload
xtl2 tap2 vdd 0 tapload
xtl3 tap3 vdd 0 tapload
xtl4 tap4 vdd 0 tapload
xtl5 tap5 vdd 0 tapload
xtl6 tap6 vdd 0 tapload
xtl7 tap7 vdd 0 tapload

* start from a snapshot of the running ring
* No operating point is found with the divider in the deck, so every tran starts with uic from these values.
.ic v(p0)=0.5 v(p1)=0.5 v(p2)=0.5 v(p3)=0.5 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0

.control
let half = @vdd[dc]/2
let base_vc = @vvc[dc]
let base_vdd = @vdd[dc]

* base point
tran 1p 3n 0 1p uic
meas tran ta when v(lane0)=half rise=3
meas tran tb when v(lane0)=half rise=8
meas tran iring avg i(vdd) from=1.5n to=3n
meas tran ibuf avg i(vddbuf) from=1.5n to=3n
meas tran tp0 when v(lane0)=half rise=8
meas tran tp1 when v(lane1)=half rise=8
let f0 = 5/(tb-ta)
* ring_mw counts everything on vdd: ring, banks, bias, divider and tap loads
let ring_mw = -iring*base_vdd*1e3
let buffer_mw = -ibuf*base_vdd*1e3
let pwr = ring_mw + buffer_mw
let step01 = (tp1-tp0)*1e12
echo "pwr_mw = $&pwr"
echo "ring_mw = $&ring_mw"
echo "buffer_mw = $&buffer_mw"
echo "step01_ps = $&step01"
let f_ghz = f0/1e9
echo "f_ghz = $&f_ghz"
set base_f = $&f0

* control voltage 10 mV up
let vc_up = base_vc + 0.01
alter vvc dc = $&vc_up
tran 1p 3n 0 1p uic
meas tran ta when v(lane0)=half rise=3
meas tran tb when v(lane0)=half rise=8
let kvco = (5/(tb-ta) - $base_f)/0.01/1e9
echo "kvco_ghz_per_v = $&kvco"
alter vvc dc = $&base_vc

* supply 10 mV up, ring and buffers together
let vdd_up = base_vdd + 0.01
alter vdd dc = $&vdd_up
alter vddbuf dc = $&vdd_up
tran 1p 3n 0 1p uic
meas tran ta when v(lane0)=half rise=3
meas tran tb when v(lane0)=half rise=8
let ks = (5/(tb-ta) - $base_f)/0.01/1e9
echo "ks_ghz_per_v = $&ks"
echo run_complete
.endc
.end
