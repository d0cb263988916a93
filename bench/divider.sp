tyrwake divider bench: ratio, delay and supply current at 3 and 9 GHz
.include corner.inc
.include ip/divider.sp
.include ip/buffer.sp
.include ip/pfd.sp

.param fin=3e9 b0=0 b1=0 b2=0 b3=0

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* clock through an inverter into the phase buffer, whose tap drives the divider
vsrc src 0 pulse(0 {vdd} 0 20p 20p {0.5/fin-20p} {1/fin})
Ndrvp phase src vdrive vdrive pmos_lvt nfin=2
Ndrvn phase src 0 0 nmos_lvt nfin=2
Cw_phase phase 0 {cwire}
xbuf phase lane in vdrive 0 buffer

vp0 p0 0 {b0*vdd}
vp1 p1 0 {b1*vdd}
vp2 p2 0 {b2*vdd}
vp3 p3 0 {b3*vdd}

xdiv in p0 p1 p2 p3 fdiv vdd 0 divider

* loads: the pfd, and an inverter standing in for the lockwin input
xpfd 0 fdiv up upb dn dnb vdrive 0 pfd
Nldp l1 fdiv vdrive vdrive pmos_rvt nfin=1
Nldn l1 fdiv 0 0 nmos_rvt nfin=1
Cw_l1 l1 0 {cwire}

.control
* cases: ratio 16 and 20 at 3 and 9 GHz, then 31 at 3 GHz
foreach case 1 2 3 4 5
  if $case = 1
    alterparam fin=3e9
    let count = 16
    set ratio_name = "ratio_16_3ghz"
    set delay_name = "delay_16_3ghz_ps"
    set idd_name = "idd_16_3ghz_ua"
  end
  if $case = 2
    alterparam fin=9e9
    set ratio_name = "ratio_16_9ghz"
    set delay_name = "delay_16_9ghz_ps"
    set idd_name = "idd_16_9ghz_ua"
  end
  if $case = 3
    alterparam fin=3e9
    alterparam b2=1
    let count = 20
    set ratio_name = "ratio_20_3ghz"
    set delay_name = "delay_20_3ghz_ps"
    set idd_name = "idd_20_3ghz_ua"
  end
  if $case = 4
    alterparam fin=9e9
    set ratio_name = "ratio_20_9ghz"
    set delay_name = "delay_20_9ghz_ps"
    set idd_name = "idd_20_9ghz_ua"
  end
  if $case = 5
    alterparam fin=3e9
    alterparam b0=1
    alterparam b1=1
    alterparam b3=1
    let count = 31
    set ratio_name = "ratio_31_3ghz"
    set delay_name = "delay_31_3ghz_ps"
    set idd_name = "idd_31_3ghz_ua"
  end
  reset

  let period = @vsrc[pulse][6]
  let tstop = (4*count + 10)*period
  let tstep = period/100
  * start from rest, since the operating point of the flip-flop loops does not converge
  tran $&tstep $&tstop 0 $&tstep uic

  * two whole output periods after the start-up edge
  let vhalf = 0.5*v(vdd)[0]
  meas tran tfirst when v(fdiv)=$&vhalf rise=2
  meas tran tlast when v(fdiv)=$&vhalf rise=4
  meas tran idd avg i(vdd) from=tfirst to=tlast
  meas tran tin when v(in)=$&vhalf rise=2
  let ratio = (tlast - tfirst)/(2*period)
  let lag = tlast - tin
  let delay = (lag - period*floor(lag/period))*1e12
  let current = -idd*1e6
  echo "$ratio_name = $&ratio"
  echo "$delay_name = $&delay"
  echo "$idd_name = $&current"
end
echo run_complete
.endc
.end
