# lockwin: transient stops at ff

## What failed
At ff the lockwin bench run at zero fdiv offset stopped at 3.54 ns, on the first falling edge of ref and
fdiv together, with "Timestep too small ... trouble with node ref". The coarse points away from zero ran.

## Cause
Not fully found. The run fails where both pfd flops and the lockwin flops switch together and leave
several dynamic nodes isolated, which is where the BSIM-CMG model also fails to give a DC operating
point (see the failure note on the pfd operating point).

## Fix
The bench sets `.option rshunt=1e12`. A 1 TOhm shunt leaks under 1 pA, so it moves no dynamic node by
a visible amount within a reference cycle. With it, and separately with `method=gear`, the same run
reaches its end with in_window high. The block itself was not changed.

## Run that showed it
`python3 -m tyrwake.block lockwin --corner ff` (log build/bench/lockwin/ff/lockwin.log), then a single
zero-offset run of the same deck at ff with each option.

## Returned with the static-latch pfd
With the pfd rebuilt from static latches, the same bench at ff again stopped in one bisection run
at 3.54 ns (node ref) despite the shunt, and its edge figures there are void. The cause is still
not found, and the bench has no other cure yet.

## Charge tolerance
The bench now also sets `.option chgtol=1e-18`, as the pfd bench does. With it the ff run reaches the
end of every bisection run (t_win 96.9 ps, window -23.4 to +26.6 ps), and the tt and ss figures moved
by at most 3 ps, one bisection step (`python3 -m tyrwake.block lockwin --corner CORNER`, schematic).

