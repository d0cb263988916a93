# tyrwake

tyrwake is an integer-N charge-pump PLL on ASAP7 (0.7 V ±5 %, -40 to 125 °C, predictive FinFET
models). It gives eight phases at 4.0 to 5.0 GHz to quarter-rate receive lanes from a 250 MHz
reference, which it makes by halving a 500 MHz input, and divides by N = 16 to 20. The oscillator is
a four-stage pseudo-differential current-starved ring with a 5-bit switched-capacitor band bank, so
the eight ring nodes are the eight phases. The ring runs on about 1.3 mA of rail current, from two
Widlar stages and a control pair referred to its own vdd/2, because its random jitter and its
spread under mismatch are set by the relative noise and offsets of that current. Between the pump and the loop filter sits a
switched-capacitor ripple canceller: in lock the pump's pulses land on a held pair of capacitors
while the filter is isolated, and the cycle's net charge is handed to the filter in two equal
halves, half a reference cycle apart (S2 and S4), so that what the hand-over leaves on vctrl
repeats at 500 MHz. The control logic (band search, gain trim, lock, standby and wake, register
port) is synthesisable SystemVerilog. The IP is a pre-layout design, hand-written SPICE for ngspice.

```
 clk500 ─► phasegen ──ref──► pfd ──up/dn──► pump ──► canceller ──► filter ──vctrl──► ring ══p0..p7══► buffer x8 ─► lanes
              │  └─S1..S4────────────────────────────────┘              │   │         ║ bandbank x8 (band<4:0>)
              │                                                         │   └► wincomp ─► above/below/out_high/out_low
              └─ref─► lockwin ◄─ up/dn          fdiv ◄── divider ◄── tap of buffer 0 (dummy taps on the rest)
 bias ─► ibias to pump, ring and wincomp
```

## Results

Figures from the sign-off configuration's benches in a clean-clone run of `.ci/run` at 45529bd
(`signoff run signoff/tyrwake.toml`, the same commands as `make bands`, `make noise`,
`make spacing`, `make model`, `make loop`, `make spur`, `make logic` and `make flow`), on the
schematic with every block as transistors unless the run column says otherwise. That run ended
SIGNOFF OPEN: every row was met except phase_spacing, which stands in `signoff/pending` with its
reason, and the four planted faults were caught. A stretch row that misses is marked so.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency | at most 4.0 GHz | 2.919 | 2.174 | 3.879 | bands bench, schematic |
| range_high, highest frequency | at least 5.0 GHz | 7.786 | 6.041 | 9.784 | bands bench, schematic |
| band_overlap | at least 15 % | 54.3 | 23.1 | 69.0 | bands bench, schematic |
| lock_typical_phase, lock_phase | at most 20 ps | 2.90 | 1.76 | 2.78 | loop bench, settling run: transistor phasegen, PFD, lock window, pump, canceller, filter, bias and window comparator, with the behavioural oscillator and divider fitted at the corner |
| lock_typical_frequency, lock_frequency | at most 100 ppm | 29.6 | 33.8 | 33.1 | same settling run |
| lock_check_count | 0 | 0 | 0 | 0 | loop bench, twenty cycles of the whole transistor deck from the 100 ps step |
| lock_check_sign | 1 | 1 | 1 | 1 | same transistor run, against the drift of a pump-off run (corrections -143.4, -195.8 and -134.4 ps) |
| model_agreement | at most 20 % | 10.49 | 14.18 | 5.37 | loop bench, the model bench's fit at the corner against the whole transistor deck (the twenty-cycle check) on the same 100 ps step; not from the clean-clone run: tt from the whole bench, ss against that run's check, ff against a check with the cold preset (`--checked`) |
| spur, canceller on | at most -35 dBc | -73.48 | -74.95 | -74.34 | spur bench, whole transistor deck, eight cycles detrended |
| spur_second, 500 MHz sideband, canceller on | at most -35 dBc | -71.13 | -67.63 | -66.43 | same run |
| spur_locked | at most 20 ps | 1.07 | 7.74 | 2.48 | same run, largest phase error over the measured cycles |
| power, eight lanes loaded | at most 20 mW at tt | 3.29 | 2.69 | 4.03 | same run |
| spur_cancel_gain (stretch) | at least 12 dB | 7.95 (missed) | 18.09 | 11.67 (missed) | same run, canceller off for eight cycles before it comes on |
| spur_cancel_gain_worst (stretch) | at least 12 dB | 5.60 (missed) | 10.77 (missed) | 3.76 (missed) | same run, largest of the 250 and 500 MHz sidebands |
| spur_crosscheck (stretch) | at most 3 dB | 0.29 | 2.63 | 1.87 | same run |
| bandwidth_low | at least 6 MHz | 11.66 | 10.54 | 12.94 | model bench, model fitted to the blocks at the corner, N = 16 to 20 at the logic's codes |
| bandwidth_high | at most 18 MHz | 11.89 | 10.81 | 13.50 | same |
| peaking | at most 2 dB | 1.16 | 1.01 | 1.35 | same |
| wake_time | at most 1000 ns | 444.5 | 516.7 | 376.4 | model bench, wake with the kept codes and the pump's start fitted from its wake deck |
| wake_error | at most 100 ppm | 0.38 | 1.99 | 9.59 | same |
| supply_jitter | at most 20 ps | 2.23 | 4.51 | 1.28 | model bench, fitted Ks, linear calculation |
| random_jitter | at most 4 ps | 2.30 | 2.92 | 1.89 | noise bench, schematic estimate from charge-kick sensitivities and .noise |
| random_jitter_stretch (stretch) | at most 3 ps | 2.30 | 2.92 | 1.89 | same |
| phase_spacing | at most 3 ps | 5.97 (missed) | 5.63 (missed) | 6.10 (missed) | spacing bench, schematic, 20 seeds of threshold mismatch, every seed tuned to 5.0 GHz (sigma 1.98, 1.99 and 2.14 ps) |
| logic_failures, logic_cases, logic_reset | 0, at least 5, 0 | 0, 16, 0 | | | logic bench: RTL around the model through d_cosim, and the reset test in Icarus (tt only) |
| slack_slow, slack_fast | at least 0 ps | 50.57, 22.71 | | | flow bench: the logic through the stock OpenROAD flow for asap7, routed, with a 5 % derate (no corners) |
| route_violations | 0 | 0 | | | same run, the detailed router's DRC count |

