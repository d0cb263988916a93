tyrwake ring bench: gain, supply gain, headroom, current and start with the filter alone on vctrl
.include corner.inc
.param band=8 step=4p stop=4n
.param supply_step=0.03
.include ip/ring.sp
.include ip/bandbank.sp
.include ip/buffer.sp
.include ip/bias.sp
.include ip/tapload.sp

.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)-2*floor(band/16)}
.param b4={floor(band/16)-2*floor(band/32)}
.csparam step={step}
.csparam stop={stop}
.csparam vdd_nominal={vdd}
.csparam supply_step={supply_step}

* ring and banks, buffers and the rest on their own supplies, so each current is read alone
vring vring 0 {vdd}
vbuf vbuf 0 {vdd}
vdd vdd 0 {vdd}

* bias, the unused outputs into their consumers' diodes
vben ben_src 0 {vdd}
rben ben_src bias_en 1k
xbias bias_en ibias_pump ibias ibias_comp vdd 0 bias
Nlp ibias_pump ibias_pump 0 0 nmos_lvt nfin=2
Nlc ibias_comp ibias_comp 0 0 nmos_lvt nfin=2

* control voltage: a source behind 1 kOhm for the gain runs, the filter alone for the start run
vvc vc_src 0 {0.5*vdd}
rvc vc_src vctrl 1k
cc2 vctrl 0 {150f*cscale}
rr vctrl c1top {16k*rscale}
cc1 c1top 0 {7p*cscale}

* every run starts the ring from its stop state 100 ps in
ven en_src 0 pwl(0 0 100p 0 120p {vdd})
ren en_src ring_en 1k

* band code through source resistors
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

* ring, banks, buffers and tap loads; the divider is behind tap0's inverter, so tapload stands in for it
xring vctrl ring_en ibias p0 p1 p2 p3 p4 p5 p6 p7 vring 0 ring
xbank0 p0 band0 band1 band2 band3 band4 vring 0 bandbank
xbank1 p1 band0 band1 band2 band3 band4 vring 0 bandbank
xbank2 p2 band0 band1 band2 band3 band4 vring 0 bandbank
xbank3 p3 band0 band1 band2 band3 band4 vring 0 bandbank
xbank4 p4 band0 band1 band2 band3 band4 vring 0 bandbank
xbank5 p5 band0 band1 band2 band3 band4 vring 0 bandbank
xbank6 p6 band0 band1 band2 band3 band4 vring 0 bandbank
xbank7 p7 band0 band1 band2 band3 band4 vring 0 bandbank
xbuf0 p0 lane0 tap0 vbuf 0 buffer
xbuf1 p1 lane1 tap1 vbuf 0 buffer
xbuf2 p2 lane2 tap2 vbuf 0 buffer
xbuf3 p3 lane3 tap3 vbuf 0 buffer
xbuf4 p4 lane4 tap4 vbuf 0 buffer
xbuf5 p5 lane5 tap5 vbuf 0 buffer
xbuf6 p6 lane6 tap6 vbuf 0 buffer
xbuf7 p7 lane7 tap7 vbuf 0 buffer
xload0 tap0 vbuf 0 tapload
xload1 tap1 vbuf 0 tapload
xload2 tap2 vbuf 0 tapload
xload3 tap3 vbuf 0 tapload
xload4 tap4 vbuf 0 tapload
xload5 tap5 vbuf 0 tapload
xload6 tap6 vbuf 0 tapload
xload7 tap7 vbuf 0 tapload

.options klu
.control
let half = vdd_nominal/2
set headroom = 1

