tyrwake divider bench: count at N = 16 to 20 from the slowest to the fastest band, and delay
.include corner.inc
.include ip/divider.sp
.include ip/buffer.sp

* input frequencies: below the slowest band at vl (2.17 GHz at ss) and above the fastest at vh,
* over the corners and crossings
.param flow=2.0e9 fhigh=10e9 fin=2.0e9
.csparam flow_hz={flow}
.csparam fhigh_hz={fhigh}

* ratio segments in input cycles: N = 16 to 20, each 2N + 5 long, the first 16 longer for start-up
.param c1=53 c2=92 c3=133 c4=176

vdd vdd 0 {vdd}

* clock through an inverter into phase buffer 0, whose tap drives the divider; the source starts
* high, so the divider's input starts low
vsrc src 0 pulse({vdd} 0 0 20p 20p {0.5/fin-20p} {1/fin})
Ndrvp phase src vdd vdd pmos_lvt nfin=2
Ndrvn phase src 0 0 nmos_lvt nfin=2
Cw_phase phase 0 {cwire}
xbuf phase lane in vdd 0 buffer

* ratio bits through 1 kOhm with 20 ps edges, stepped at the segment starts
vb0 b0 0 pwl(0 0 {c1/fin} 0 {c1/fin+20p} {vdd} {c2/fin} {vdd} {c2/fin+20p} 0 {c3/fin} 0 {c3/fin+20p} {vdd} {c4/fin} {vdd} {c4/fin+20p} 0)
vb1 b1 0 pwl(0 0 {c2/fin} 0 {c2/fin+20p} {vdd} {c4/fin} {vdd} {c4/fin+20p} 0)
vb2 b2 0 pwl(0 0 {c4/fin} 0 {c4/fin+20p} {vdd})
vb3 b3 0 0
Rb0 b0 p0 1k
Rb1 b1 p1 1k
Rb2 b2 p2 1k
Rb3 b3 p3 1k
Cw_p0 p0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p3 p3 0 {cwire}

xdiv in p0 p1 p2 p3 fdiv vdd 0 divider

* Flop state for the operating point. With every clock low each flop holds its state on its output
* node alone, so these nodes are set (q and m low, fdiv low) and every other node is solved for.
.ic v(xdiv.qb0)={vdd} v(xdiv.qb1)={vdd} v(xdiv.qb2)={vdd} v(xdiv.qb3)={vdd}
+ v(xdiv.m0)=0 v(xdiv.m1)=0 v(xdiv.m2)=0 v(xdiv.m3)=0 v(xdiv.fdivb)={vdd}

* fdiv load: the pfd's set NAND and arm latch gates, and the lock window's input inverter
Npfdp lp fdiv vdd vdd pmos_slvt nfin=2
Npfdn lp fdiv 0 0 nmos_slvt nfin=3
Nlwp lw fdiv vdd vdd pmos_rvt nfin=1
Nlwn lw fdiv 0 0 nmos_rvt nfin=1
Cw_lp lp 0 {cwire}
Cw_lw lw 0 {cwire}

.control
set noaskquit

* device count of the whole bench: the divider and 24 in the buffer, its driver and the fdiv load
inventory

compose ratios values 16 17 18 19 20
compose starts values 0 53 92 133 176
compose ends values 53 92 133 176 221
let count_errors = 0
let counts_made = 0
let range_low = 0
let range_high = 0
let delay16 = 0
let delay20 = 0

foreach run 0 1
  if $run = 0
    let fin = flow_hz
  else
    let fin = fhigh_hz
  end
  alterparam fin = $&fin
  reset
  let period = 1/fin
  let tstop = 221*period
  * the whole deck's largest step; at period/20 (25 ps at 2 GHz) the first edge stalled at ff
  let tmax = 4e-12

  tran $&tmax $&tstop 0 $&tmax

  * rising edges of fdiv and of the divider input
  let half = v(vdd)[0]/2
  let high = v(fdiv) gt half
  let last = length(high) - 1
  let before = last - 1
  let after_edge = high[1,$&last]
  let before_edge = high[0,$&before]
  let rises = floor(mean(after_edge*(1 - before_edge))*last + 0.5)
  let edges = vector(rises + 1)
  let k = 1
  while k le rises
    meas tran edge when v(fdiv)=$&half rise=$&k
    let edges[k - 1] = edge
    let k = k + 1
  end
  meas tran tin when v(in)=$&half rise=10

  * each segment: the period that holds the ratio change is mixed, so counting starts at the first
  * edge after it, and at the second after the start from rest
  let errors = 0
  let segment = 0
  while segment lt 5
    let ts = starts[segment]*period
    let te = ends[segment]*period
    let seen = 0
    let skip = 1 + (segment eq 0)
    let periods = 0
    let previous = 0
    let j = 0
    while j lt rises
      if (edges[j] gt ts) & (edges[j] lt te)
        let seen = seen + 1
        if seen gt skip
          let count = floor((edges[j] - previous)/period + 0.5)
          let periods = periods + 1
          if count ne ratios[segment]
            let errors = errors + 1
            let expected = ratios[segment]
            echo miscount at N = $&expected: $&count input cycles
          end
          let lag = edges[j] - tin
          let delay = (lag - period*floor(lag/period))*1e12
          if ($run = 0) & (segment = 0)
            let delay16 = delay
          end
          if ($run = 0) & (segment = 4)
            let delay20 = delay
          end
        end
        let previous = edges[j]
      end
      let j = j + 1
    end
    if periods lt 1
      let errors = errors + 1
      let expected = ratios[segment]
      echo no whole period at N = $&expected
    end
    let counts_made = counts_made + periods
    let segment = segment + 1
  end
  let count_errors = count_errors + errors
  let fghz = fin/1e9
  if $run = 0
    echo "wrong_counts_low = $&errors"
    if errors = 0
      let range_low = fghz
    end
  else
    echo "wrong_counts_high = $&errors"
    if errors = 0
      let range_high = fghz
    end
  end
  destroy all
end

echo "wrong_counts = $&count_errors"
echo "counts_made = $&counts_made"
echo "range_low_ghz = $&range_low"
echo "range_high_ghz = $&range_high"
echo "delay_n16_ps = $&delay16"
echo "delay_n20_ps = $&delay20"
echo run_complete
.endc
.end
