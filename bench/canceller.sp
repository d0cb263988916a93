tyrwake canceller bench: g_c, charge for balanced pulses, and vctrl's 250 MHz fundamental by source
.param glitch_width=80p
.param s4_delay=0
.param dn_trim=0
.param fund_start=19.9n
.param fund_cycles=8
* a --param of the bench runner lands in corner.inc and overrides the defaults above
.include corner.inc
.include ip/canceller.sp
.include ip/pump.sp
.include ip/filter.sp
.csparam vsup={vdd}
.csparam cs={cscale}
.csparam cw={cwire}
.csparam t_fund={fund_start}
.csparam n_fund={fund_cycles}
.csparam glitch={glitch_width}
.csparam trim={dn_trim}
vdd vdd 0 {vdd}

* 10 uA bias stand-in, a pMOS mirror as in the bias block
Rbias bref 0 {25k}
Nbref bref bref vdd vdd pmos_rvt nfin=2
Nbout ibias bref vdd vdd pmos_rvt nfin=2

* S1..S4 at 250 MHz, 1 ns slots with 50 ps between them, each through two inverters
vs1src s1src 0 pulse(0 {vdd} 25p 20p 20p 930p 4n)
vs2src s2src 0 pulse(0 {vdd} 1.025n 20p 20p 930p 4n)
vs3src s3src 0 pulse(0 {vdd} 2.025n 20p 20p 930p 4n)
vs4src s4src 0 pulse(0 {vdd} {3.025n + s4_delay} 20p 20p {930p - s4_delay} 4n)
Ns1bp s1b s1src vdd vdd pmos_rvt nfin=2
Ns1bn s1b s1src 0 0 nmos_rvt nfin=2
Ns1p s1 s1b vdd vdd pmos_rvt nfin=2
Ns1n s1 s1b 0 0 nmos_rvt nfin=2
Ns2bp s2b s2src vdd vdd pmos_rvt nfin=2
Ns2bn s2b s2src 0 0 nmos_rvt nfin=2
Ns2p s2 s2b vdd vdd pmos_rvt nfin=2
Ns2n s2 s2b 0 0 nmos_rvt nfin=2
Ns3bp s3b s3src vdd vdd pmos_rvt nfin=2
Ns3bn s3b s3src 0 0 nmos_rvt nfin=2
Ns3p s3 s3b vdd vdd pmos_rvt nfin=2
Ns3n s3 s3b 0 0 nmos_rvt nfin=2
Ns4bp s4b s4src vdd vdd pmos_rvt nfin=2
Ns4bn s4b s4src 0 0 nmos_rvt nfin=2
Ns4p s4 s4b vdd vdd pmos_rvt nfin=2
Ns4n s4 s4b 0 0 nmos_rvt nfin=2
Cw_s1 s1 0 {cwire}
Cw_s1b s1b 0 {cwire}
Cw_s2 s2 0 {cwire}
Cw_s2b s2b 0 {cwire}
Cw_s3 s3 0 {cwire}
Cw_s3b s3b 0 {cwire}
Cw_s4 s4 0 {cwire}
Cw_s4b s4b 0 {cwire}

* up and dn, idle until a run sets a pulse, each through two inverters
vupsrc upsrc 0 pulse(0 0 12.25n 20p 20p 300p 1u)
vdnsrc dnsrc 0 pulse(0 0 12.25n 20p 20p 300p 1u)
Nupbp upb upsrc vdd vdd pmos_rvt nfin=2
Nupbn upb upsrc 0 0 nmos_rvt nfin=2
Nupp up upb vdd vdd pmos_rvt nfin=2
Nupn up upb 0 0 nmos_rvt nfin=2
Ndnbp dnb dnsrc vdd vdd pmos_rvt nfin=2
Ndnbn dnb dnsrc 0 0 nmos_rvt nfin=2
Ndnp dn dnb vdd vdd pmos_rvt nfin=2
Ndnn dn dnb 0 0 nmos_rvt nfin=2

* static controls through 1 kOhm: code 28, pump on; the canceller mode is set by each run and
* changes at the start of the first S2, as phasegen would, so every operating point is in bypass
vhi hi 0 {vdd}
vlo lo 0 0
Rc0 lo icp0 1k
Rc1 lo icp1 1k
Rc2 hi icp2 1k
Rc3 hi icp3 1k
Rc4 hi icp4 1k
Rc5 lo icp5 1k
Ren hi pump_en 1k
vcan can 0 pwl(0 0 1.025n 0 1.045n 0)
vcanb canb 0 pwl(0 {vdd} 1.025n {vdd} 1.045n {vdd})
Rcan can cancel_on 1k
Rcanb canb cancel_onb 1k
Rpre0 lo preset0 1k
Rpre1 lo preset1 1k