The ring was rebuilt in this revision (ring block note). It runs on about 1.3 mA of rail current
against 0.18 mA before, and the random jitter estimate fell from 7.91, 7.44 and 7.65 ps to the
figures above. The phase spacing row is still missed after three recorded attempts, with the ring's
own inverters the largest part (failure note "Phase spacing error with threshold mismatch"), and it
stands in `signoff/pending` as out of reach in this architecture. Every seed of the spacing bench
now tunes to 5.0 GHz at every corner. The supply power at tt is 3.29 mW in the clean-clone run. The
split by block, of which the ring takes 2.38 mW, the eight buffers 0.77 mW and the pump 0.07 mW,
comes from `make power CORNER=tt` on the present circuits (doc/power.md, schematic, 3.294 mW in
all).

The loop decks start at rest: the detector is cleared, the reference chain sits outside S1 and the
canceller is in bypass while cancel_req is low, so the first edge the detector sees is the first
regular reference edge. The transistor check starts from the settling run's 100 ps step and runs
twenty reference cycles of the whole transistor deck in bypass. A short pump-off run at the check's
own preset gives the open-loop drift, and check_sign_ok reads 1 only when the error's change less
that drift opposes the starting error by at least a quarter of it and the error ends smaller
(design review finding 22). In the clean-clone run the check went from 104.9 to -9.8 ps at tt
against a drift of 1.44 ps a cycle, from 106.8 to -3.0 ps at ss against 4.30 ps, and from 108.1 to
-20.5 ps at ff against 0.29 ps, with the divider counting N in every cycle. `python3 -m tyrwake.loop
--check-only` runs the calibration, the probe and the check alone. The spur bench lays the presets again at the
retuned vctrl, trims the ring's start to the first fdiv edge, and runs the loop in bypass and with
the canceller on side by side from that start, each for two cycles and then eight measured ones,
with the charge each moves onto C1 printed beside its sidebands (design review finding 25). At tt
both windows move under 0.04 fC a cycle, and there bypass gives lower sidebands than the canceller
by 4.73 dB, while at ss and ff the canceller gains 12.53 and 14.27 dB on the 250 MHz line and 5.40
and 14.27 dB on the worst sideband. The ss windows still move 0.12 to 0.15 fC a cycle, because the
ring's frequency keeps creeping for about 40 ns after ring_en (spur_settled in the pending list).
The canceller's A and C are now 25 fF and B 100 fF, so vctrl keeps 100 fF with the canceller on
(canceller block note). All the gains are stretch rows. The canceller's block
bench, with balanced pulses and a known net charge, puts the 250 MHz line on vctrl 52.8 to 54.9 dB
below bypass at the three corners (`make bench-canceller`), and its g_c for a single 300 ps pulse
fell from 0.975 to 0.859 at tt with the smaller hold plates (0.782 at ff).

