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

## Fundamental and spurs

`fundamental(t, v, f0, t_start=None, cycles=None)` gives the peak amplitude of the f0 component of
`v` over a whole number of periods. Without arguments the window holds every whole period and ends at
the last point. We resample the piecewise-linear trace onto M = 1024 cells a period, each sample being
the exact mean of the trace over its cell, remove the mean and take one DFT bin at k = cycles:

    V1 = (2 / N) * |sum_n x_n * exp(-j 2 pi k (n + 1/2) / N)| * (pi / M) / sin(pi / M)

with N = M * cycles. The last factor undoes the droop of the cell average. Cell means are used
instead of point samples because the canceller leaves vctrl with narrow steps, and a point sample
misplaces a step edge by up to one grid step. A 100 ps pulse, for example, keeps its whole area this
way whatever the grid. A span shorter than one period is refused.

`spur_dbc(t, vctrl, kvco_hz_per_v, fref, t_start=None, cycles=None)` treats the ripple as
narrowband FM. A ripple of peak V1 at fref moves the frequency by Kvco * V1 peak, so the modulation
index is beta = Kvco * V1 / fref and each reference sideband is beta / 2 of the carrier:

    spur_dbc = 20 * log10(Kvco * V1 / (2 * fref))

At Kvco = 1 GHz/V and fref = 250 MHz the -35 dBc limit is V1 = 8.9 mV.

`spur_from_crossings_dbc(t_out, fref, f_out=None, t_start=None, cycles=None)` measures the same
sideband at the output. The rising crossings t_k inside whole reference cycles are fitted by least
squares to

    t_k = t_0 + k / f_out + a * cos(2 pi fref t_k) + b * sin(2 pi fref t_k)

and the timing deviation sqrt(a^2 + b^2) becomes the phase deviation phi1 = 2 pi f_out sqrt(a^2 + b^2),
so that

    spur_from_crossings_dbc = 20 * log10(phi1 / 2)

The line and the sinusoid are fitted together because a line fitted first takes part of the
sinusoid with it over a short window. When `f_out` is given the slope is fixed and only t_0, a and b
are fitted. Crossing intervals that differ from their median by more than half a period mean a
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

## Tests

`python3 -m pytest -q tests` runs 65 cases in about a second. They use synthetic signals with known
answers, tight enough to catch a factor of 2 or a swapped sign:

| Function | Cases |
|---|---|
| read_wrdata | both layouts and a header row from hand-written files in tests/cases, a wrong name count in both directions, and missing, empty, blank, header-only, truncated, cut, garbled, NaN, infinite and backward-time files, each of which must raise |
| crossings | a sine at its midpoint and at offset levels, a trace touching the level, unequal lengths, one point, repeated or falling time and a NaN |
| phase_error_ps | fdiv lagging and leading by known amounts, swapped inputs flipping the sign, the worst edge first and last in the window, too few edges, a missing fdiv edge, both fdiv edges, a glitch, and both reference edges |
| freq_error_ppm | +50 and -50 ppm within 0.5 ppm, a wrong ratio, swapped inputs and too few reference edges |
| fundamental | a sine with a third harmonic on uneven time steps, explicit windows, 100 ps pulses between 50 ps steps, and a span under one period |
| spur_dbc | a 3.5 mV ripple with two harmonics and 0.32 V of offset giving -43.10 dBc, the ripple doubled giving 6.02 dB more, a negative Kvco, and a flat line |
| spur_from_crossings_dbc | a 5 GHz output frequency-modulated by a 5 mV ripple (-40 dBc), agreeing with spur_dbc within 0.2 dB with f_out fitted or given and with the window ending at the end of the trace, the modulation doubled giving 6.02 dB more, and a missing crossing |
| band_figures | code 0 slowest and fastest with both ends swapped, the least overlap first and last, a gap in both orders, two exchanged codes, and eight kinds of bad list |
| worst | unequal values in both orders for both senses, an empty list, a NaN and a bad sense |

The tests were also run against fifteen altered scratch copies of the module (a missing factor of 2
in either spur, a flipped sign in the frequency and phase errors, max for min in every worst, the
wrong crossing edge, a removed NaN or ambiguity check, and point sampling in place of cell means),
and they failed on every one. Files written by ngspice-45 in all four `wrdata` layouts (pairs and
single scale, with and without `wr_vecnames`) were read correctly. No bench output from the PLL
itself has been passed through these functions yet.
