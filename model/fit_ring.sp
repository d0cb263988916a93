tyrwake model fit: ring, band banks, buffers and tap loads through a sequence of bands and control voltages
.param tstop=6n tmax=4p trun=25 chgtol=1e-14
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam trun={trun}
.csparam chgtol={chgtol}
.include corner.inc
.include cells.sp

* supply, control voltage and band code, each a sequence from points.inc
.include points.inc
rvc vc_src vctrl 1k
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k
rb3 b3_src band3 1k
rb4 b4_src band4 1k

* enables: the ring starts from its stopped state after 20 ps
vbe be_src 0 {vdd}
rbe be_src bias_en 1k
ven en_src 0 pwl(0 0 20p 0 40p {vdd})
ren en_src ring_en 1k

* bias, the unused outputs into diode loads
xbias bias_en ibias_pump ibias_ring ibias_comp vdd 0 bias
Nlp ibias_pump ibias_pump 0 0 nmos_rvt nfin=2 $ pump input stand-in
Nlc ibias_comp ibias_comp 0 0 nmos_rvt nfin=2 $ comparator input stand-in

* oscillator, banks, buffers and the divider's tap load on every tap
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

* KLU halves the run time here; no .noise is run in this deck
.options klu

.control
option temp=$&trun chgtol=$&chgtol
save v(lane0)
tran $&tmax $&tstop 0 $&tmax
wrdata ring.txt v(lane0)
echo run_complete
.endc
.end