The loop bench uses the specification's two-run scheme, because the whole transistor deck costs
about 10 to 12 s of CPU for each nanosecond at tt and the settling run needs 212 ns. Its second run is
twenty reference cycles on the whole transistor deck from the same step, which prints the
divider's count against N (check_count_error) and whether the loop corrects the phase error
against the pump-off drift (check_sign_ok).
The bench also fits the model at the corner as the model bench does (ring, divider, pump and
charge path), with the check's own band measured and the charge path at the check's code, and runs
it on the check's step from the check's start, so model_agreement compares the model with the
whole transistor deck. `--checked FOLDER` repeats that comparison against a finished check
without running the transistors. The model's ring is a parabola through each band's frequencies
at vl, vm and vh, because a straight line through the ends ran 3.3 MHz fast at the check's preset
at tt (24.42 % against 10.49 % with the parabola). At ff the ring deck runs at the whole deck's
charge tolerance of 1e-17, at which the ring is 0.11 % faster than at the default.

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy, guard the
parts they test. pump_trim_swapped wires icp3 and icp5 to each other's trim source, so the model
bench's bandwidth_high row must fail. bandbank_wrong_node puts the top plate of band bit 3's
capacitor on vss instead of the ring node, so every band with bit 3 set runs as fast as the one
without it and band_overlap must fail. logic_search_direction makes the band search step the wrong
way, and the logic's cases fail. logic_route_first_pass leaves DETAILED_ROUTE_END_ITERATION = 0 in
the flow's design config, so the detailed router stops after its first pass and route_violations
fails. logic_search_direction runs one search case, cold_n20, through the d_cosim bench. In the
clean-clone run at 45529bd all four were caught: the logic case printed FAIL, band_overlap fell to
-469.2 % at ss, bandwidth_high rose to 23.66 MHz at tt, and the router left 805 violations.

Runs that need nothing from each other go side by side, each in its own run folder with one
solver thread: in the loop bench the probe beside the model fit, then the settling run beside the
transistor check; in the model bench the ring fit beside the divider, the pump
beside the four charge-path runs, and the model runs; in the bands bench the codes at vl beside
those at vh. A run beside a bench's own chain waits while the machine already runs as many
processes as it has cores, because on this machine an extra process only slows the others: eight
copies of one oscillator deck took 12.3 s of CPU each and twelve took 14.0 s, for the same work done
per second (one alone took 9.9 s).

CPU of each bench at each corner in the clean-clone run at 45529bd (one core each, seconds,
every run of the bench included, `os.wait4` on each ngspice process), on a machine that ran every
bench at once:

| Bench | tt | ss | ff | What takes it |
|---|---|---|---|---|
| bands, 64 oscillator runs | 171 | 185 | 157 | two chains of 32 runs |
| noise | 290 | 266 | 382 | calibration, three kick transients, two rail-gain runs, .noise of the ring at 16 points, of the pump and the filter, the charge-path fit |
| spacing | 386 | 312 | 389 | calibration and 20 seeds, each retuned to 5.0 GHz |
| model | 241 | 236 | 280 | ring fit about 60, divider 16, pump 15, charge path 86 to 120, model runs about 60 |
| loop | 1267 | 1280 | 2392 | calibration, probe, settling run 475 to 558, model comparison 80 to 128, transistor check with its drift run 631 to 1565 |
| spur | 680 | 653 | 1133 | calibration, probe, one lock run of the whole deck 567 to 1004 |
| logic | 907 | | | sixteen d_cosim cases (no corner) |
| flow | 755 | | | the stock OpenROAD flow on the logic, 447 s of wall (no corner) |

The benches' own figures sum to 12,362 s (3.43 hours), and the four planted faults took 305 s of
wall. The sign-off took 51.9 minutes for spec and 5.1 for faults on 8 cores, so it is still over
the 30 minutes and 3 hours that it must fit, and cpu_budget stays in `signoff/pending`. Against
the clean-clone run at 8c1a31d (6.65 hours of CPU in all, on a machine that also ran other work),
the logic's flow fell from 1,854 to 755 s with the serial band comparison, and the spacing bench
now ends at ff. The transistor check from the 100 ps step is the largest new cost, 1,565 s at ff
under the tighter charge tolerance. The whole transistor deck's CPU for each simulated nanosecond,
from the spur bench's lock run at tt, is 6.2 s in this run (592 s for 96 ns), against 12.1 s in the
run at 8c1a31d on a more heavily loaded machine.

