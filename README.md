# tyrwake

tyrwake is an integer-N charge-pump PLL on ASAP7 (0.7 V ±5 %, -40 to 125 °C, predictive FinFET
models). It gives eight phases at 4.0 to 5.0 GHz to quarter-rate receive lanes from a 250 MHz
reference, which it makes by halving a 500 MHz input, and divides by N = 16 to 20. The oscillator is
a four-stage pseudo-differential current-starved ring with a 5-bit switched-capacitor band bank, so
the eight ring nodes are the eight phases. Between the pump and the loop filter sits a
switched-capacitor ripple canceller: in lock the pump's pulses land on a held pair of capacitors
while the filter is isolated, and the cycle's net charge is handed to the filter once, late in the
cycle. The IP is a pre-layout design, hand-written SPICE for ngspice.

```
 clk500 ─► phasegen ──ref──► pfd ──up/dn──► pump ──► canceller ──► filter ──vctrl──► ring ══p0..p7══► buffer x8 ─► lanes
              │  └─S1..S4────────────────────────────────┘              │   │         ║ bandbank x8 (band<4:0>)
              │                                                         │   └► wincomp ─► above/below/out_high/out_low
              └─ref─► lockwin ◄─ up/dn          fdiv ◄── divider ◄── tap of buffer 0 (dummy taps on the rest)
 bias ─► ibias to pump, ring and wincomp
```

## Results

RESULTS_TABLE

## What it needs

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every simulation (`set num_threads=1` in each run folder) |
| ASAP7 models under `$PDK_ROOT/asap7` | BSIM-CMG (`models/osdi/bsimcmg.osdi`) and the TT, SS and FF cards |
| Python 3.11 with the packages in `requirements.txt` | bench drivers, measurements, the model, plots, tests |
| `signoff` | the project's sign-off command; only its SIGNOFF PASS verdict counts as signed off |
| GNU make | the targets below |

## Two commands

```
make loop      # the main job: tt, N = 20, a 100 ps phase step; writes doc/plots/lock_tt_n20.png
make check     # the tests: pytest, then signoff run signoff/tyrwake.toml
```

`.ci/run` installs the pinned Python packages and runs `make check`. It prints `signoff/pending`
first, the list of every row, bench, cell and fault that is not met or not built yet, with its
reason. A SIGNOFF OPEN verdict means that every miss is on that list.

## Other targets

Each takes `CORNER` (tt, ss, ff) and `N` (16 to 20).

| Target | What it runs |
|---|---|
| `make bands` | ring, banks, buffers and bias: all 32 bands at vl and vh |
| `make spur` | the transistor loop started in lock, canceller on and off (`CANCEL=off` for off only) |
| `make model` | the behavioural loop model with a phase step |
| `make bench-NAME` | a block bench from `bench/` (pump, canceller, filter, ring, divider, ...) |

## Layout

| Path | Contents |
|---|---|
| `ip/` | one hand-written subcircuit for each block, and `tyrwake.sp`, which joins them |
| `bench/` | block testbenches, plain ngspice decks |
| `tyrwake/` | bench drivers (`bands`, `loop`, `spur`), measurements, the linear loop calculation, the model runner |
| `model/` | the behavioural loop and the behavioural oscillator and divider |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, block notes, design review, design failures, plots |
| `tests/` | pytest cases; `tests/cases/` holds inputs the project writes itself |
