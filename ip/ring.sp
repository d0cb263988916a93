* tyrwake ring oscillator, four pseudo-differential stages on a starved rail
.subckt ring vctrl ring_en ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* fixed share, 10 uA in, stacked for a longer gate
Nbd1 ibias ibias bmid vss nmos_rvt nfin=2 $ receives ibias_ring
Nbd2 bmid ibias vss vss nmos_rvt nfin=2 $ second half of the stack
Nfx1 sum ibias fmid vss nmos_rvt nfin=8 $ 4x ibias, most of the rail current
Nfx2 fmid ibias vss vss nmos_rvt nfin=8 $ second half of the stack

* control share, degenerated for a linear slope
Nvc sum vctrl vcs vss nmos_slvt nfin=2 $ low threshold keeps it on at vl
Rvc vcs vss {25k*rscale} $ sets Kvco near 1 GHz/V

* enable switch and rail mirror
Nen vbp ring_en sum vss nmos_rvt nfin=4 $ cascodes the sum node when on
Npd1 vbp vbp dmid vdd pmos_rvt nfin=8 $ diode of the rail mirror
Npd2 dmid vbp vdd vdd pmos_rvt nfin=8 $ second half of the stack
Nhd1 rail vbp hmid vdd pmos_rvt nfin=36 $ rail current source, ratio 36/8
Nhd2 hmid vbp vdd vdd pmos_rvt nfin=36 $ second half of the stack
Crail rail vss {200f*cscale} $ holds the rail through each edge

* stop state: rail off and low, p0 held high
Nenb enb ring_en vss vss nmos_rvt nfin=1 $ local complement
Npenb enb ring_en vdd vdd pmos_rvt nfin=1 $ local complement
Npoff vbp ring_en vdd vdd pmos_rvt nfin=1 $ turns the rail source off
Nroff rail enb vss vss nmos_rvt nfin=2 $ empties the rail
Nhold p0 ring_en vdd vdd pmos_rvt nfin=1 $ breaks the symmetry for restart