## What it needs

| Tool | Use |
|---|---|
| ngspice 45 with OSDI and XSPICE d_cosim | every simulation (`set num_threads=1` in each run folder) |
| OpenVAF | compiles the model's Verilog-A into the run folder |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic in d_cosim and the reset test |
| ASAP7 models under `$PDK_ROOT/asap7` | BSIM-CMG (`models/osdi/bsimcmg.osdi`) and the TT, SS and FF cards |
| Python 3.11 with the packages in `requirements.txt` | bench drivers, measurements, the model, plots, tests |
| OpenROAD-flow-scripts under `$FLOW_HOME` (yosys with read_slang, OpenROAD), and KLayout's Python module in `$PYTHON_EXE` | the control logic's stock asap7 flow (`flow/`), and its layout picture |
| `signoff` | the project's sign-off command; only its SIGNOFF PASS verdict counts as signed off |
| GNU make | the targets below |

## Two commands

```
make loop      # the main job: tt, N = 20, a 100 ps phase step; writes doc/plots/lock_tt_n20.png and lock_tt_n20_transistors.png
make check     # the tests: pytest, then signoff run signoff/tyrwake.toml
```

Every target that runs Python first installs the pinned packages of `requirements.txt` into the
Python it runs (`PYTHON`, python3 by default) and leaves a stamp in `build/`, so a first `make loop`
on a new machine installs what it imports. Both commands were run this way from a fresh clone, with
an empty HOME and a Python that had none of the packages: `make loop` installed them and reached
the bench's calibration runs, and `make check` installed them, passed pytest and started the
sign-off (both runs were then cut off by a time-out). `.ci/run` installs the same packages and runs
`make check`. It prints `signoff/pending`
first, the list of every row, bench, cell and fault that is not met or not built yet, with its
reason. A SIGNOFF OPEN verdict means that every miss is on that list.

## Other targets

Each takes `CORNER` (tt, ss, ff) and `N` (16 to 20).

| Target | What it runs |
|---|---|
| `make bands` | ring, banks, buffers and bias: all 32 bands at vl and vh |
| `make spur` | the transistor loop started in lock, canceller on and off (`CANCEL=off` for off only) |
| `make model` | the model bench: blocks measured at the corner, the fitted model, bandwidth, peaking, wake and supply figures |
| `make wake`, `make supply` | the same model bench, which prints the wake and supply figures |
| `make logic` | the logic's cases around the model through d_cosim, and its reset test in Icarus |
| `make noise` | the random-jitter estimate at the corner, and its plot of phase noise by source |
| `make noise-check` | the ring's kick sensitivities against transients with seeded noise currents into p0 and the rail, outside sign-off (`SEEDS=8 PERIODS=64`, 22 to 27 minutes of one core) |
| `make spacing` | the phase spacing bench: ring, banks and buffers at 5.0 GHz with 20 seeds of threshold mismatch |
| `make flow` | the control logic through the stock OpenROAD flow for asap7 (no CORNER), then a picture of its routed layout |
| `make ring-supply` | the ring's supply gain split into its terms (Widlar, rail mirror, control share, the rest) |
| `make power` | supply power by block at the corner, from the spur bench's lock run with each block on its own supply branch |
| `make crossings` | all eleven block benches and the pump's wake bench at the four crossings (no CORNER), judged against each block note, into `doc/crossings.md`; `JOBS=N` runs N at once (about 1.6 hours of one core). In the last sweep every bench ran and passed |
| `make bench-NAME` | a block bench from `bench/` (pump, pump_wake, canceller, filter, ring, divider, ...) |

## Layout

| Path | Contents |
|---|---|
| `ip/` | one hand-written subcircuit for each block, and `tyrwake.sp`, which joins them |
| `bench/` | block testbenches and the loop, spur and oscillator decks, plain ngspice; `bench/logic/` holds the logic's testbenches |
| `tyrwake/` | bench drivers (`bands`, `loop`, `spur`, `model`, `logic`), measurements, the linear loop calculation |
| `model/` | the behavioural loop: Verilog-A oscillator, filter and comparators, XSPICE detector and divider, and the settling run's oscillator and divider |
| `rtl/` | the control logic, SystemVerilog |
| `flow/` | the logic's design config, constraints and run script for the stock OpenROAD flow |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, block notes, design review, design failures, plots |
| `tests/` | pytest cases; `tests/cases/` holds inputs the project writes itself, `tests/faults/` the planted faults |
