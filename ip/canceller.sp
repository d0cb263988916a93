* canceller: pump charge held on A and C in S1, handed to vctrl in two halves in S2 and S4
.subckt canceller pump_out vctrl s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd vss

* B stays on vctrl, A and C take the pump's charge together and hand it over one at a time
Ca a vss {25f*cscale} $ half the hold, small so that its hand-over gives B 80 % of its excess
Cb vctrl vss {100f*cscale} $ two thirds of C2, so vctrl keeps 100 fF while A and C are off it
Cc c vss {25f*cscale} $ equal to A

* A and C on the pump in S1 or in bypass. One gate drive serves both, so that they open at
* the same instant and carry the same injection into their hand-overs.
Npp1 gp s1b vdd vdd pmos_rvt nfin=1 $ NAND2, one fin
Npp2 gp cancel_on vdd vdd pmos_rvt nfin=1 $ NAND2, one fin
Nnp1 gp s1b gp1 vss nmos_rvt nfin=2 $ series pair, two fins each
Nnp2 gp1 cancel_on vss vss nmos_rvt nfin=2 $ series pair, two fins each
Nppb gpb gp vdd vdd pmos_rvt nfin=2 $ two switch gates
Nnpb gpb gp vss vss nmos_rvt nfin=2 $ two switch gates
Nsan pump_out gp a vss nmos_slvt nfin=2 $ two fins, little channel charge onto the held plate
Nsap pump_out gpb a vdd pmos_slvt nfin=2 $ two fins, little channel charge onto the held plate
Nscn pump_out gp c vss nmos_slvt nfin=2 $ equal to the A switch
Nscp pump_out gpb c vdd pmos_slvt nfin=2 $ equal to the A switch

* A on vctrl in S2 or in bypass
Npx1 gx s2b vdd vdd pmos_rvt nfin=1 $ NAND2, same drive as its twin for S4
Npx2 gx cancel_on vdd vdd pmos_rvt nfin=1 $ NAND2, same drive as its twin for S4
Nnx1 gx s2b gx1 vss nmos_rvt nfin=2 $ series pair, two fins each
Nnx2 gx1 cancel_on vss vss nmos_rvt nfin=2 $ series pair, two fins each
Npxb gxb gx vdd vdd pmos_rvt nfin=1 $ one switch gate
Nnxb gxb gx vss vss nmos_rvt nfin=1 $ one switch gate
Nsxn a gx vctrl vss nmos_slvt nfin=2 $ two fins, little channel charge onto vctrl
Nsxp a gxb vctrl vdd pmos_slvt nfin=2 $ two fins, little channel charge onto vctrl

* C on vctrl in S4 or in bypass, a copy of the S2 path
Npy1 gy s4b vdd vdd pmos_rvt nfin=1 $ copy of the S2 path
Npy2 gy cancel_on vdd vdd pmos_rvt nfin=1 $ copy of the S2 path
Nny1 gy s4b gy1 vss nmos_rvt nfin=2 $ copy of the S2 path
Nny2 gy1 cancel_on vss vss nmos_rvt nfin=2 $ copy of the S2 path
Npyb gyb gy vdd vdd pmos_rvt nfin=1 $ copy of the S2 path
Nnyb gyb gy vss vss nmos_rvt nfin=1 $ copy of the S2 path
Nsyn c gy vctrl vss nmos_slvt nfin=2 $ copy of the S2 switch
Nsyp c gyb vctrl vdd pmos_slvt nfin=2 $ copy of the S2 switch

* wire load
Cw_a a vss {cwire}
Cw_c c vss {cwire}
Cw_gp gp vss {cwire}
Cw_gp1 gp1 vss {cwire}
Cw_gpb gpb vss {cwire}
Cw_gx gx vss {cwire}
Cw_gx1 gx1 vss {cwire}
Cw_gxb gxb vss {cwire}
Cw_gy gy vss {cwire}
Cw_gy1 gy1 vss {cwire}
Cw_gyb gyb vss {cwire}
.ends canceller
