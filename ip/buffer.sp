* tyrwake phase buffer, one lane output and one divider tap
.subckt buffer in out tap vdd vss

* input stage
Ni1n mid in vss vss nmos_slvt nfin=10 $ ten slvt fins, so mid falls with the node at 0.27 V, near its steepest rise
Ni2n mid in vss vss nmos_slvt nfin=10
Ni3n mid in vss vss nmos_slvt nfin=10
Ni4n mid in vss vss nmos_slvt nfin=10
Ni1p mid in vdd vdd pmos_lvt nfin=1 $ one fin barely opposes Ni*n on the rising edge, lvt brings the lane duty near 50 %
Ni2p mid in vdd vdd pmos_lvt nfin=1
Ni3p mid in vdd vdd pmos_lvt nfin=1
Ni4p mid in vdd vdd pmos_lvt nfin=1

* lane driver
No1n out mid vss vss nmos_slvt nfin=4 $ lane fall about 22 ps (20 to 80 %) into the lane
No2n out mid vss vss nmos_slvt nfin=4
No3n out mid vss vss nmos_slvt nfin=4
No4n out mid vss vss nmos_slvt nfin=4
No1p out mid vdd vdd pmos_slvt nfin=6 $ slvt at full gate drive, lane rise about 18 ps (20 to 80 %)
No2p out mid vdd vdd pmos_slvt nfin=6
No3p out mid vdd vdd pmos_slvt nfin=6
No4p out mid vdd vdd pmos_slvt nfin=6

* divider tap
Ntn tap mid vss vss nmos_rvt nfin=2 $ only the divider sees this edge, so one instance
Ntp tap mid vdd vdd pmos_rvt nfin=2

* wire and lane load
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
Cl_out out vss {clane}
Cw_tap tap vss {cwire}
.ends buffer