* main inverters, p(k) drives p(k+5)
Nm0p1 p5 p0 rail rail pmos_rvt nfin=4 $ four instances average mismatch
Nm0p2 p5 p0 rail rail pmos_rvt nfin=4
Nm0p3 p5 p0 rail rail pmos_rvt nfin=4
Nm0p4 p5 p0 rail rail pmos_rvt nfin=4
Nm0n1 p5 p0 vss vss nmos_rvt nfin=3
Nm0n2 p5 p0 vss vss nmos_rvt nfin=3
Nm0n3 p5 p0 vss vss nmos_rvt nfin=3
Nm0n4 p5 p0 vss vss nmos_rvt nfin=3
Nm1p1 p6 p1 rail rail pmos_rvt nfin=4
Nm1p2 p6 p1 rail rail pmos_rvt nfin=4
Nm1p3 p6 p1 rail rail pmos_rvt nfin=4
Nm1p4 p6 p1 rail rail pmos_rvt nfin=4
Nm1n1 p6 p1 vss vss nmos_rvt nfin=3
Nm1n2 p6 p1 vss vss nmos_rvt nfin=3
Nm1n3 p6 p1 vss vss nmos_rvt nfin=3
Nm1n4 p6 p1 vss vss nmos_rvt nfin=3
Nm2p1 p7 p2 rail rail pmos_rvt nfin=4
Nm2p2 p7 p2 rail rail pmos_rvt nfin=4
Nm2p3 p7 p2 rail rail pmos_rvt nfin=4
Nm2p4 p7 p2 rail rail pmos_rvt nfin=4
Nm2n1 p7 p2 vss vss nmos_rvt nfin=3
Nm2n2 p7 p2 vss vss nmos_rvt nfin=3
Nm2n3 p7 p2 vss vss nmos_rvt nfin=3
Nm2n4 p7 p2 vss vss nmos_rvt nfin=3
Nm3p1 p0 p3 rail rail pmos_rvt nfin=4
Nm3p2 p0 p3 rail rail pmos_rvt nfin=4
Nm3p3 p0 p3 rail rail pmos_rvt nfin=4
Nm3p4 p0 p3 rail rail pmos_rvt nfin=4
Nm3n1 p0 p3 vss vss nmos_rvt nfin=3
Nm3n2 p0 p3 vss vss nmos_rvt nfin=3
Nm3n3 p0 p3 vss vss nmos_rvt nfin=3
Nm3n4 p0 p3 vss vss nmos_rvt nfin=3
Nm4p1 p1 p4 rail rail pmos_rvt nfin=4
Nm4p2 p1 p4 rail rail pmos_rvt nfin=4
Nm4p3 p1 p4 rail rail pmos_rvt nfin=4
Nm4p4 p1 p4 rail rail pmos_rvt nfin=4
Nm4n1 p1 p4 vss vss nmos_rvt nfin=3
Nm4n2 p1 p4 vss vss nmos_rvt nfin=3
Nm4n3 p1 p4 vss vss nmos_rvt nfin=3
Nm4n4 p1 p4 vss vss nmos_rvt nfin=3
Nm5p1 p2 p5 rail rail pmos_rvt nfin=4
Nm5p2 p2 p5 rail rail pmos_rvt nfin=4
Nm5p3 p2 p5 rail rail pmos_rvt nfin=4
Nm5p4 p2 p5 rail rail pmos_rvt nfin=4
Nm5n1 p2 p5 vss vss nmos_rvt nfin=3
Nm5n2 p2 p5 vss vss nmos_rvt nfin=3
Nm5n3 p2 p5 vss vss nmos_rvt nfin=3
Nm5n4 p2 p5 vss vss nmos_rvt nfin=3
Nm6p1 p3 p6 rail rail pmos_rvt nfin=4
Nm6p2 p3 p6 rail rail pmos_rvt nfin=4
Nm6p3 p3 p6 rail rail pmos_rvt nfin=4
Nm6p4 p3 p6 rail rail pmos_rvt nfin=4
Nm6n1 p3 p6 vss vss nmos_rvt nfin=3
Nm6n2 p3 p6 vss vss nmos_rvt nfin=3
Nm6n3 p3 p6 vss vss nmos_rvt nfin=3
Nm6n4 p3 p6 vss vss nmos_rvt nfin=3
Nm7p1 p4 p7 rail rail pmos_rvt nfin=4
Nm7p2 p4 p7 rail rail pmos_rvt nfin=4
Nm7p3 p4 p7 rail rail pmos_rvt nfin=4
Nm7p4 p4 p7 rail rail pmos_rvt nfin=4
Nm7n1 p4 p7 vss vss nmos_rvt nfin=3
Nm7n2 p4 p7 vss vss nmos_rvt nfin=3
Nm7n3 p4 p7 vss vss nmos_rvt nfin=3
Nm7n4 p4 p7 vss vss nmos_rvt nfin=3

