* wincomp: threshold ladder and four clocked comparators on vctrl
.subckt wincomp vctrl clk vl vm vh above below out_high out_low ibias vdd vss

* threshold ladder, 1 kOhm so a tap presets the 7 pF filter node within 20 ns
R1 vdd tap80 {200*rscale}
R2 tap80 vh {100*rscale}
R3 vh vm {200*rscale}
R4 vm vl {200*rscale}
R5 vl tap20 {100*rscale}
R6 tap20 vss {200*rscale}

* bias line from the bias block ends in its diode
Nbias ibias ibias vss vss nmos_lvt nfin=2 $ sets the bias line as the pump and ring do

* decisions while clk is low, half a cycle clear of the rising edge
Nck1p strobe clk vdd vdd pmos_lvt nfin=1 $ drives four tails
Nck1n strobe clk vss vss nmos_lvt nfin=1 $ drives four tails
Nck2p strobeb strobe vdd vdd pmos_lvt nfin=1 $ drives two tails
Nck2n strobeb strobe vss vss nmos_lvt nfin=1 $ drives two tails

* above: nMOS StrongARM, vctrl against vh
Nhat ha_tail strobe vss vss nmos_lvt nfin=2 $ as wide as one input device
Nhai1 ha_x1 vctrl ha_tail vss nmos_lvt nfin=2 $ two fins, small gate coupling into vctrl
Nhai2 ha_x2 vh ha_tail vss nmos_lvt nfin=2 $ matches the vctrl side
Nhan1 ha_set ha_reset ha_x1 vss nmos_lvt nfin=1 $ minimum, 2 ns to decide
Nhan2 ha_reset ha_set ha_x2 vss nmos_lvt nfin=1 $ minimum, 2 ns to decide
Nhap1 ha_set ha_reset vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to decide
Nhap2 ha_reset ha_set vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to decide
Nhar1 ha_set strobe vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to reset
Nhar2 ha_reset strobe vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to reset
Nhar3 ha_x1 strobe vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to reset
Nhar4 ha_x2 strobe vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to reset
* above: NAND latch holds the decision through reset
Nhaap1 above ha_set vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nhaap2 above ha_b vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nhaan1 above ha_set haa_mid vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nhaan2 haa_mid ha_b vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nhabp1 ha_b ha_reset vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nhabp2 ha_b above vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nhabn1 ha_b ha_reset hab_mid vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nhabn2 hab_mid above vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate

* out_high: nMOS StrongARM, vctrl against tap80
Nhht hh_tail strobe vss vss nmos_lvt nfin=2 $ as wide as one input device
Nhhi1 hh_x1 vctrl hh_tail vss nmos_lvt nfin=2 $ two fins, small gate coupling into vctrl
Nhhi2 hh_x2 tap80 hh_tail vss nmos_lvt nfin=2 $ matches the vctrl side
Nhhn1 hh_set hh_reset hh_x1 vss nmos_lvt nfin=1 $ minimum, 2 ns to decide
Nhhn2 hh_reset hh_set hh_x2 vss nmos_lvt nfin=1 $ minimum, 2 ns to decide
Nhhp1 hh_set hh_reset vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to decide
Nhhp2 hh_reset hh_set vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to decide
Nhhr1 hh_set strobe vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to reset
Nhhr2 hh_reset strobe vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to reset
Nhhr3 hh_x1 strobe vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to reset
Nhhr4 hh_x2 strobe vdd vdd pmos_lvt nfin=1 $ minimum, 2 ns to reset
* out_high: NAND latch holds the decision through reset
Nhhap1 out_high hh_set vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nhhap2 out_high hh_b vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nhhan1 out_high hh_set hha_mid vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nhhan2 hha_mid hh_b vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nhhbp1 hh_b hh_reset vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nhhbp2 hh_b out_high vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nhhbn1 hh_b hh_reset hhb_mid vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nhhbn2 hhb_mid out_high vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate

* below: pMOS StrongARM, vctrl against vl
Nlat la_tail strobeb vdd vdd pmos_lvt nfin=2 $ as wide as one input device
Nlai1 la_x1 vctrl la_tail vdd pmos_lvt nfin=2 $ two fins, small gate coupling into vctrl
Nlai2 la_x2 vl la_tail vdd pmos_lvt nfin=2 $ matches the vctrl side
Nlap1 la_set la_reset la_x1 vdd pmos_lvt nfin=1 $ minimum, 2 ns to decide
Nlap2 la_reset la_set la_x2 vdd pmos_lvt nfin=1 $ minimum, 2 ns to decide
Nlan1 la_set la_reset vss vss nmos_lvt nfin=1 $ minimum, 2 ns to decide
Nlan2 la_reset la_set vss vss nmos_lvt nfin=1 $ minimum, 2 ns to decide
Nlar1 la_set strobeb vss vss nmos_lvt nfin=1 $ minimum, 2 ns to reset
Nlar2 la_reset strobeb vss vss nmos_lvt nfin=1 $ minimum, 2 ns to reset
Nlar3 la_x1 strobeb vss vss nmos_lvt nfin=1 $ minimum, 2 ns to reset
Nlar4 la_x2 strobeb vss vss nmos_lvt nfin=1 $ minimum, 2 ns to reset
* below: NOR latch holds the decision through reset
Nlaap1 laa_mid la_reset vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nlaap2 below la_b laa_mid vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nlaan1 below la_reset vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nlaan2 below la_b vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nlabp1 lab_mid la_set vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nlabp2 la_b below lab_mid vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nlabn1 la_b la_set vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nlabn2 la_b below vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate

