tyrwake phasegen bench: ref, slots S1..S4, non-overlap, t_pre and cancel_on retiming
.param max_step=4p
.include corner.inc
.include ip/windelay.sp
.include ip/phasegen.sp
.include ip/pfd.sp
.include ip/lockwin.sp
.include ip/canceller.sp
.csparam step={max_step}
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* clk500 as the loop decks drive it: 20 ps edges behind 1 kOhm, run at their 4 ps largest step
vclksrc clksrc 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
rclk clksrc clk500 1k

* cancel_req from a logic output, rising and falling at times unrelated to the slots
vreqsrc reqsrc 0 pwl(0 {vdd} 13.3n {vdd} 13.32n 0 23.7n 0 23.72n {vdd})
Nsqp cancel_req reqsrc vdd vdd pmos_rvt nfin=1
Nsqn cancel_req reqsrc 0 0 nmos_rvt nfin=1

xpg clk500 cancel_req ref s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd 0 phasegen

* ref loads: pfd and lockwin, with fdiv at ref's frequency
vdivsrc divsrc 0 pulse({vdd} 0 1.3n 20p 20p 1.98n 4n)
Nsdp fdiv divsrc vdd vdd pmos_rvt nfin=2
Nsdn fdiv divsrc 0 0 nmos_rvt nfin=2
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xlw ref fdiv up dn in_window vdd 0 lockwin

* the pump's steering gates on the pfd outputs, a logic input on in_window
Nlup mid up vdd vdd pmos_slvt nfin=16
Nlupb mid upb vdd vdd pmos_slvt nfin=16
Nldn mid dn 0 0 nmos_slvt nfin=16
Nldnb mid dnb 0 0 nmos_slvt nfin=16
Nlwp window_b in_window vdd vdd pmos_rvt nfin=1
Nlwn window_b in_window 0 0 nmos_rvt nfin=1
Cl_window in_window 0 2f
Cl_window_b window_b 0 {cwire}

* the canceller as load, its plates held at mid-rail
xcanc mid mid s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd 0 canceller

.control
tran 1p 29n 0 $&step uic
let half = v(vdd)[0]/2

* one reference cycle after start-up, from the opening of S1
meas tran t1r when v(s1)=$&half td=8n rise=1
let t1rs = t1r - 30p
meas tran t1f when v(s1)=$&half td=$&t1rs fall=1
meas tran t2r when v(s2)=$&half td=$&t1rs rise=1
meas tran t2f when v(s2)=$&half td=$&t1rs fall=1
meas tran t3r when v(s3)=$&half td=$&t1rs rise=1
meas tran t3f when v(s3)=$&half td=$&t1rs fall=1
meas tran t4r when v(s4)=$&half td=$&t1rs rise=1
meas tran t4f when v(s4)=$&half td=$&t1rs fall=1
meas tran t1n when v(s1)=$&half td=$&t1rs rise=2
meas tran tref when v(ref)=$&half td=$&t1rs rise=1
meas tran tref2 when v(ref)=$&half td=$&t1rs rise=2
let w1 = t1f - t1r
let w2 = t2f - t2r
let w3 = t3f - t3r
let w4 = t4f - t4r

* gaps between the slots, true outputs and complements
let gaps = vector(4)
let gaps[0] = t2r - t1f
let gaps[1] = t3r - t2f
let gaps[2] = t4r - t3f
let gaps[3] = t1n - t4f
let t_pre_ps = (tref - t1r)*1e12
let slot1_ps = w1*1e12
let slot2_ps = w2*1e12
let slot3_ps = w3*1e12
let slot4_ps = w4*1e12
let nonoverlap_ps = vecmin(gaps)*1e12
let ref_period_ps = (tref2 - tref)*1e12
let slot_asymmetry_ps = (w2 - w4)*1e12

* the lock window's t_win and the pfd's reset near the same ref edge, and the pump's activity
* against S1: up and dn must start after S1 opens and end before it closes. fdiv is far from ref
* here, so the shorter of the two pulses is the reset alone.
meas tran tcku when v(xlw.cku)=$&half td=$&tref rise=1
let tearly = tref - 2n
meas tran tur when v(up)=$&half td=$&tearly rise=1
meas tran tdr when v(dn)=$&half td=$&tearly rise=1
meas tran tuf when v(up)=$&half td=$&tur fall=1
meas tran tdf when v(dn)=$&half td=$&tdr fall=1
let t_win_ps = (tcku - tref)*1e12
let reset_delay_ps = min(tuf - tur, tdf - tdr)*1e12
let t_pre_less_win_ps = t_pre_ps - t_win_ps
let pump_end_ps = t_pre_ps + t_win_ps + reset_delay_ps
let s1_spare_ps = slot1_ps - pump_end_ps

* complement skew of each slot at both edges
meas tran t1bf when v(s1b)=$&half td=$&t1rs fall=1
meas tran t1br when v(s1b)=$&half td=$&t1rs rise=1
meas tran t2bf when v(s2b)=$&half td=$&t1rs fall=1
meas tran t2br when v(s2b)=$&half td=$&t1rs rise=1
let skews = vector(4)
let skews[0] = abs(t1bf - t1r)
let skews[1] = abs(t1br - t1f)
let skews[2] = abs(t2bf - t2r)
let skews[3] = abs(t2br - t2f)
let slot_skew_ps = vecmax(skews)*1e12

* cancel_on rises at the opening of S2 after cancel_req rises, and falls as soon as cancel_req falls
meas tran tcon when v(cancel_on)=$&half td=13.3n rise=1
meas tran tconb when v(cancel_onb)=$&half td=13.3n fall=1
meas tran ts2on when v(s2)=$&half td=13.3n rise=1
meas tran tcoff when v(cancel_on)=$&half td=23.7n fall=1
meas tran treqoff when v(cancel_req)=$&half td=23.7n fall=1
let cancel_on_delay_ps = (tcon - ts2on)*1e12
let cancel_off_delay_ps = (tcoff - treqoff)*1e12
let cancel_skew_ps = abs(tconb - tcon)*1e12

echo "t_pre_ps = $&t_pre_ps"
echo "t_win_ps = $&t_win_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "t_pre_less_win_ps = $&t_pre_less_win_ps"
echo "pump_end_ps = $&pump_end_ps"
echo "s1_spare_ps = $&s1_spare_ps"
echo "slot1_ps = $&slot1_ps"
echo "slot2_ps = $&slot2_ps"
echo "slot3_ps = $&slot3_ps"
echo "slot4_ps = $&slot4_ps"
echo "nonoverlap_ps = $&nonoverlap_ps"
echo "slot_skew_ps = $&slot_skew_ps"
echo "ref_period_ps = $&ref_period_ps"
echo "slot_asymmetry_ps = $&slot_asymmetry_ps"
echo "cancel_on_delay_ps = $&cancel_on_delay_ps"
echo "cancel_off_delay_ps = $&cancel_off_delay_ps"
echo "cancel_skew_ps = $&cancel_skew_ps"
echo run_complete
.endc
.end