* ladder stand-in for the preset taps
Rl1 vdd t80 200
Rl2 t80 vh 100
Rl3 vh vm 200
Rl4 vm vl 200
Rl5 vl t20 100
Rl6 t20 0 200

xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en pump_out ibias vdd 0 pump
xcanceller pump_out vctrl s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd 0 canceller
xfilter vctrl preset0 preset1 vl vm vh vdd 0 filter

* A 10 GOhm shunt on every node lets the operating point converge at ff (-40 C), where the
* pump's and the filter's off devices leave nodes with almost no conductance. It leaks
* at most 74 pA, 3 uV on a 50 fF plate in 2 ns. At 1 TOhm the operating point failed for
* some runs at ff and for every run at slow and cold.
.option rshunt=1e10
.ic v(vctrl)={vdd/2} v(xfilter.c1top)={vdd/2} v(pump_out)={vdd/2}

.control
set noaskquit
let c1 = 7p*cs
let vdd_v = vsup
let period = 4e-9
let omega = 2*pi/period
let t0 = t_fund
let t1 = t_fund + n_fund*period

* runs: canceller mode (0 bypass, 1 on) and pump drive (0 idle, 1 one 300 ps up pulse,
* 2 balanced up and dn pulses in S1 of every cycle)
let modes = 0*vector(6)
let drives = 0*vector(6)
let modes[2] = 1
let modes[3] = 1
let modes[5] = 1
let drives[1] = 1
let drives[3] = 1
let drives[4] = 2
let drives[5] = 2
let charges = 0*vector(6)
let shifts = 0*vector(6)
let cos_parts = 0*vector(6)
let sin_parts = 0*vector(6)
let cos2_parts = 0*vector(6)
let sin2_parts = 0*vector(6)
let ripples = 0*vector(6)

let run = 0
while run < 6
  let mode = modes[run]
  let drive = drives[run]
  let can_v = mode*vdd_v
  let canb_v = (1 - mode)*vdd_v
  alter @vcan[pwl] = [ 0 0 1.025e-9 0 1.045e-9 $&can_v ]
  alter @vcanb[pwl] = [ 0 $&vdd_v 1.025e-9 $&vdd_v 1.045e-9 $&canb_v ]
  let up_v = 0
  let dn_v = 0
  let width = 300e-12
  let repeat = 1e-6
  if drive > 0
    let up_v = vdd_v
  end
  if drive = 2
    let dn_v = vdd_v
    let width = glitch
    let repeat = period
  end
  alter @vupsrc[pulse] = [ 0 $&up_v 12.25e-9 20e-12 20e-12 $&width $&repeat ]
  let dn_width = width - trim*(drive = 2)
  alter @vdnsrc[pulse] = [ 0 $&dn_v 12.25e-9 20e-12 20e-12 $&dn_width $&repeat ]
  tran 5p 52n 0 5p

  * filter charge from the end of S4 in cycle 2 to the end of S4 in cycle 12; with the
  * canceller on, A and C (25 fF each) hold charge that is not yet the filter's, so only
  * B (100 fF) counts
  meas tran v1a find v(xfilter.c1top) at=11.9n
  meas tran v1b find v(xfilter.c1top) at=51.9n
  meas tran vca find v(vctrl) at=11.9n
  meas tran vcb find v(vctrl) at=51.9n
  let cv = (150f - 50f*mode)*cs + 2*cw
  let charge = c1*(v1b - v1a) + cv*(vcb - vca)
  let shift = vcb - vca
  meas tran ripple_high max v(vctrl) from=$&t0 to=$&t1
  meas tran ripple_low min v(vctrl) from=$&t0 to=$&t1
  let ripple = ripple_high - ripple_low
  set keep_charge = "$&charge"
  set keep_shift = "$&shift"
  set keep_ripple = "$&ripple"

  * 250 MHz fundamental over whole cycles after a straight-line fit is taken out
  linearize v(vctrl)
  let t = time
  let inside = (t ge t0) * (t lt t1)
  let share = mean(inside)
  let tm = mean(t*inside)/share
  let vm = mean(v(vctrl)*inside)/share
  let slope = mean((t - tm)*(v(vctrl) - vm)*inside)/mean((t - tm)*(t - tm)*inside)
  let rest = (v(vctrl) - vm - slope*(t - tm))*inside
  let cos_part = 2*mean(rest*cos(omega*t))/share
  let sin_part = 2*mean(rest*sin(omega*t))/share
  let cos2_part = 2*mean(rest*cos(2*omega*t))/share
  let sin2_part = 2*mean(rest*sin(2*omega*t))/share

  set keep_cos = "$&cos_part"
  set keep_sin = "$&sin_part"
  set keep_cos2 = "$&cos2_part"
  set keep_sin2 = "$&sin2_part"
  setplot const
  let charges[run] = $keep_charge
  let shifts[run] = $keep_shift
  let cos_parts[run] = $keep_cos
  let sin_parts[run] = $keep_sin
  let cos2_parts[run] = $keep_cos2
  let sin2_parts[run] = $keep_sin2
  let ripples[run] = $keep_ripple
  destroy all
  let run = run + 1
