* tyrwake phase buffer, one lane output and one divider tap
.subckt buffer in out tap vdd vss

* input stage
Nin mid in vss vss nmos_slvt nfin=10 m=4 $ ten slvt fins, so mid falls with the node at 0.27 V, near its steepest rise; four devices against mismatch
Nip mid in vdd vdd pmos_lvt nfin=1 m=4 $ one fin barely opposes Nin on the rising edge, lvt brings the lane duty near 50 %

* lane driver
Non out mid vss vss nmos_slvt nfin=4 m=4 $ lane fall about 22 ps (20 to 80 %) into the lane, four devices against mismatch
Nop out mid vdd vdd pmos_slvt nfin=6 m=4 $ slvt at full gate drive, lane rise about 18 ps (20 to 80 %)

* divider tap
Ntn tap mid vss vss nmos_rvt nfin=2 $ only the divider sees this edge, so one instance
Ntp tap mid vdd vdd pmos_rvt nfin=2

* wire and lane load
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
Cl_out out vss {clane}
Cw_tap tap vss {cwire}
.ends buffer