* out_low: pMOS StrongARM, vctrl against tap20
Nllt ll_tail strobeb vdd vdd pmos_lvt nfin=2 $ as wide as one input device
Nlli1 ll_x1 vctrl ll_tail vdd pmos_lvt nfin=2 $ two fins, small gate coupling into vctrl
Nlli2 ll_x2 tap20 ll_tail vdd pmos_lvt nfin=2 $ matches the vctrl side
Nllp1 ll_set ll_reset ll_x1 vdd pmos_lvt nfin=1 $ minimum, 2 ns to decide
Nllp2 ll_reset ll_set ll_x2 vdd pmos_lvt nfin=1 $ minimum, 2 ns to decide
Nlln1 ll_set ll_reset vss vss nmos_lvt nfin=1 $ minimum, 2 ns to decide
Nlln2 ll_reset ll_set vss vss nmos_lvt nfin=1 $ minimum, 2 ns to decide
Nllr1 ll_set strobeb vss vss nmos_lvt nfin=1 $ minimum, 2 ns to reset
Nllr2 ll_reset strobeb vss vss nmos_lvt nfin=1 $ minimum, 2 ns to reset
Nllr3 ll_x1 strobeb vss vss nmos_lvt nfin=1 $ minimum, 2 ns to reset
Nllr4 ll_x2 strobeb vss vss nmos_lvt nfin=1 $ minimum, 2 ns to reset
* out_low: NOR latch holds the decision through reset
Nllap1 lla_mid ll_reset vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nllap2 out_low ll_b lla_mid vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nllan1 out_low ll_reset vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nllan2 out_low ll_b vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nllbp1 llb_mid ll_set vdd vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nllbp2 ll_b out_low llb_mid vdd pmos_rvt nfin=1 $ minimum, drives one logic gate
Nllbn1 ll_b ll_set vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate
Nllbn2 ll_b out_low vss vss nmos_rvt nfin=1 $ minimum, drives one logic gate

Cw_tap80 tap80 vss {cwire}
Cw_vh vh vss {cwire}
Cw_vm vm vss {cwire}
Cw_vl vl vss {cwire}
Cw_tap20 tap20 vss {cwire}
Cw_strobe strobe vss {cwire}
Cw_strobeb strobeb vss {cwire}
Cw_ha_tail ha_tail vss {cwire}
Cw_ha_x1 ha_x1 vss {cwire}
Cw_ha_x2 ha_x2 vss {cwire}
Cw_ha_set ha_set vss {cwire}
Cw_ha_reset ha_reset vss {cwire}
Cw_above above vss {cwire}
Cw_ha_b ha_b vss {cwire}
Cw_haa_mid haa_mid vss {cwire}
Cw_hab_mid hab_mid vss {cwire}
Cw_hh_tail hh_tail vss {cwire}
Cw_hh_x1 hh_x1 vss {cwire}
Cw_hh_x2 hh_x2 vss {cwire}
Cw_hh_set hh_set vss {cwire}
Cw_hh_reset hh_reset vss {cwire}
Cw_out_high out_high vss {cwire}
Cw_hh_b hh_b vss {cwire}
Cw_hha_mid hha_mid vss {cwire}
Cw_hhb_mid hhb_mid vss {cwire}
Cw_la_tail la_tail vss {cwire}
Cw_la_x1 la_x1 vss {cwire}
Cw_la_x2 la_x2 vss {cwire}
Cw_la_set la_set vss {cwire}
Cw_la_reset la_reset vss {cwire}
Cw_laa_mid laa_mid vss {cwire}
Cw_below below vss {cwire}
Cw_la_b la_b vss {cwire}
Cw_lab_mid lab_mid vss {cwire}
Cw_ll_tail ll_tail vss {cwire}
Cw_ll_x1 ll_x1 vss {cwire}
Cw_ll_x2 ll_x2 vss {cwire}
Cw_ll_set ll_set vss {cwire}
Cw_ll_reset ll_reset vss {cwire}
Cw_lla_mid lla_mid vss {cwire}
Cw_out_low out_low vss {cwire}
Cw_ll_b ll_b vss {cwire}
Cw_llb_mid llb_mid vss {cwire}
.ends wincomp
