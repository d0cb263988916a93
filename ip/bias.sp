* bias: constant-gm reference, three 10 uA pMOS outputs
.subckt bias en ibias_pump ibias_ring ibias_comp vdd vss

* enable
Nenp enb en vdd vdd pmos_rvt nfin=1 $ static control
Nenn enb en vss vss nmos_rvt nfin=1 $ static control

* core, 5 uA a branch, set by R1 and the 4:1 nMOS ratio
Ncp1 ngate pgate vdd vdd pmos_lvt nfin=1 $ half the output mirror
Ncn1 ngate ngate vss vss nmos_lvt nfin=1 $ unit device of the 4:1 ratio
Ncp2 pgate pgate vdd vdd pmos_lvt nfin=1 $ half the output mirror
Ncn2 pgate ngate source vss nmos_lvt nfin=1 m=4 $ four repeated units for the ratio
R1 source vss {14k*rscale}

* outputs, twice the core current
Nout1 ibias_pump pgate vdd vdd pmos_lvt nfin=2 $ 2x core branch
Nout2 ibias_ring pgate vdd vdd pmos_lvt nfin=2 $ 2x core branch
Nout3 ibias_comp pgate vdd vdd pmos_lvt nfin=2 $ 2x core branch

* shutdown
Noffp pgate en vdd vdd pmos_lvt nfin=1 $ only holds the gate line
Noffn ngate enb vss vss nmos_lvt nfin=1 $ only holds the gate line

* start-up: kick is NOR(ngate, enb), high only while enabled and ngate is near 0
Nstp1 start enb vdd vdd pmos_rvt nfin=1 $ weak pull-up keeps the NOR threshold low
Nstp2 kick ngate start vdd pmos_rvt nfin=1 $ weak pull-up keeps the NOR threshold low
Nstn1 kick ngate vss vss nmos_lvt nfin=2 $ strong so kick drops once current flows
Nstn2 kick enb vss vss nmos_rvt nfin=1 $ holds kick low when off
Nkick pgate kick ngate vss nmos_lvt nfin=1 $ pulls pgate toward ngate, current into Ncn1

Cw_enb enb vss {cwire}
Cw_ngate ngate vss {cwire}
Cw_pgate pgate vss {cwire}
Cw_source source vss {cwire}
Cw_start start vss {cwire}
Cw_kick kick vss {cwire}
Cw_ibias_pump ibias_pump vss {cwire}
Cw_ibias_ring ibias_ring vss {cwire}
Cw_ibias_comp ibias_comp vss {cwire}
.ends bias
