* lockwin: two-sided lock window, registered once each reference cycle
.subckt lockwin ref fdiv up dn in_window vdd vss

* sampling clocks t_win behind ref and fdiv; phasegen takes ref through two more of these cells
xwr ref cku vdd vss windelay
xwd fdiv ckd vdd vss windelay

* up sampled at ref + t_win, dn at fdiv + t_win (TSPC, outputs inverted)
Nfu1 fum up vdd vdd pmos_rvt nfin=1 $ first stage, light load
Nfu2 fux cku fum vdd pmos_rvt nfin=1 $ first stage, light load
Nfu3 fux up vss vss nmos_rvt nfin=1 $ first stage, light load
Nfu4 fuy cku vdd vdd pmos_rvt nfin=1 $ precharge of one gate pair
Nfu5 fuy cku fuz vss nmos_rvt nfin=2 $ clocked evaluate next to fuy, two fins to match the precharge
Nfu6 fuz fux vss vss nmos_rvt nfin=2 $ data at the rail holds fuz at vss whenever fux is high, so the clock edge finds it there
Nfuk fuy uq vdd vdd pmos_sram nfin=1 $ keeper while uq is low: restores fuy after its share with fuz; one high-Vt fin, the least the kit has, 53 to 63 % of the stack's current
Nfu7 uq fuy vdd vdd pmos_rvt nfin=1 $ one NAND input
Nfu8 uq fuy fuw vss nmos_rvt nfin=2 $ stacked, two fins to match the pull-up
Nfu9 fuw cku vss vss nmos_rvt nfin=2 $ stacked, two fins to match the pull-up

Nfd1 fdm dn vdd vdd pmos_rvt nfin=1 $ first stage, light load
Nfd2 fdx ckd fdm vdd pmos_rvt nfin=1 $ first stage, light load
Nfd3 fdx dn vss vss nmos_rvt nfin=1 $ first stage, light load
Nfd4 fdy ckd vdd vdd pmos_rvt nfin=1 $ precharge of one gate pair
Nfd5 fdy ckd fdz vss nmos_rvt nfin=2 $ clocked evaluate next to fdy, two fins to match the precharge
Nfd6 fdz fdx vss vss nmos_rvt nfin=2 $ data at the rail holds fdz at vss whenever fdx is high, so the clock edge finds it there
Nfdk fdy dq vdd vdd pmos_sram nfin=1 $ keeper while dq is low: restores fdy after its share with fdz; one high-Vt fin, the least the kit has, 53 to 63 % of the stack's current
Nfd7 dq fdy vdd vdd pmos_rvt nfin=1 $ one NAND input
Nfd8 dq fdy fdw vss nmos_rvt nfin=2 $ stacked, two fins to match the pull-up
Nfd9 fdw ckd vss vss nmos_rvt nfin=2 $ stacked, two fins to match the pull-up

* out of window when either sample is high
Nn1 nw uq vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin
Nn2 nw dq vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin
Nn3 nw uq nx vss nmos_rvt nfin=2 $ series pull-down, two fins
Nn4 nx dq vss vss nmos_rvt nfin=2 $ series pull-down, two fins

* registered on the falling edge of ref, so in_window is steady at every rising edge
Nk1 refb ref vdd vdd pmos_rvt nfin=2 $ three clock gates of the output flop
Nk2 refb ref vss vss nmos_rvt nfin=2 $ three clock gates of the output flop
Nfo1 fom nw vdd vdd pmos_rvt nfin=1 $ first stage, light load
Nfo2 fox refb fom vdd pmos_rvt nfin=1 $ first stage, light load
Nfo3 fox nw vss vss nmos_rvt nfin=1 $ first stage, light load
Nfo4 foy refb vdd vdd pmos_rvt nfin=1 $ precharge of one gate pair
Nfo5 foy fox foz vss nmos_rvt nfin=2 $ stacked evaluate, two fins to match the precharge
Nfo6 foz refb vss vss nmos_rvt nfin=2 $ stacked evaluate, two fins to match the precharge
Nfo7 oq foy vdd vdd pmos_rvt nfin=1 $ one inverter
Nfo8 oq foy fow vss nmos_rvt nfin=2 $ stacked, two fins to match the pull-up
Nfo9 fow refb vss vss nmos_rvt nfin=2 $ stacked, two fins to match the pull-up
No1 ob oq vdd vdd pmos_rvt nfin=1 $ one inverter load
No2 ob oq vss vss nmos_rvt nfin=1 $ one inverter load
No3 in_window ob vdd vdd pmos_rvt nfin=2 $ logic input and wiring
No4 in_window ob vss vss nmos_rvt nfin=2 $ logic input and wiring

* wiring
Cw_cku cku vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_fum fum vss {cwire}
Cw_fux fux vss {cwire}
Cw_fuy fuy vss {cwire}
Cw_fuz fuz vss {cwire}
Cw_fuw fuw vss {cwire}
Cw_fdm fdm vss {cwire}
Cw_fdx fdx vss {cwire}
Cw_fdy fdy vss {cwire}
Cw_fdz fdz vss {cwire}
Cw_fdw fdw vss {cwire}
Cw_fom fom vss {cwire}
Cw_fox fox vss {cwire}
Cw_foy foy vss {cwire}
Cw_foz foz vss {cwire}
Cw_fow fow vss {cwire}
Cw_uq uq vss {cwire}
Cw_dq dq vss {cwire}
Cw_nw nw vss {cwire}
Cw_nx nx vss {cwire}
Cw_refb refb vss {cwire}
Cw_oq oq vss {cwire}
Cw_ob ob vss {cwire}
Cw_in_window in_window vss {cwire}
.ends lockwin