* vl, vm and vh at the nominal supply, lane0 from its 4th to its 8th rising edge
foreach tenth 3 5 7
  let level = $tenth*vdd_nominal/10
  alter vvc dc = $&level
  tran $&step $&stop
  meas tran t_first when v(lane0)=$&half rise=4 from=100p
  meas tran t_last when v(lane0)=$&half rise=8 from=100p
  let f = 4/(t_last - t_first)
  set f$tenth = "$&f"
  meas tran i_ring avg i(vring) from=$&t_first to=$&t_last
  meas tran i_buf avg i(vbuf) from=$&t_first to=$&t_last
  meas tran t_lane1 when v(lane1)=$&half rise=1 from=$&t_first
  meas tran t_fall when v(lane0)=$&half fall=1 from=$&t_first
  * drain to source of every V-to-I and rail device over the same periods
  meas tran v_w1s avg v(xring.w1s) from=$&t_first to=$&t_last
  meas tran v_n1d avg v(xring.n1d) from=$&t_first to=$&t_last
  meas tran v_nb avg v(xring.nb) from=$&t_first to=$&t_last
  meas tran v_ws avg v(xring.ws) from=$&t_first to=$&t_last
  meas tran v_vbd avg v(xring.vbd) from=$&t_first to=$&t_last
  meas tran v_cs avg v(xring.cs) from=$&t_first to=$&t_last
  meas tran v_vcd avg v(xring.vcd) from=$&t_first to=$&t_last
  meas tran v_md avg v(xring.md) from=$&t_first to=$&t_last
  meas tran v_ms avg v(xring.ms) from=$&t_first to=$&t_last
  meas tran v_smo avg v(xring.smo) from=$&t_first to=$&t_last
  meas tran v_s0 avg v(xring.s0) from=$&t_first to=$&t_last
  meas tran v_sk avg v(xring.sk) from=$&t_first to=$&t_last
  meas tran v_cmid avg v(xring.cmid) from=$&t_first to=$&t_last
  meas tran v_rail avg v(xring.rail) from=$&t_first to=$&t_last
  meas tran v_vcas avg v(xring.vcas) from=$&t_first to=$&t_last
  let across = vector(12)
  let across[0] = v_n1d - v_w1s
  let across[1] = vdd_nominal - v_nb
  let across[2] = v_vbd - v_ws
  let across[3] = vdd_nominal - v_cmid
  let across[4] = v_cmid - v_rail
  let across[5] = v_vcd - v_cs
  let across[6] = v_md - v_ms
  let across[7] = v_smo - v_vcd
  let across[8] = v_vcd - v_s0
  let across[9] = v_vcas - v_sk
  let across[10] = vdd_nominal - v_rail
  let across[11] = $headroom
  let least = vecmin(across)
  set headroom = "$&least"
  let iring = -1e6*i_ring
  set iring$tenth = "$&iring"
  let buffer = -1e3*i_buf*vdd_nominal
  set buffer$tenth = "$&buffer"
  let step01 = 1e12*(t_lane1 - t_first)
  set step01$tenth = "$&step01"
  let duty = 400*(t_fall - t_first)/(t_last - t_first)
  set duty$tenth = "$&duty"
  set rail$tenth = "$&v_rail"
end

* supply a few per cent either side of nominal at vm, every block together
let level = vdd_nominal/2
alter vvc dc = $&level
foreach sign 1 2
  let level = vdd_nominal*(1 + (2*$sign - 3)*supply_step)
  alter vring dc = $&level
  alter vbuf dc = $&level
  alter vdd dc = $&level
  alter vben dc = $&level
  tran $&step $&stop
  meas tran t_first when v(lane0)=$&half rise=4 from=100p
  meas tran t_last when v(lane0)=$&half rise=8 from=100p
  let f = 4/(t_last - t_first)
  set fs$sign = "$&f"
end
alter vring dc = $&vdd_nominal
alter vbuf dc = $&vdd_nominal
alter vdd dc = $&vdd_nominal
alter vben dc = $&vdd_nominal

* start with vctrl held only by C2, and by C1 through R; 100 MOhm sets vm at the operating point and nothing in 3 ns
alter rvc resistance = 1e8
tran $&step $&stop
meas tran v_start find v(vctrl) at=100p
meas tran v_top max v(vctrl) from=100p to=$&stop
meas tran v_bottom min v(vctrl) from=100p to=$&stop
meas tran t_start when v(lane0)=$&half rise=2 from=100p
let kick = v_top - v_start
let dip = v_start - v_bottom
let kick_mv = 1e3*kick
let dip_mv = 1e3*dip
let start_ns = 1e9*(t_start - 100p)

let f_ghz = $f5/1e9
let kvco_ghz_per_v = ($f7 - $f3)/(0.4*vdd_nominal)/1e9
let span_pct = 100*($f7 - $f3)/$f5
let ks_ghz_per_v = ($fs2 - $fs1)/(2*supply_step*vdd_nominal)/1e9
let headroom_mv = 1e3*$headroom
let iring_ua = $iring5
let rail_v = $rail5
let buffer_mw = $buffer5
let step01_ps = $step015
let duty_pct = $duty5
echo "f_ghz = $&f_ghz"
echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
echo "span_pct = $&span_pct"
echo "ks_ghz_per_v = $&ks_ghz_per_v"
echo "headroom_mv = $&headroom_mv"
echo "iring_ua = $&iring_ua"
echo "rail_v = $&rail_v"
echo "buffer_mw = $&buffer_mw"
echo "step01_ps = $&step01_ps"
echo "duty_pct = $&duty_pct"
echo "kick_mv = $&kick_mv"
echo "dip_mv = $&dip_mv"
echo "start_ns = $&start_ns"
echo run_complete
.endc
.end
