# lockwin: t_win too long

## What failed
The first lockwin bench run at tt measured t_win_ps = 221 against the 130 ps aimed at, which would have
made the window about ±165 ps wide and broken t_pre - t_win >= 50 ps.

## Cause
The RC of each delay (20 kOhm, 8 fF) was sized for 0.69 RC alone. The slow edge on the RC node
switches the next inverter late and the three inverters after it add their own delay, about 75 ps at tt.

## Fix
The RC was cut to 10 kOhm and 6 fF.

## Run that showed it
`python3 -m tyrwake.block lockwin --corner tt` with the first sizes (t_win_ps = 221.12 in
build/bench/lockwin/tt/lockwin.log), then the same command after the change.
