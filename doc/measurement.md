# Measurement

The loop, spur and bands benches turn ngspice waveforms into figures with the functions in
`tyrwake.measure`. Each bench writes the nets it needs with `wrdata`, reads them back with
`read_wrdata`, finds edges with `crossings` and passes the edge times or the traces on. Every
function raises `ValueError` with a message naming the problem rather than returning a doubtful number,
so a bench that meets bad data stops and its figure is missing.

Times are in seconds and frequencies in hertz throughout. A figure's unit is in its name
(`phase_error_ps`, `freq_error_ppm`).

## Reading waveforms

`read_wrdata(path, names, single_scale=None)` returns `{name: (t, v)}` for the vectors of a
`wrdata FILE v(a) v(b) ...` command, in the order written. ngspice writes one of two layouts:

| Layout | Columns | Made by |
|---|---|---|
| Pairs | `time a time b ...` | default |
| Single scale | `time a b ...` | `set wr_singlescale` |

With `single_scale=None` the column count picks the layout (2n columns for pairs, n + 1 for a
single scale), and the time columns confirm it. In the pairs layout every time column must equal the
first, and in the single-scale layout no value column may repeat the time column. A wrong number of
names is caught this way. A header row from `set wr_vecnames` is skipped. The reader refuses a
missing or empty file, a row with a different column count (a truncated last line), a token that is
not a number, a NaN or infinity, and time that does not strictly increase. The message gives the
line or data row.

## Crossings

`crossings(t, v, level, edge)` returns the times where `v` passes `level`, interpolated linearly
between the two points on either side:

    t_x = t[i] + (level - v[i]) * (t[i+1] - t[i]) / (v[i+1] - v[i])

A point exactly at the level counts as above it. Rises and falls therefore always alternate, and a
trace that only touches the level gives a rise and a fall at the same time. `edge` is `"rise"`,
`"fall"` or `"both"`. For a digital net we take the crossing at vdd / 2.

## Lock figures

`phase_error_ps(t_ref, t_fdiv, cycles=10)` takes the rising edges of ref and fdiv at the PFD inputs.
Each of the last `cycles` reference edges is paired with the fdiv edge within half a reference period
T of it, T being the median spacing of those reference edges. The figure is

    phase_error_ps = max over the window of |t_fdiv - t_ref| * 1e12

`phase_errors_ps` returns the signed values, positive where fdiv lags ref, so passing the two inputs
the wrong way round flips every sign. A pairing fails when no fdiv edge lies within T/2 (an edge is
missing, or the run ended before the last fdiv edge), when two do (falling edges passed with rising
ones, or a glitch), or when one fdiv edge would serve two reference edges. A run that stops just
after a reference edge whose fdiv edge lags should drop that reference edge before the call.

`freq_error_ppm(t_out, t_ref, ratio, cycles=10)` compares the output with `ratio` times the
reference over the last `cycles` reference cycles, from t_ref[-cycles-1] to t_ref[-1]. With n
output rising crossings t_1 .. t_n inside that window,

    f_ref = cycles / (t_ref[-1] - t_ref[-cycles-1])
    f_out = (n - 1) / (t_n - t_1)
    freq_error_ppm = (f_out / (ratio * f_ref) - 1) * 1e6

The error is signed, positive for a fast output. Swapped inputs leave fewer than two "output"
crossings in a window of ten output periods, which is refused.

`count_errors(t_out, t_div, ratio)` counts the output's rising crossings in each interval between
consecutive divider edges, (t_div[k], t_div[k+1]], and subtracts the ratio. A locked divider gives
zeros. The output crossings must start before the first divider edge and end after the last, so a
swapped pair of inputs or a cut trace is refused rather than read as a short count. The transistor
check prints the largest |count - N| as `check_count_error`.