* cross-coupling, p(k) against p(k+4)
Nx0p1 p4 p0 rail rail pmos_rvt nfin=1 $ weak, holds the stages differential
Nx0p2 p4 p0 rail rail pmos_rvt nfin=1
Nx0p3 p4 p0 rail rail pmos_rvt nfin=1
Nx0p4 p4 p0 rail rail pmos_rvt nfin=1
Nx0n1 p4 p0 vss vss nmos_rvt nfin=1
Nx0n2 p4 p0 vss vss nmos_rvt nfin=1
Nx0n3 p4 p0 vss vss nmos_rvt nfin=1
Nx0n4 p4 p0 vss vss nmos_rvt nfin=1
Nx1p1 p5 p1 rail rail pmos_rvt nfin=1
Nx1p2 p5 p1 rail rail pmos_rvt nfin=1
Nx1p3 p5 p1 rail rail pmos_rvt nfin=1
Nx1p4 p5 p1 rail rail pmos_rvt nfin=1
Nx1n1 p5 p1 vss vss nmos_rvt nfin=1
Nx1n2 p5 p1 vss vss nmos_rvt nfin=1
Nx1n3 p5 p1 vss vss nmos_rvt nfin=1
Nx1n4 p5 p1 vss vss nmos_rvt nfin=1
Nx2p1 p6 p2 rail rail pmos_rvt nfin=1
Nx2p2 p6 p2 rail rail pmos_rvt nfin=1
Nx2p3 p6 p2 rail rail pmos_rvt nfin=1
Nx2p4 p6 p2 rail rail pmos_rvt nfin=1
Nx2n1 p6 p2 vss vss nmos_rvt nfin=1
Nx2n2 p6 p2 vss vss nmos_rvt nfin=1
Nx2n3 p6 p2 vss vss nmos_rvt nfin=1
Nx2n4 p6 p2 vss vss nmos_rvt nfin=1
Nx3p1 p7 p3 rail rail pmos_rvt nfin=1
Nx3p2 p7 p3 rail rail pmos_rvt nfin=1
Nx3p3 p7 p3 rail rail pmos_rvt nfin=1
Nx3p4 p7 p3 rail rail pmos_rvt nfin=1
Nx3n1 p7 p3 vss vss nmos_rvt nfin=1
Nx3n2 p7 p3 vss vss nmos_rvt nfin=1
Nx3n3 p7 p3 vss vss nmos_rvt nfin=1
Nx3n4 p7 p3 vss vss nmos_rvt nfin=1
Nx4p1 p0 p4 rail rail pmos_rvt nfin=1
Nx4p2 p0 p4 rail rail pmos_rvt nfin=1
Nx4p3 p0 p4 rail rail pmos_rvt nfin=1
Nx4p4 p0 p4 rail rail pmos_rvt nfin=1
Nx4n1 p0 p4 vss vss nmos_rvt nfin=1
Nx4n2 p0 p4 vss vss nmos_rvt nfin=1
Nx4n3 p0 p4 vss vss nmos_rvt nfin=1
Nx4n4 p0 p4 vss vss nmos_rvt nfin=1
Nx5p1 p1 p5 rail rail pmos_rvt nfin=1
Nx5p2 p1 p5 rail rail pmos_rvt nfin=1
Nx5p3 p1 p5 rail rail pmos_rvt nfin=1
Nx5p4 p1 p5 rail rail pmos_rvt nfin=1
Nx5n1 p1 p5 vss vss nmos_rvt nfin=1
Nx5n2 p1 p5 vss vss nmos_rvt nfin=1
Nx5n3 p1 p5 vss vss nmos_rvt nfin=1
Nx5n4 p1 p5 vss vss nmos_rvt nfin=1
Nx6p1 p2 p6 rail rail pmos_rvt nfin=1
Nx6p2 p2 p6 rail rail pmos_rvt nfin=1
Nx6p3 p2 p6 rail rail pmos_rvt nfin=1
Nx6p4 p2 p6 rail rail pmos_rvt nfin=1
Nx6n1 p2 p6 vss vss nmos_rvt nfin=1
Nx6n2 p2 p6 vss vss nmos_rvt nfin=1
Nx6n3 p2 p6 vss vss nmos_rvt nfin=1
Nx6n4 p2 p6 vss vss nmos_rvt nfin=1
Nx7p1 p3 p7 rail rail pmos_rvt nfin=1
Nx7p2 p3 p7 rail rail pmos_rvt nfin=1
Nx7p3 p3 p7 rail rail pmos_rvt nfin=1
Nx7p4 p3 p7 rail rail pmos_rvt nfin=1
Nx7n1 p3 p7 vss vss nmos_rvt nfin=1
Nx7n2 p3 p7 vss vss nmos_rvt nfin=1
Nx7n3 p3 p7 vss vss nmos_rvt nfin=1
Nx7n4 p3 p7 vss vss nmos_rvt nfin=1

* wire load
Cw_bmid bmid vss {cwire}
Cw_fmid fmid vss {cwire}
Cw_sum sum vss {cwire}
Cw_vcs vcs vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_dmid dmid vss {cwire}
Cw_hmid hmid vss {cwire}
Cw_rail rail vss {cwire}
Cw_enb enb vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_p7 p7 vss {cwire}
.ends ring
