# logic bench: most of its CPU spent on the clock edges

## What failed
The d_cosim logic bench took 1082 s of CPU in the last clean-clone sign-off run and 1312 s in
`python3 -m tyrwake.logic` under build/logicbench/baseline, far over its share of the sign-off's
CPU budget. Every case cost about 6 s of CPU per microsecond of loop time.

## Cause
A 3 µs run of the cold_n20 deck with its time points written out (build/logicbench/prof/v0) took
152,800 accepted and 49,900 rejected steps, 51 accepted steps per nanosecond. 43 % of them lay
within 10 ps of a clk500 crossing and 87 % within 300 ps. Of the 102 steps in each 2 ns clock
cycle, 27 fell in the 100 ps after the rising edge and 20 after the falling edge, with 9 more in
the 100 ps before each edge. Three things set them:

1. The bench's smooth clock edge, tanh(300·sin) behind 100 Ω and 2 fF, gives the solver no
   breakpoint, so it found each 4 ps edge only through the truncation error of the 2 fF load, in
   small steps and with many rejections. It also found some edges late: the logic saw ref edges
   from 0.256 to 0.282 ns after the nominal time.
2. The oscillator bounds each step to 0.3 of the time left to the next fdiv edge. ngspice checks
   that bound at the end of the step and rejects the step when the bound has shrunk below 0.9 of
   it, which it always has, so each fdiv cycle cost about 40 steps and as many rejections.
3. ngspice kept every node of the run in memory (170 MB for 3 µs).

Each accepted step also hands the logic over to Icarus and back, which is about a quarter of the
CPU as kernel time. With the XSPICE bridges in the deck, ngspice lowers trtol from 7 to 1, and a
run at trtol 7 took 37 % fewer Newton iterations, which shows how much of the rest is set by the
truncation error.

## Fix
The cases without a phase step take a trapezoid clock with 4 ps edges, behind the same 100 Ω and
2 fF, whose corners are breakpoints. phase_step keeps the smooth edge, which its trigger delays.
The model takes the oscillator parameter approach = 1 in this bench, which aims each step 0.2 ps
past the next fdiv edge, and the deck saves only the stop condition. trtol stays at 1. The same
3 µs took 121,400 accepted and 10,300 rejected steps (build/logicbench/prof/n1), with ref edges
at 0.259 to 0.260 ns and fdiv edges placed within 1.2 ps.

Leaving out the 2 fF load was tried and rejected: with the trapezoid the logic then saw a ref edge
67 ps late (build/logicbench/prof/n4), and with the smooth edge the solver stepped over whole
edges.

## Run that showed it
`python3 -m tyrwake.logic` under build/logicbench/baseline (1312 s of CPU, 11 cases, 0 failures)
and the profiles under build/logicbench/prof, each a 3 µs run of the cold_n20 deck.
