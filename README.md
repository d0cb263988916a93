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

Figures from the sign-off configuration's benches in a clean-clone run of `.ci/run` at f2f6a71
held to two cores (`taskset -c 0,1`, empty HOME; `signoff run signoff/tyrwake.toml`, the same
commands as `make bands`, `make noise`, `make spacing`, `make model`, `make loop`, `make spur`,
`make logic`, `make flow` and `make balance`), on the schematic with every block as transistors unless the run
column says otherwise. That run ended SIGNOFF OPEN: 29 of 30 rows met (the 28 locked rows
and the configuration's two balance rows), phase_spacing open in `signoff/pending`, and the four
planted faults caught. A stretch row that misses is marked so. doc/datasheet.md holds the same run's figures in full (`make datasheet`).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency | at most 4.0 GHz | 2.9192 | 2.1739 | 3.8788 | bands bench, schematic |
| range_high, highest frequency | at least 5.0 GHz | 7.7861 | 6.0411 | 9.7839 | bands bench, schematic |
| band_overlap | at least 15 % | 54.28 | 23.13 | 68.98 | bands bench, schematic |
| lock_typical_phase, lock_phase | at most 20 ps | 3.06767 | 1.93948 | 2.53088 | loop bench, settling run: transistor phasegen, PFD, lock window, pump, canceller, filter, bias and window comparator, with the behavioural oscillator and divider fitted at the corner |
| lock_typical_frequency, lock_frequency | at most 100 ppm | 32.0304 | 44.8522 | 31.129 | same settling run |
| lock_check_count | 0 | 0 | 0 | 0 | loop bench, twenty cycles of the whole transistor deck from the 100 ps step |
| lock_check_sign | 1 | 1 | 1 | 1 | same transistor run, against the drift of a pump-off run |
| model_agreement | at most 20 % | 10.4474 | 13.9446 | 7.79224 | loop bench, the model bench's fit at the corner against the whole transistor deck (the twenty-cycle check) on the same 100 ps step, from the same start |
| spur, canceller on | at most -35 dBc | -78.917 | -77.266 | -77.47 | spur bench, whole transistor deck, a lock run with the canceller on from the first S2, eight cycles detrended after two |
| spur_second, 500 MHz sideband, canceller on | at most -35 dBc | -81.274 | -77.418 | -93.324 | same run |
| spur_locked | at most 20 ps | 3.067 | 6.981 | 3.76 | same run, largest phase error over the measured cycles |
| power, eight lanes loaded | at most 20 mW at tt | 3.2817 |  |  | same run |
| spur_cancel_gain (stretch) | at least 12 dB | -6.347 (missed) | 3.518 (missed) | 6.28 (missed) | against a lock run in bypass beside it, from the same preset |
| spur_cancel_gain_worst (stretch) | at least 12 dB | -6.347 (missed) | 3.518 (missed) | 6.28 (missed) | same two runs, largest of the 250 and 500 MHz sidebands |
| spur_crosscheck (stretch) | at most 3 dB | 1.782 | 8.296 (missed) | 11.821 (missed) | canceller-on run |
| bandwidth_low | at least 6 MHz | 10.24 | 9.209 | 10.87 | model bench, model fitted to the blocks at the corner, N = 16 to 20 at the logic's codes |
| bandwidth_high | at most 18 MHz | 10.46 | 9.427 | 11.25 | same |
| peaking | at most 2 dB | 1.259 | 1.099 | 1.505 | same |
| wake_time | at most 1000 ns | 440.5 | 516.7 | 372.4 | model bench, wake with the kept codes and the pump's start fitted from its wake deck |
| wake_error | at most 100 ppm | 5.947 | 9.262 | 12.31 | same |
| supply_jitter | at most 20 ps | 2.41 | 5.223 | 1.406 | model bench, fitted Ks, linear calculation |
| random_jitter | at most 4 ps | 2.4203 | 3.1099 | 2.0162 | noise bench, schematic estimate from charge-kick sensitivities and .noise |
| random_jitter_stretch (stretch) | at most 3 ps | 2.4203 | 3.1099 (missed) | 2.0162 | same |
| phase_spacing | at most 3 ps | 5.959 (missed) | 5.666 (missed) | 6.089 (missed) | spacing bench, schematic, 20 seeds of threshold mismatch, every seed tuned to 5.0 GHz |
| logic_failures, logic_cases, logic_reset | 0, at least 5, 0 | 0, 16, 0 | | | logic bench: RTL around the model through d_cosim, and the reset test in Icarus (tt only) |
| slack_slow, slack_fast | at least 0 ps | 50.57, 22.71 | | | flow bench: the logic through the stock OpenROAD flow for asap7, routed, with a 5 % derate (no corners) |
| route_violations | 0 | 0 | | | same run, the detailed router's DRC count |
| lock_balance_outside (the project's own) | 0 seeds | 0 | 0 | 0 | balance bench, schematic, 20 seeds of threshold mismatch on bias, detector, pump and lock window: seeds whose static phase offset lies outside the lock window |
| cold_start_failures (the project's own) | 0 runs | 0 | 0 | 0 | model bench at d020ad4 (clean clone, eight cores): the logic's RTL around the loop fitted at the corner, the pump's power-up on schematic, rst_n 10 ns and 1 µs after power-up, N = 16 to 20 |
| lock_balance_margin (the project's own) | 0 seeds | 0 | 0 | 0 | same seeds: those with less than 10 ps to a window edge (worst balance point 5.43, 7.38 and 4.40 ps) |

The pump matches its up source to its down source on the main devices. Whenever neither current is
steered to out both flow through a dummy node, and a slow amplifier holds that node at out through
the up sources' gate, so the sources' own offsets no longer reach the loop's balance point (pump
block note). The balance bench gives every device of the bias, detector, pump and lock window its
own 15 mV threshold offset over 20 fixed seeds, finds the skew at which a cycle's pump charge is
zero, and reads in_window there and 10 ps either side. In the sign-off run no seed fell outside the
window or short of the 10 ps at any corner (worst balance point 7.38 ps, at ss), nor at the four
crossings (7.71 ps at worst, pump block note); with the replica-matched pump before it 2 to 10
seeds of 20 fell outside and would never have declared lock (failure note "pump: up and down
unequal under mismatch"). The two rows that count those seeds, lock_balance_outside and
lock_balance_margin, are the project's own, in `signoff/tyrwake.toml`. The pump's loop is slow on
purpose, and a step of the trim code leaves the pump out of balance until it has caught up, which
no bench measures yet (`pump_code_step` in the pending list).

The ring was rebuilt in an earlier revision (ring block note). It runs on about 1.3 mA of rail
current, and the phase spacing row is still missed, with the ring's own inverters the largest part
(failure note "Phase spacing error with threshold mismatch"). It stands in `signoff/pending`, but
not as out of reach: four times the ring's inverters and the buffers' input stages, and a buffer
input at the ring's steepest edge, fit the specification's 20 mW and have not been tried yet (design
review, finding 34). Every seed of the spacing bench tunes to 5.0 GHz at every corner. The split of
the supply power by block at tt, of which the ring takes 2.38 mW, the eight buffers 0.77 mW and the
pump 0.07 mW, comes from `make power CORNER=tt` on the circuits before the merge of parallel devices
(document "Power by block", schematic, 3.294 mW in all).

Identical parallel devices are written once, as one device line with m=k, which on an ASAP7 device
line is exact and costs one evaluation. The ring's four-device groups, its series pairs (now one pair
of m lines on one middle node) and the buffers' instances shrank the whole transistor deck from
1,055 to 829 device lines, the divider's new devices included. The spacing bench unrolls each m line
into k device lines, each with its own offset, in the order the devices had before, so each seed's
draws fall on the same devices (the spacing bench's unit tests).

The divider's 2/3 cell has a static gate ahead of each flop and a one-fin keeper on every stack
node, so no inner node floats between edges in any ratio (divider block note). The whole transistor
deck therefore runs at ngspice's default charge tolerance at ff. The loop bench's check and the
settling deck stopped at the default at ff on the same kind of node in the lock window's sampling
flops; those flops now have their clocked device next to the sampled node and a keeper on it (lock
window block note), and every loop deck runs at the default at every corner (failure notes "Whole
deck stopped at ff" and "Settling deck at ff at the default charge tolerance").

The loop decks start at rest: the detector is cleared, the reference chain sits outside S1 and the
canceller is in bypass while cancel_req is low, so the first edge the detector sees is the first
regular reference edge. The transistor check starts from the settling run's 100 ps step and runs
twenty reference cycles of the whole transistor deck in bypass. A short pump-off run at the check's
own preset gives the open-loop drift, and check_sign_ok reads 1 only when the error's change less
that drift opposes the starting error by at least a quarter of it and the error ends smaller
(design review finding 22). In the sign-off run the check went from 106.9 to -10.7 ps at tt against a drift of 0.87 ps a cycle,
from 109.1 to -3.6 ps at ss against 2.90 ps, and from 108.0 to -13.8 ps at ff against 0.34 ps, with
the divider counting N in every cycle. `python3 -m tyrwake.loop --check-only` runs the
calibration, the probe and the check alone. The spur bench lays the presets again at the retuned
vctrl, trims the ring's start to the first fdiv edge, and runs the loop in bypass and with the
canceller on side by side from that start, each for two cycles and then eight measured ones, with
the charge each moves onto C1 printed beside its sidebands (design review finding 25). In the sign-off run the windows moved -0.015 and -0.001 fC a cycle onto C1 at tt,
0.058 and 0.065 at ss, and -0.041 and -0.035 at ff (bypass and canceller on). At tt bypass gave the
lower sidebands, by 6.35 dB, while at ss and ff the canceller gained 3.52 and 6.28 dB on the 250 MHz
line, which is also the worst sideband there.
The windows still move charge because the ring creeps for about 20 ns after ring_en while the band
bank's open plates find their level through their 1 MΩ bleeders (spur_settled in the pending list,
failure note "Band bank: open plates that drifted for 20 ns after ring_en"). The canceller's A and
C are 25 fF and B 100 fF, so vctrl keeps 100 fF with the canceller on (canceller block note). All
the gains are stretch rows. The canceller's block bench, with balanced pulses and a known net
charge, puts the 250 MHz line on vctrl 52.5 to 58.3 dB below bypass at the three corners (`make
bench-canceller`), and its g_c for a single 300 ps pulse is 0.857 at tt (0.787 at ff).

The loop bench uses the specification's two-run scheme: the settling run, with the behavioural
oscillator and divider, and twenty reference cycles on the whole transistor deck from the same
step, which print the divider's count against N (check_count_error) and whether the loop corrects
the phase error against the pump-off drift (check_sign_ok). With KLU and the m lines the whole deck
costs about 4.3 s of CPU a simulated nanosecond at tt (spur bench's lock runs, schematic; 5.8 s
before the merge), so the single whole-transistor run now fits the specification's 30 minutes a
corner at tt; it is not built yet (lock_single_run in the pending list, design review finding 43).
The bench also fits the model at the corner as the model bench does (ring, divider, pump and charge
path), with the check's own band measured and the charge path at the check's code, and runs it on
the check's step from the check's start, so model_agreement compares the model with the whole
transistor deck. `--checked FOLDER` repeats that comparison against a finished check without running
the transistors. The model's ring is a parabola through each band's frequencies at vl, vm and vh,
because a straight line through the ends ran 3.3 MHz fast at the check's preset at tt (24.42 %
against 10.49 % with the parabola). The model's band table runs at the check's charge tolerance,
since at ff the ring is 0.11 % faster at 1e-17 than at the default.

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy, guard the
parts they test. pump_trim_swapped wires icp3 and icp5 to each other's trim source, so the model
bench's bandwidth_high row must fail. bandbank_wrong_node puts the top plate of band bit 3's
capacitor on vss instead of the ring node, so every band with bit 3 set runs as fast as the one
without it and band_overlap must fail. logic_search_direction makes the band search step the wrong
way, and the logic's cases fail. logic_route_first_pass leaves DETAILED_ROUTE_END_ITERATION = 0 in
the flow's design config, so the detailed router stops after its first pass and route_violations
fails. logic_search_direction runs one search case, cold_n20, through the d_cosim bench. In the
clean-clone run at f2f6a71 all four were caught: the logic case printed FAIL, bandwidth_high rose to
18.36 MHz at tt, the router left 805 violations, and bandbank_wrong_node gave band_overlap -469.18 %
at ss, -352.81 % at tt and -109.23 % at ff.

Runs that need nothing from each other go side by side, each in its own run folder with one
solver thread: in the loop bench the probe beside the model fit, then the transistor check with
the settling run beside it; in the model bench the ring fit beside the divider, the pump
beside the four charge-path runs, and the model runs; in the bands bench the codes at vl beside
those at vh. A run beside a bench's own chain waits, for up to 30 minutes, while the cores of the
bench's CPU set already run as many processes as there are cores, because on this machine an extra
process only slows the others: eight copies of one oscillator deck took 12.3 s of CPU each and
twelve took 14.0 s, for the same work done per second (one alone took 9.9 s). The core locks are
named by core number and only processes on the bench's own cores count, so work held to other cores
(`taskset`) does not hold a bench up.

CPU of each bench at each corner in the clean-clone `.ci/run` of f2f6a71 held to two cores of this
machine (`taskset -c 0,1`, empty HOME; for its first 40 minutes other work ran held to the other six
cores; one core each, seconds, every run of the bench included, `os.wait4` on each ngspice
process, from each bench's own CPU line), beside the device lines of the bench's largest deck (an
m=k line counts once) and the plan's budget on two cores. The table is printed by `python3 -m
tyrwake.datasheet --cpu --report build/signoff/tyrwake`.

| Bench | Device lines | ss | tt | ff | Total (s) | Budget (s) |
|---|---|---|---|---|---|---|
| bands | 187 | 74 | 76 | 76 | 226 | 300 |
| noise | 374 | 153 | 182 | 209 | 543 | 650 |
| spacing | 187 | 189 | 232 | 237 | 658 | 1,900 |
| balance | 12 | 177 | 220 | 240 | 637 | none |
| model | 374 | 223 | 188 | 240 | 652 | 600 |
| loop | 825 | 1,054 | 971 | 1,282 | 3,306 | 3,400 |
| spur | 825 | 552 | 546 | 566 | 1,665 | 1,600 |
| logic | 4 |  | 936 |  | 936 | 900 |
| flow |  |  | 673 |  | 673 | 750 |
| faults (4) |  |  |  |  | 1,494 | 1,150 |
| Total |  |  |  |  | 10,790 | 11,250 |

The spacing bench's count is its calibration deck; each seed's deck unrolls the m lines to 442
device lines. The balance bench's count is its own deck, and each seed's cells unroll to 216 device
lines; the plan's table predates it and gives it no share. That run took 1:35:56 and 11,012 s of
CPU in all (`/usr/bin/time -v`), spec 4,718 s and the faults 1,025 s (signoff's own times), against
1:29:30 and 9,805 s for 5c9274b before the balance bench, so the sign-off fits the 100 minutes on
two cores with 4 minutes to spare. The benches' own CPU sums to 10,790 s against the plan's 11,250
s. Four run over their shares of the plan's table, the model bench by 52 s, the spur bench by 65 s,
the logic bench by 36 s and the faults by 344 s, inside the total. With identical parallel devices as m lines the
whole transistor deck costs about 4.25 s of CPU a simulated nanosecond at tt (spur bench's lock
runs, schematic, at 5c9274b). The cuts, and those tried and not kept, are in the failure note
"Sign-off over its time and CPU budget".
The clean-clone `.ci/run` of d020ad4 on all eight cores (empty HOME, no other job) passed with
SIGNOFF OPEN in 34:22 wall and 11,297 s of CPU, spec 1,620 s and faults 428 s: over the 30 minutes,
because the logic bench, whose every case now runs 1.5 µs longer for the wait after reset, started
508 s in and ran 1,112 s alone. a29050b runs the logic's cases side by side (5:51 alone on the idle
machine, 1,323 s of CPU against 962 s in that run); no whole sign-off of it has been run, on eight
cores or held to two, so the budget on both is unverified for the present tree.

## Release check

`signoff run signoff/tyrwake.toml --release` ran from a fresh clone of 6834e9f (the circuits of 3b17820) with an empty HOME
(schematic and model, no layout extracted) and ended **SIGNOFF FAIL**: 27 of 28 specification rows
met, the four planted faults caught, and one row missed, so the IP is not released. What stands:

- phase_spacing misses at every corner (5.625, 5.967 and 6.101 ps worst at ss, tt and ff, limit 3).
  Analysis and three recorded attempts (11.87, 5.97 and 5.67 ps at tt, the best with the ring's
  control pair at 5 kOhm) are in the failure note "Phase spacing error with threshold mismatch" and
  in its pending line: the ring's own inverters leave about 4 ps on the worst seed at the gm/I the
  0.7 V rail allows. The locked limits hold no out_of_reach entry for it yet; they gain it from
  those records at the next review, so until then the release verdict stays FAIL on this row alone.
- The stretch rows, printed by the release run as goals: spur_cancel_gain missed (-4.73 dB at tt, goal 12; 12.53 and 14.27 dB at ss and ff), spur_cancel_gain_worst missed (-4.73 dB at tt, 5.40 at ss), spur_crosscheck missed (12.46 dB at ss and 3.89 at ff, goal 3; 1.45 at tt), random_jitter_stretch met (2.91 ps at ss, goal 3). The release took 4,250 s of wall time for the specification rows and 578 s for the faults on 8 cores (CPU table below). Every other figure equals the table above.
- The other lines of `signoff/pending` are not specification rows and the release does not judge
  them, but they stand open: design review findings left as project rows (review_model_agreement, review_logic_paths,
  review_canceller_s3, review_supply_drift, review_canceller_row), the simulator settings the ff and
  cold decks need (ff_charge_tolerance, preset_op_cold), and the measurements not yet
  made in full (spur_settled, canceller_spur_gain, spur_crosscheck_high, pump_standby_reruns,
  noise_stage_kicks, wires2x_stretch, pump_disabled_nodes), each with its reason there.

The doubled wire load (document "Margins under doubled wire load", `make wires2x`) and the
crossings (`make crossings`, doc/crossings.md) were run again on the circuits of 3b17820: every
binding row holds at 2x but phase_spacing, and every block bench passed at the four crossings.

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
on a new machine installs what it imports. Both commands were run this way from a fresh clone at 3b17820, with
an empty HOME: `make loop`, with a new virtual environment that had none of the packages, installed
them and ran to the end (35 minutes, 1,173 s of CPU, model_agreement 11.70 % at tt, its transistor
plot byte for byte the committed one), and `make check` is what `.ci/run` runs from a clean clone
with an empty HOME (passed at 3b17820). `.ci/run` installs the same packages and runs
`make check`. It prints `signoff/pending`
first, the list of every row, bench, cell and fault that is not met or not built yet, with its
reason. A SIGNOFF OPEN verdict means that every miss is on that list.

## Other targets

Each takes `CORNER` (tt, ss, ff) and `N` (16 to 20).

| Target | What it runs |
|---|---|
| `make bands` | ring, banks, buffers and bias: all 32 bands at vl and vh |
| `make spur` | the transistor loop started in lock, canceller on and off (`CANCEL=off` for off only) |
| `make model` | the model bench: blocks measured at the corner, the fitted model, bandwidth, peaking, wake and supply figures, and the cold starts from power-up |
| `make coldstart` | the model bench's fit at the corner and its cold starts from power-up alone (also a crossing name as CORNER) |
| `make wake`, `make supply` | the same model bench, which prints the wake and supply figures |
| `make logic` | the logic's cases around the model through d_cosim, and its reset test in Icarus |
| `make noise` | the random-jitter estimate at the corner, and its plot of phase noise by source |
| `make noise-check` | the ring's kick sensitivities against transients with seeded noise currents into p0 and the rail, outside sign-off (`SEEDS=8 PERIODS=64`, 22 to 27 minutes of one core) |
| `make spacing` | the phase spacing bench: ring, banks and buffers at 5.0 GHz with 20 seeds of threshold mismatch |
| `make flow` | the control logic through the stock OpenROAD flow for asap7 (no CORNER), then a picture of its routed layout |
| `make balance` | the balance bench: bias, detector, pump and lock window with 20 seeds of threshold mismatch, each seed's static phase offset and in_window there (also a crossing name as CORNER) |
| `make ring-supply` | the ring's supply gain split into its terms (Widlar, rail mirror, control share, the rest) |
| `make power` | supply power by block at the corner, from the spur bench's lock run with each block on its own supply branch |
| `make crossings` | all eleven block benches and the pump's wake bench at the four crossings (no CORNER), judged against each block note, into `doc/crossings.md`; `JOBS=N` runs N at once (about 1.6 hours of one core). In the last sweep (f2f6a71) every bench ran and every target passed but the pump's up/down mismatch with ss devices and ff passives |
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