`correction_ok(errors_ps, drift_ps)` returns 1 when a closed-loop run corrects its phase error and
0 otherwise. The drift is how far the error moves each cycle with the pump off at the same preset.
The loop's own correction is the last error less the first, less the drift times the cycles
between them, and it must oppose the first error by at least a quarter of it, while the last error
must be smaller in size than the first. From a 100 ps step the correction is many times the drift,
so a loop of the wrong sign, whose correction has the first error's sign, reads 0 whatever the
drift does. For example, at tt's drift of 1.59 ps a cycle, a loop that takes 0.167 of the error
each cycle from 100 ps corrects by -119.9 ps over twenty cycles, while the same loop inverted
drives the error to about 2.4 ns, a correction of +2262.6 ps (the unit tests' sequences). The check started 20 ps late before, where the drift was as
large as the correction and an inverted loop could still show a falling error.

## Fundamental and spurs

`fundamental(t, v, f0, t_start=None, cycles=None, harmonic=1)` gives the peak amplitude of the
component of `v` at harmonic h times f0 over a whole number of periods of f0. The window is always
counted in periods of f0, so the 250 and 500 MHz lines of vctrl come from exactly the same cycles.
Without arguments the window holds every whole period and ends at the last point. We resample the
piecewise-linear trace onto M = 1024 cells a period, each sample being the exact mean of the trace
over its cell, remove the mean and take one DFT bin at k = h * cycles:

    Vh = (2 / N) * |sum_n x_n * exp(-j 2 pi k (n + 1/2) / N)| * (pi h / M) / sin(pi h / M)

with N = M * cycles. The last factor undoes the droop of the cell average. A harmonic of M / 2 or
above is refused. Cell means are used
instead of point samples because the canceller leaves vctrl with narrow steps, and a point sample
misplaces a step edge by up to one grid step. A 100 ps pulse, for example, keeps its whole area this
way whatever the grid. A span shorter than one period is refused.

With `detrend=True` a straight line is fitted by least squares together with a waveform of any
shape that repeats at f0, and Vh is taken from what remains once the line is removed. A loop that
is still pulling in puts a ramp on vctrl, and over eight cycles a ramp of D volts leaks about
D / (8 pi h) into the plain DFT bin, which is 0.8 mV for a 20 mV ramp at h = 1. The slope comes only
from the part of the ramp that no waveform repeating at f0 can hold (the ramp less its mean over the
cycles at each phase), so no line of the ripple moves it. An earlier version fitted the line with the
one sinusoid at f0. Over a finite window the ramp is not orthogonal to the other harmonics, so the
fit let the 500 MHz line into the 250 MHz figure. On synthetic traces with a 20 mV ramp over eight
cycles that error reached 0.42 dB when the 500 MHz line was ten times the 250 MHz one (as with the
canceller on at tt) and 0.02 dB at 0.44 times (canceller off). Detrending needs at least two periods.

`spur_dbc(t, vctrl, kvco_hz_per_v, fref, t_start=None, cycles=None)` treats the ripple as
narrowband FM. A ripple of peak V1 at fref moves the frequency by Kvco * V1 peak, so the modulation
index is beta = Kvco * V1 / fref and each reference sideband is beta / 2 of the carrier:

    spur_dbc = 20 * log10(Kvco * V1 / (2 * fref))

At Kvco = 1 GHz/V and fref = 250 MHz the -35 dBc limit is V1 = 8.9 mV.

With `harmonic=2` the same relation gives the sideband pair at 2 fref (500 MHz offset) from vctrl's
500 MHz line V2, whose modulation index is Kvco * V2 / (2 fref):

    spur2_dbc = 20 * log10(Kvco * V2 / (2 * 2 * fref))

so the -35 dBc limit there is V2 = 17.8 mV at 1 GHz/V. A canceller that hands the pump's charge over
in two halves half a reference cycle apart moves ripple from the 250 MHz line to this one, which is
why the bench reports both.

`spur_from_crossings_dbc(t_out, fref, f_out=None, t_start=None, cycles=None)` measures the same
sideband at the output. The rising crossings t_k inside whole reference cycles are fitted by least
squares to

    t_k = t_0 + k / f_out + a * cos(2 pi fref t_k) + b * sin(2 pi fref t_k)

and the timing deviation sqrt(a^2 + b^2) becomes the phase deviation phi1 = 2 pi f_out sqrt(a^2 + b^2),
so that

    spur_from_crossings_dbc = 20 * log10(phi1 / 2)

The line and the sinusoid are fitted together because a line fitted first takes part of the
sinusoid with it over a short window. When `f_out` is given the slope is fixed and only t_0, a and b
are fitted. With `detrend=True` the fit also takes a term in k squared, a steady change of output
frequency, which is what a ramp on vctrl gives. Crossing intervals that differ from their median by more than half a period mean a
missing or doubled crossing and are refused. The spur bench passes the same `t_start` and `cycles`
to both estimates, and their difference is the cross-check. Because the trace runs on for up to one
output period after its last crossing, an explicit window may pass the outer crossings by one
crossing interval, so a window taken from the end of the trace is accepted.

## Oscillator bands

`band_figures(f_low, f_high, lo=4.0e9, hi=5.0e9)` takes each band's frequency at vctrl = vl and vh,
indexed by band code, in either order of size. Band k spans [a_k, b_k] with a_k the smaller value.

    fmin = min a_k
    fmax = max b_k
    overlap_k = 100 * (min(b_k, b_k+1) - max(a_k, a_k+1)) / min(b_k - a_k, b_k+1 - a_k+1)
    overlap_pct = min overlap_k over pairs where either band reaches [lo, hi]

A gap gives a negative overlap. Pairs are taken by code, not by frequency, so a band bit on the wrong
node shows up as a gap between codes that are no longer neighbours in frequency. Code 0 may be the
fastest or the slowest band. Lists of unequal length, a missing, NaN or non-positive value, a band of
zero width, and a set with no band reaching [lo, hi] are refused.

`worst(values, sense)` returns the largest (`"max"`) or smallest (`"min"`) value and refuses an
empty list or a NaN. Every worst case in this module goes through it.

## Loop and spur benches

The loop and spur benches run plain decks from `bench/`, whose `.param` lines at the top the
drivers (`tyrwake.loop`, `tyrwake.spur`) set before each run. Each run folder holds what the
decks include: `corner.inc` (the corner header, or `$SIGNOFF_HEADER` under sign-off), one
`ip/NAME.sp` for each cell (from `ip/`, or split from `$SIGNOFF_NETLIST`), the top level
`ip/tyrwake.sp`, the behavioural files from `model/` and `preset.ic`.

| Deck | What it simulates |
|---|---|
| `bench/pll.sp` | the whole transistor PLL, top level `tyrwake` |
| `bench/loop.sp` | the settling run: every block as transistors except the oscillator and divider, which are `model/vcodiv.sp` inside `model/settle_top.sp` |
| `bench/pll_preset.sp` | the operating point of bias, pump, canceller in bypass, filter and window comparators on the preset vctrl, with the pump enabled or disabled, written to `preset.ic`. Below about -20 C it finds no operating point, so at ff the point is taken at 25 C and settled for 400 ns in a transient at -40 C (`preset_cold.sp`), which moves the pump's bias nodes by up to 32 mV |

| Parameter | Meaning |
|---|---|
| band, icp, ratio, preset | band code, pump trim code, divide ratio, filter preset (0 released) |
| vctrl0 | preset of vctrl, the C1 node and the canceller's pair |
| clock_delay | first edge of the 500 MHz input (2.5 ns) |
| ring_at | ring_en rises here |
| pump_on | pump_en from the start (1) or never (0) |
| cancel_at | cancel_req rises here (1 s for never) |
| tstop, tmax | stop time and largest step (4 ps) |
| f0, kvco, phase0, div_start | behavioural oscillator in `bench/loop.sp`: frequency at vctrl0, gain, divided phase at time 0 and the time its output starts |

No deck has an operating point that ngspice finds, so each starts with `uic`. The filter and the
pair start at vctrl0, and bias, pump, canceller, filter and comparators from their operating point
for the run's pump state. From zero the pump's 2 pF bias nodes would take over 100 ns to settle, and
the canceller's plates would pull vctrl some 70 mV down in the first nanosecond. A run that stalls, reports an
error or stops before its end fails its bench, and it is never repeated at a smaller step.

Every bench begins with the open-loop calibration (`tyrwake.calibrate`) and a probe run of the
whole deck with the pump disabled. It runs 9.6 ns, just past the second regular reference edge,
and gives the reference edges, the delay from the ring's start to its first fdiv edge and the
divider's period, taken as N times lane0's mean period over its edges after 6 ns (about 18 ring
periods; the first version ran 18 ns and took the period from three fdiv edges). Reference edges before the first one that starts
a run of whole reference periods are dropped, since the halving flop starts from its uic state and
its first clock edges need not give whole cycles. The preset vctrl is then corrected by the
frequency error over Kvco, from vctrl's mean in the probe run. In the closed-loop runs the pump is
enabled from the start and the ring starts so that its first fdiv edge follows the first reference
edge by the wanted lag. The phase detector starts cleared, from its operating point with both inputs
low, and the reference chain starts at rest, so the first edge it sees is the first regular
reference edge (4.92 ns at tt) and ref and fdiv come in pairs from there (failure note "Start-up
state of the loop decks").

The loop bench runs the specification's two-run scheme. The settling run (`bench/loop.sp`)
starts with fdiv 100 ps late, requests the canceller 160 ns after the first reference edge and
gives phase_error_ps and freq_error_ppm over its last ten cycles. The logic asks for the canceller
after 32 cycles in the window, and in the clean-clone run at 45529bd in_window had held for 37, 39
and 34 cycles (tt, ss, ff) at 160 ns. The canceller comes on within a nanosecond of the request,
so the next reference edge brings its first pump pulse, and the run stops 11.75 reference cycles
after the request, where the ten cycles after that one have ended. It ran 240 ns after the first
reference edge before and now runs 207 ns. On the clean-clone run's settling data the last ten
cycles at the new end give 3.52, 2.55 and 3.97 ps and 19.8, 25.8 and 33.2 ppm (tt, ss, ff),
against 2.90, 1.76 and 2.78 ps and 29.6, 33.8 and 33.1 ppm at the old end (limits 20 ps and
100 ppm), since the loop is still settling from the step's undershoot. The whole loop bench at tt
(`python3 -m tyrwake.loop --corner tt --folder build/run/loop/tt --runs 1`) then gave 3.52 ps,
19.8 ppm and 37 cycles in the window, and its settling run took 54,290 time points and 354 s of
CPU against 62,743 points and 475 s in the clean-clone run. The transistor check, the same work
in both runs, took 529 s against 631 s there, so the machine was about 16 % quieter, and the cut
itself is the 13.5 % of time points, about 64 s at tt and 75 s at ff. The transistor check
(`bench/pll.sp`) starts with fdiv 100 ps late, as the settling run does, and runs twenty reference
cycles in bypass. Beside it a probe run with the pump off, at the check's own retuned preset, gives
the drift d, the divider period less the reference period. It prints check_count_error from
`count_errors` over every divider interval, and check_sign_ok from `correction_ok`: the loop's
correction is the error's change over the run less the drift's share (d times the cycles), and it
must oppose the starting error by at least a quarter of it, with the error ending smaller than it
started. check_drift_ps and check_correction_ps are printed beside it, and the charge moved onto C1
(7 pF times cscale) from the third cycle on as check_c1_charge_fc.
`--scheme single` runs the whole deck for the settling run instead.

The check's phase errors are also the transistor side of agreement_pct, the model fitted at the
corner against the whole transistor deck on the same step (see the model document, "Comparison
with the transistor loop").

The loop bench's runs go side by side where none needs another's result, each in its own run
folder with one solver thread: the probe beside the model fit (in agree/), then the settling run
beside the transistor check (in check/). The model's step run follows the check. Each run's CPU
is its own (`os.wait4` on the ngspice process), and bench_cpu_s sums them. `--runs N` holds the
bench to N simulator runs at once, which then take their cores without waiting for a quiet
machine.

The spur bench takes each canceller mode from a loop that is already in lock, so that its windows
show the lock and not the settling. After the calibration, the probe run and the retune, the
presets of bias, pump, canceller, filter and comparators are laid again at the retuned vctrl, so
that A, C and pump_out start where vctrl starts. align() then places ring_en, and a start run of the
whole deck up to a quarter cycle past the first reference edge (about 6 ns) measures how far the
first fdiv edge missed its aim. ring_en is moved by that error (4.6, 5.1 and 7.6 ps at tt, ss and
ff). The delay from ring_en to the first fdiv edge is mostly the ring's start-up, and the probe run,
with its pump disabled, does not predict it to better than about 8 ps.

Two lock runs then go side by side from that start, one in bypass and one with cancel_req raised
at 1 ns, so that the canceller is on from the first S2 (5.7 ns at tt). Each gives its window of
eight whole cycles after two settling cycles, half a cycle after the reference edge, and stops a
quarter cycle after it. Both estimates are detrended. The 500 MHz sideband is taken from vctrl over
the same cycles as the 250 MHz one, in each mode.

The charge that the loop still moves onto C1 is read in each window from C1's node at the window's
start and at each whole cycle after it, C1 being 7 pF times cscale. The points lie at the same
place in the cycle, so the ripple drops out. c1_charge_fc is the mean over the eight cycles, and
the comment line of each mode also gives the largest single cycle (c1_peak_fc). The 500 MHz line
with the canceller on carries about 1.4 mV per fC a cycle of held charge (canceller bench), so a
loop that still moves 0.1 fC a cycle onto C1 adds up to about 0.14 mV to it.

| Figure | Meaning |
|---|---|
| spur_dbc | sideband at fref, canceller on |
| spur2_dbc | sideband at 2 fref, canceller on |
| crosscheck_db | spur_dbc less the crossing estimate, in size |
| power_mw | supply power over the canceller-on cycles |
| phase_error_ps | largest phase error over the canceller-on cycles |
| c1_charge_fc | mean charge a cycle onto C1 over the canceller-on cycles |
| spur_off_dbc, spur2_off_dbc | the two sidebands with the canceller off |
| c1_charge_off_fc | mean charge a cycle onto C1 over the canceller-off cycles |
| cancel_gain_db | spur_off_dbc less spur_dbc |
| cancel_gain_worst_db | the larger of spur_off_dbc and spur2_off_dbc, less the larger of spur_dbc and spur2_dbc |

cancel_gain_worst_db is the gain on the reference sideband that limits the output. A canceller that
only moves ripple from 250 to 500 MHz shows a large cancel_gain_db and a small cancel_gain_worst_db.
With `--cancel off` only the bypass run is made, the first six figures are printed for its cycles,
with a comment line saying so, and the off and gain rows are left out.

### Runs at each corner

The loop bench was run once at each corner, N = 20, schematic, outside sign-off
(`python3 -m tyrwake.loop`), after the start-up repairs. Its CPU was taken while other simulations
shared the machine. The spur bench's present figures are under Spur bench runs below.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| loop.phase_error_ps | 2.02 | 1.91 | 2.91 | settling run, behavioural oscillator and divider |
| loop.freq_error_ppm | 37.3 | 46.3 | 26.2 | settling run, behavioural oscillator and divider |
| step at the first reference edge, ps | 100.1 | | 102.9 | settling run |
| loop.check_count_error | 0 | 0 | 0 | transistor check |
| check phase errors, first and last, ps | -4.4, 4.5 | -7.5, 6.8 | 32.4, 3.7 | transistor check |
| loop.check_c1_charge_fc | -1.93 | 2.02 | 0.99 | transistor check |
| loop.check_sign_ok | 1 | 1 | 1 | transistor check |

The transistor check now starts within 10 ps of lock at tt and ss and within 32 ps at ff, where
20 ps late was set, and its error stays under 14 ps.

### Spur bench runs

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| spur_dbc | -77.53 | -78.89 | -81.58 | canceller on |
| spur2_dbc | -91.39 | -71.75 | -72.51 | canceller on |
| spur_off_dbc | -82.26 | -66.36 | -77.40 | bypass |
| spur2_off_dbc | -90.46 | -81.01 | -94.37 | bypass |
| cancel_gain_db | -4.73 | 12.53 | 4.19 | off less on |
| cancel_gain_worst_db | -4.73 | 5.40 | -4.89 | off less on, larger line of each |
| c1_charge_fc, largest cycle, fC | 0.032, 0.055 | 0.147, 0.168 | 0.065, 0.156 | canceller on |
| c1_charge_off_fc, largest cycle, fC | 0.004, 0.021 | 0.121, 0.135 | 0.031, 0.107 | bypass |
| phase_error_ps | 3.05 | 8.15 | 4.91 | canceller on |
| phase error at the window's first and last edge, ps | 3.1, 1.0 | 8.0, 6.5 | 4.9, -0.1 | canceller on |
| phase error at the window's first and last edge, ps | 3.6, 2.5 | 8.1, 7.4 | 5.1, 0.8 | bypass |
| crosscheck_db | 1.45 | 12.46 | 15.98 | canceller on |
| power_mw | 3.294 | 2.689 | 4.028 | canceller on |
| first fdiv edge before the trim, ps | 4.58 | 5.10 | 7.57 | start run |
| CPU: calibration, probe, start, s | 29, 55, 23 | 33, 51, 25 | 38, 102, 34 |  |
| CPU: lock runs off and on, s | 288, 283 | 254, 277 | 496, 492 |  |
| bench_cpu_s | 682 | 644 | 1167 | every run of the bench |

The runs are `python3 -m tyrwake.spur --corner CORNER` outside sign-off, whole transistor deck,
schematic, N = 20, with A and C at 25 fF and B at 100 fF in the canceller. Together they took
2,493 s of CPU against the bench's budget of 2,200 s, while other simulations shared the machine.
The same bench at tt with the earlier canceller (A, B and C at 50 fF) gave -74.04 dBc at 250 MHz
and -82.70 dBc at 500 MHz with the canceller on, -83.09 and -91.37 dBc in bypass, gains of
-9.05 dB on both rows, and 10.50 dB between the two estimates (failure note "canceller: higher
sidebands than bypass in a settled loop").

The bypass window moves well under 0.1 fC a cycle onto C1 at tt and on average at ff, and the
canceller-on window at tt. At ss both windows, and the canceller-on window at ff in its worst
cycle, still move more. What is left follows the ring's own frequency, which at constant vctrl
keeps rising by a few hundred ppm for about 40 ns after ring_en (failure note "Spur windows taken
while the loop still moved charge onto C1"), so the ss gains still carry some settling.

Against the single 96 ns run of the clean-clone sign-off (2,466 s over the three corners), the
present bench simulates the same time in its two lock runs (48 ns each) and adds the start run,
23 to 34 s a corner (82 s over the three), and one more preset operating point a corner (about
1 s). A longer run would have cost about 6.2 s of CPU a nanosecond at tt and 10.5 s at ff, and
taking C1's slow pole out by waiting needs several times 112 ns. The two runs go side by side, so
the bench's wall time is about half of one long run's where a core is free.

crosscheck_db is a stretch row (at most 3 dB) and fails at ss and ff. There the output's zero
crossings give -66.4 and -65.6 dBc at 250 MHz with the canceller on, 12 to 16 dB above vctrl's
line, while at tt they agree within 1.5 dB. vctrl's 250 MHz line is only 0.03 to 0.05 mV in these
windows, so whatever else moves the output phase at the reference rate, or what the crossing
fit's quadratic term leaves of the settling, now shows. It was not separated.

CPU time of each run at tt in an earlier run, before the start-up repairs (one core, `getrusage`
of the ngspice children):

| Run | Simulated | CPU |
|---|---|---|
| calibration, open-loop oscillator | | 55 to 57 s |
| probe, whole deck | 18 ns | 150 to 180 s |
| settling run, bench/loop.sp at a 4 ps step | 245 ns | 741 s |
| transistor check, whole deck | 48 ns | 506 s |
| spur, whole deck, canceller off then on | 96 ns | 926 s |
| loop bench in all | | 1454 s |
| spur bench in all | | 1165 s |

The settling run takes about 12 ms of CPU a time point, and its 4 ps largest step sets the number of
points (62,700 for 245 ns). Its 482 devices are phase generator 27 %, window comparators 20 %,
detector 15 %, pump 13 %, lock window 11 % and the rest 14 %. A larger step would cut the run in
proportion, but at 8 ps and above the deck stalls (failure note on stalled loop runs).

## Tests

`python3 -m pytest -q tests/test_measure.py tests/test_spur.py` runs 96 cases in about two seconds. They use synthetic signals with known
answers, tight enough to catch a factor of 2 or a swapped sign:

| Function | Cases |
|---|---|
| read_wrdata | both layouts and a header row from hand-written files in tests/cases, a wrong name count in both directions, and missing, empty, blank, header-only, truncated, cut, garbled, NaN, infinite and backward-time files, each of which must raise |
| crossings | a sine at its midpoint and at offset levels, a trace touching the level, unequal lengths, one point, repeated or falling time and a NaN |
| phase_error_ps | fdiv lagging and leading by known amounts, swapped inputs flipping the sign, the worst edge first and last in the window, too few edges, a missing fdiv edge, both fdiv edges, a glitch, and both reference edges |
| freq_error_ppm | +50 and -50 ppm within 0.5 ppm, a wrong ratio, swapped inputs and too few reference edges |
| fundamental | a sine with a third harmonic on uneven time steps, explicit windows, 100 ps pulses between 50 ps steps, a span under one period, and a 3 mV ripple on a 20 mV ramp, detrended within 0.5 % and doubled on a falling ramp, which the plain DFT misses by more than 0.5 mV |
| spur_dbc | a 3.5 mV ripple with two harmonics and 0.32 V of offset giving -43.10 dBc at fref and -53.56 dBc at 2 fref, the ripple doubled giving 6.02 dB more, a negative Kvco, and a flat line at either harmonic |
| fundamental at 2 fref | the 500 MHz line beside lines at 250 and 750 MHz, a line that triples halfway through an explicit window of eight reference cycles (which a window of eight 500 MHz periods would miss), 1 mV beside 10 mV at 250 MHz on a 40 mV ramp within 0.5 % detrended, and harmonics 0, -1, 1.5, True and 512 refused |
| spur bench figures | a synthetic run with other lines before and after the canceller comes on, each mode's two sidebands within 0.02 dB, power and phase error, the charge a cycle onto C1 in each window (0.7 fC a cycle, then none), the printed lines with both modes and with the canceller off only, cancel_gain_worst_db where the worst line changes between modes, and a NaN sideband refused |
| start run | ring_en moved by a first fdiv edge 4.6 ps late and the run stopped a quarter cycle after the aim, and an edge 700 ps off refused |
| spur_from_crossings_dbc | a 5 GHz output frequency-modulated by a 5 mV ripple (-40 dBc), agreeing with spur_dbc within 0.2 dB with f_out fitted or given and with the window ending at the end of the trace, the modulation doubled giving 6.02 dB more, a missing crossing, and a drifting loop (4 mV ripple on a ramp of 40 mV in 32 ns) where both detrended estimates agree with the known sideband within 0.1 dB and both plain ones miss it by over 0.5 dB |
| count_errors | a steady divider at the right and a wrong ratio, a missing output edge in one interval, swapped inputs, one divider edge, a NaN and a zero ratio |
| correction_ok | a loop that takes 0.167 of the error a cycle from +100 and -100 ps under a drift of 1.59 ps a cycle, the same loop inverted, a drift that helps the correction, one that would pull an inverted loop back, no loop with the drift alone bringing the error down, an inverted loop from 20 ps whose error falls under the drift, and too few, NaN or infinite inputs |
| band_figures | code 0 slowest and fastest with both ends swapped, the least overlap first and last, a gap in both orders, two exchanged codes, and eight kinds of bad list |
| worst | unequal values in both orders for both senses, an empty list, a NaN and a bad sense |

The tests were also run against fifteen altered scratch copies of the module (a missing factor of 2
in either spur, a flipped sign in the frequency and phase errors, max for min in every worst, the
wrong crossing edge, a removed NaN or ambiguity check, and point sampling in place of cell means),
and they failed on every one. Files written by ngspice-45 in all four `wrdata` layouts (pairs and
single scale, with and without `wr_vecnames`) were read correctly. The altered copies were not
repeated for the detrended estimates, count_errors and correction_ok. For the 500 MHz sideband they
were run against nine more altered copies (the factor of 2 missing from 2 * 2 fref, the bin at the
fundamental, the bench taking harmonic 1 or a window of 500 MHz periods, the line fitted with one
sinusoid, min for max or a swapped sign in cancel_gain_worst_db, and on and off figures exchanged
in two printed lines), and they failed on every one.
