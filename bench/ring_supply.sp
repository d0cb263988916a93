tyrwake ring supply bench: frequency and the rail's feeds at one supply and one vctrl
.include corner.inc
.param band=8 supply={vdd} vctrl={0.5*vdd} step=4p stop=4n
.include ip/bias.sp
.include ip/ring_terms.sp
.include ip/bandbank.sp
.include ip/buffer.sp
.include ip/tapload.sp

.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}
.param b4={floor(band/16)-2*floor(band/32)}
.csparam step={step}
.csparam stop={stop}
.csparam half={supply/2}

* every block on the one supply
vdd vdd 0 {supply}
vben ben_src 0 {supply}
rben ben_src bias_en 1k
xbias bias_en ibias_pump ibias ibias_comp vdd 0 bias
Nlp ibias_pump ibias_pump 0 0 nmos_lvt nfin=2 $ pump input stand-in
Nlc ibias_comp ibias_comp 0 0 nmos_lvt nfin=2 $ comparator input stand-in

* control voltage behind 1 kOhm and C2, as the ring bench's gain runs
vvc vc_src 0 {vctrl}
rvc vc_src vctrl 1k
cc2 vctrl 0 {150f*cscale}

* the ring starts from its stop state 100 ps in
ven en_src 0 pwl(0 0 100p 0 120p {supply})
ren en_src ring_en 1k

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

* ring with its meters, banks, buffers and tap loads
xring vctrl ring_en ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring_terms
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

.options klu
.control
save v(lane0) i(v.xring.vfixed) i(v.xring.vcontrol) i(v.xring.vwidlar)
tran $&step $&stop

* lane0 from its 4th to its 8th rising edge, as the ring bench
meas tran t_first when v(lane0)=$&half rise=4 from=100p
meas tran t_last when v(lane0)=$&half rise=8 from=100p
meas tran i_fixed avg i(v.xring.vfixed) from=$&t_first to=$&t_last
meas tran i_control avg i(v.xring.vcontrol) from=$&t_first to=$&t_last
meas tran i_widlar avg i(v.xring.vwidlar) from=$&t_first to=$&t_last
let f_hz = 4/(t_last - t_first)
let t_end = time[length(time) - 1]
echo "f_hz = $&f_hz"
echo "i_fixed = $&i_fixed"
echo "i_control = $&i_control"
echo "i_widlar = $&i_widlar"
echo "t_end = $&t_end"
echo run_complete
.endc
.end
