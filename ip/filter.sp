* filter: series R and C1 from vctrl, with a preset to the ladder taps
.subckt filter vctrl preset0 preset1 vl vm vh vdd vss

* loop filter, C2 is the canceller's
R1 vctrl c1top {16k*rscale}
C1 c1top vss {7p*cscale}

* preset decode
Np0bp p0b preset0 vdd vdd pmos_rvt nfin=1 $ static, minimum
Np0bn p0b preset0 vss vss nmos_rvt nfin=1 $ static, minimum
Np1bp p1b preset1 vdd vdd pmos_rvt nfin=1 $ static, minimum
Np1bn p1b preset1 vss vss nmos_rvt nfin=1 $ static, minimum
Nlp1 lx p0b vdd vdd pmos_rvt nfin=4 $ series pair of the NOR, twice the nMOS
Nlp2 sel_l preset1 lx vdd pmos_rvt nfin=4 $ series pair of the NOR, twice the nMOS
Nln1 sel_l p0b vss vss nmos_rvt nfin=2 $ drives the vl switch gates
Nln2 sel_l preset1 vss vss nmos_rvt nfin=2 $ drives the vl switch gates
Nmp1 mx p1b vdd vdd pmos_rvt nfin=4 $ series pair of the NOR, twice the nMOS
Nmp2 sel_m preset0 mx vdd pmos_rvt nfin=4 $ series pair of the NOR, twice the nMOS
Nmn1 sel_m p1b vss vss nmos_rvt nfin=2 $ drives the vm nMOS gates and the inverter
Nmn2 sel_m preset0 vss vss nmos_rvt nfin=2 $ drives the vm nMOS gates and the inverter
Nmbp sel_mb sel_m vdd vdd pmos_rvt nfin=2 $ drives the vm pMOS gates
Nmbn sel_mb sel_m vss vss nmos_rvt nfin=2 $ drives the vm pMOS gates
Nhp1 sel_hb preset0 vdd vdd pmos_rvt nfin=2 $ drives the vh switch gates
Nhp2 sel_hb preset1 vdd vdd pmos_rvt nfin=2 $ drives the vh switch gates
Nhn1 sel_hb preset0 hx vss nmos_rvt nfin=4 $ series pair of the NAND, twice the pMOS
Nhn2 hx preset1 vss vss nmos_rvt nfin=4 $ series pair of the NAND, twice the pMOS

* Bleeders on the gates' inner nodes. Released, both presets are low and each of these nodes sits
* between two off devices, and at -40 C ngspice found no operating point for the filter bench.
Rkl lx vss {1meg*rscale} $ far above the stack's on resistance, under 1 uA while presetting
Rkm mx vss {1meg*rscale}
Rkh hx vss {1meg*rscale}

* preset switches, nMOS to vl, pMOS to vh, both to vm
Nlc c1top sel_l vl vss nmos_lvt nfin=160 $ lvt, rvt at 96 fins took 23 ns at ss; held 0.2 V under its source in lock
Nlv vctrl sel_l vl vss nmos_lvt nfin=8 $ holds vctrl against leakage and comparator kick, 0.7 mV of injection onto C2
Nhc c1top sel_hb vh vdd pmos_lvt nfin=256 $ lvt, rvt at 224 fins took 19 ns at ss; gate 0.2 V over its source in lock
Nhv vctrl sel_hb vh vdd pmos_lvt nfin=8 $ holds vctrl against leakage and comparator kick, 0.7 mV of injection onto C2
Nmcn c1top sel_m vm vss nmos_lvt nfin=96 $ lvt, as rvt is too weak at mid-rail; settles C1 in 20 ns at ss
Nmcp c1top sel_mb vm vdd pmos_lvt nfin=96 $ lvt, as rvt is too weak at mid-rail; settles C1 in 20 ns at ss
Nmvn vctrl sel_m vm vss nmos_lvt nfin=8 $ holds vctrl against leakage and comparator kick
Nmvp vctrl sel_mb vm vdd pmos_lvt nfin=8 $ holds vctrl against leakage and comparator kick

* wire load
Cw_vctrl vctrl vss {cwire}
Cw_c1top c1top vss {cwire}
Cw_p0b p0b vss {cwire}
Cw_p1b p1b vss {cwire}
Cw_lx lx vss {cwire}
Cw_mx mx vss {cwire}
Cw_hx hx vss {cwire}
Cw_sel_l sel_l vss {cwire}
Cw_sel_m sel_m vss {cwire}
Cw_sel_mb sel_mb vss {cwire}
Cw_sel_hb sel_hb vss {cwire}
.ends filter
