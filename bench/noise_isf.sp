tyrwake noise bench: ring oscillator with charge kicks into one node, for its impulse sensitivity
.include corner.inc
.param band=16 vctrl=0.35 stop=20n step=1p
.include ip/bias.sp
.include ip/ring_probe.sp
.include ip/bandbank.sp
.include ip/buffer.sp
.include ip/tapload.sp

.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}
.param b4={floor(band/16)-2*floor(band/32)}
.csparam stop={stop}
.csparam step={step}

* supply and bias
vdd vdd 0 {vdd}
vben ben_src 0 {vdd}
rben ben_src bias_en 1k
xbias bias_en ibias_pump ibias_ring ibias_comp vdd 0 bias
Nlp ibias_pump ibias_pump 0 0 nmos_lvt nfin=2 $ pump input stand-in
Nlc ibias_comp ibias_comp 0 0 nmos_lvt nfin=2 $ comparator input stand-in

* control voltage behind the filter's series resistor and C2
vvc vctrl_src 0 {vctrl}
rvc vctrl_src vctrl {16k*rscale}
cvc vctrl 0 {150f*cscale}

* started from a snapshot, as the oscillator bench
ven en_src 0 {vdd}
ren en_src ring_en 1k
.ic v(p0)={0.55*vdd} v(p1)={0.55*vdd} v(p2)={0.55*vdd} v(p3)={0.55*vdd}
.ic v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0

* band code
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

* oscillator with its rail brought out, banks, buffers and tap loads
xring vctrl ring_en ibias_ring p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 rail ring_probe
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

* the kicks: a triangular current pulse into the kicked node at each kick time; the unkicked
* run has the same pulses at zero height, so both runs keep the same breakpoints
.include kick.inc

* KLU at this reltol fails the initial time point once the ring's parallel devices are m lines
* (trouble with node bias_en), while the default solver runs the same deck in half the CPU that
* the unmerged ring took on KLU, so the default solver is kept here
.options reltol=1e-4
.control
set wr_singlescale
save v(lane0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(rail)
tran $&step $&stop
wrdata isf.txt v(lane0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(rail)
echo run_complete
.endc
.end
