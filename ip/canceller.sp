* canceller: holds each cycle's pump charge off vctrl until S4
.subckt canceller pump_out vctrl s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd vss

* held pair A and C on the pump output, B tracking vctrl
Ca pump_out vss {50f*cscale}
Cc pump_out vss {50f*cscale}
Cb vctrl vss {50f*cscale}

* join in S4 or in bypass
Njnp1 jn s4b vdd vdd pmos_rvt nfin=2 $ NAND, drives 8 fins of gate
Njnp2 jn cancel_on vdd vdd pmos_rvt nfin=2 $ NAND, drives 8 fins of gate
Njnn1 jn s4b jx vss nmos_rvt nfin=2 $ series pair of the NAND
Njnn2 jx cancel_on vss vss nmos_rvt nfin=2 $ series pair of the NAND
Njpp1 jy s4 vdd vdd pmos_rvt nfin=4 $ series pair of the NOR, twice the nMOS
Njpp2 jp cancel_onb jy vdd pmos_rvt nfin=4 $ series pair of the NOR, twice the nMOS
Njpn1 jp s4 vss vss nmos_rvt nfin=2 $ NOR, edges matched to the NAND
Njpn2 jp cancel_onb vss vss nmos_rvt nfin=2 $ NOR, edges matched to the NAND

* join switch with half-size dummies on both sides
Ntgn pump_out jn vctrl vss nmos_slvt nfin=8 $ about 1 kOhm with its pair at mid-rail
Ntgp pump_out jp vctrl vdd pmos_slvt nfin=8 $ about 1 kOhm with its pair at mid-rail
Ndnp pump_out jp pump_out vss nmos_slvt nfin=4 $ takes back half of Ntgn's channel charge
Ndnv vctrl jp vctrl vss nmos_slvt nfin=4 $ takes back half of Ntgn's channel charge
Ndpp pump_out jn pump_out vdd pmos_slvt nfin=4 $ takes back half of Ntgp's channel charge
Ndpv vctrl jn vctrl vdd pmos_slvt nfin=4 $ takes back half of Ntgp's channel charge

* wire load
Cw_jn jn vss {cwire}
Cw_jp jp vss {cwire}
Cw_jx jx vss {cwire}
Cw_jy jy vss {cwire}
.ends canceller
