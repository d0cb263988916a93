tyrwake oscillator bench: bias, ring, band banks, buffers and tap loads
.include corner.inc
.param band=16 vctrl=0.35 stop=1.6n supply={vdd}
.param skip=1 periods=3 step=4p
.include ip/bias.sp
.include ip/ring.sp
.include ip/bandbank.sp
.include ip/buffer.sp
.include ip/tapload.sp

.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}
.param b4={floor(band/16)-2*floor(band/32)}
.csparam stop={stop}
.csparam step={step}
.csparam first={skip+1}
.csparam last={skip+1+periods}
.csparam periods={periods}
.csparam half={supply/2}

* supply and bias
vdd vdd 0 {supply}
vben ben_src 0 {supply}
rben ben_src bias_en 1k
xbias bias_en ibias_pump ibias_ring ibias_comp vdd 0 bias
Nlp ibias_pump ibias_pump 0 0 nmos_lvt nfin=2
Nlc ibias_comp ibias_comp 0 0 nmos_lvt nfin=2

* control voltage behind the filter's series resistor and C2
vvc vctrl_src 0 {vctrl}
rvc vctrl_src vctrl {16k*rscale}
cvc vctrl 0 {150f*cscale}

* running from a snapshot: the operating point holds the phases, so the bias and rail start settled
ven en_src 0 {supply}
ren en_src ring_en 1k
.ic v(p0)={0.55*supply} v(p1)={0.55*supply} v(p2)={0.55*supply} v(p3)={0.55*supply}
.ic v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0

* band code
vb0 b0_src 0 {b0*supply}
rb0 b0_src band0 1k
vb1 b1_src 0 {b1*supply}
rb1 b1_src band1 1k
vb2 b2_src 0 {b2*supply}
rb2 b2_src band2 1k
vb3 b3_src 0 {b3*supply}
rb3 b3_src band3 1k
vb4 b4_src 0 {b4*supply}
rb4 b4_src band4 1k

* oscillator, banks, buffers and the divider's load on every tap
xring vctrl ring_en ibias_ring p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
xbank0 p0 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank1 p1 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank2 p2 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank3 p3 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank4 p4 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank5 p5 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank6 p6 band0 band1 band2 band3 band4 vdd 0 bandbank
xbank7 p7 band0 band1 band2 band3 band4 vdd 0 bandbank
xbuf0 p0 lane0 tap0 vdd 0 buffer
xbuf1 p1 lane1 tap1 vdd 0 buffer
xbuf2 p2 lane2 tap2 vdd 0 buffer
xbuf3 p3 lane3 tap3 vdd 0 buffer
xbuf4 p4 lane4 tap4 vdd 0 buffer
xbuf5 p5 lane5 tap5 vdd 0 buffer
xbuf6 p6 lane6 tap6 vdd 0 buffer
xbuf7 p7 lane7 tap7 vdd 0 buffer
xload0 tap0 vdd 0 tapload
xload1 tap1 vdd 0 tapload
xload2 tap2 vdd 0 tapload
xload3 tap3 vdd 0 tapload
xload4 tap4 vdd 0 tapload
xload5 tap5 vdd 0 tapload
xload6 tap6 vdd 0 tapload
xload7 tap7 vdd 0 tapload

* KLU failed the operating point of band 0 at vh at ff once the ring's parallel devices were m lines
* (trouble with node bias_en), as it did in the noise decks, so the default solver serves here
.options reltol=2e-3
.control
save v(lane0)
tran $&step $&stop
meas tran t_first when v(lane0)=$&half rise=$&first
meas tran t_last when v(lane0)=$&half rise=$&last
let f_ghz = periods/(t_last - t_first)/1e9
echo "f_ghz = $&f_ghz"
echo run_complete
.endc
.end