end

* known charge, on against bypass
let q_bypass_fc = (charges[1] - charges[0])*1e15
let q_on_fc = (charges[3] - charges[2])*1e15
let g_c = q_on_fc/q_bypass_fc
echo "q_bypass_fc = $&q_bypass_fc"
echo "q_on_fc = $&q_on_fc"
echo "g_c = $&g_c"

* balanced pulses: the filter charge and vctrl shift they leave over ten cycles
let zero_charge_bypass_fc = (charges[4] - charges[0])*1e15
let zero_charge_on_fc = (charges[5] - charges[2])*1e15
let zero_charge_bypass_mv = (shifts[4] - shifts[0])*1e3
let zero_charge_on_mv = (shifts[5] - shifts[2])*1e3
echo "zero_charge_bypass_fc = $&zero_charge_bypass_fc"
echo "zero_charge_on_fc = $&zero_charge_on_fc"
echo "zero_charge_bypass_mv = $&zero_charge_bypass_mv"
echo "zero_charge_on_mv = $&zero_charge_on_mv"

* fundamental by source: the pump's glitch straight into the filter (bypass), the switches
* alone with the pump idle (on), and what the pump's pulses add through the hold and
* hand-over (on); then the totals with balanced pulses
let glitch_bypass_mv = 1e3*sqrt((cos_parts[4] - cos_parts[0])^2 + (sin_parts[4] - sin_parts[0])^2)
let switches_on_mv = 1e3*sqrt((cos_parts[2] - cos_parts[0])^2 + (sin_parts[2] - sin_parts[0])^2)
let handover_on_mv = 1e3*sqrt((cos_parts[5] - cos_parts[2])^2 + (sin_parts[5] - sin_parts[2])^2)
let fund_bypass_mv = 1e3*sqrt(cos_parts[4]^2 + sin_parts[4]^2)
let fund_on_mv = 1e3*sqrt(cos_parts[5]^2 + sin_parts[5]^2)
let cancel_gain_db = db(fund_bypass_mv/fund_on_mv)
let ripple_bypass_mv = ripples[4]*1e3
let ripple_on_mv = ripples[5]*1e3
echo "glitch_bypass_mv = $&glitch_bypass_mv"
echo "switches_on_mv = $&switches_on_mv"
echo "handover_on_mv = $&handover_on_mv"
echo "fund_bypass_mv = $&fund_bypass_mv"
echo "fund_on_mv = $&fund_on_mv"
echo "cancel_gain_db = $&cancel_gain_db"
echo "ripple_bypass_mv = $&ripple_bypass_mv"
echo "ripple_on_mv = $&ripple_on_mv"

* the same sources at 500 MHz, where the two hand-overs and the two vctrl switches land
let switches_on2_mv = 1e3*sqrt((cos2_parts[2] - cos2_parts[0])^2 + (sin2_parts[2] - sin2_parts[0])^2)
let handover_on2_mv = 1e3*sqrt((cos2_parts[5] - cos2_parts[2])^2 + (sin2_parts[5] - sin2_parts[2])^2)
let fund2_bypass_mv = 1e3*sqrt(cos2_parts[4]^2 + sin2_parts[4]^2)
let fund2_on_mv = 1e3*sqrt(cos2_parts[5]^2 + sin2_parts[5]^2)
echo "switches_on2_mv = $&switches_on2_mv"
echo "handover_on2_mv = $&handover_on2_mv"
echo "fund2_bypass_mv = $&fund2_bypass_mv"
echo "fund2_on_mv = $&fund2_on_mv"
echo run_complete
.endc
.end
