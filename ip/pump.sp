* pump: current-steering charge pump, 6-bit binary trim, Icp*R set by vdd alone
.subckt pump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 pump_en out ibias vdd vss

* bias input and enable
Nbias ibias ibias vss vss nmos_rvt nfin=4 $ takes the 10 uA from the bias block
Nenp enb pump_en vdd vdd pmos_rvt nfin=2 $ drives 16 pass-gate fins, two holds and a tail switch
Nenn enb pump_en vss vss nmos_rvt nfin=2 $ drives 16 pass-gate fins, two holds and a tail switch

* unit reference, vdd/2 across Rref
Rset1 vdd vset {200k*rscale}
Rset2 vset vss {200k*rscale}
Nta tail_a ibias vss vss nmos_rvt nfin=2 $ 5 uA tail
Nia1 la x tail_a vss nmos_slvt nfin=2 $ slvt keeps the tail out of triode
Nia2 pr vset tail_a vss nmos_slvt nfin=2 $ slvt keeps the tail out of triode
Nla1 la la vdd vdd pmos_lvt nfin=2 $ mirror load, equal to its pair
Nla2 pr la vdd vdd pmos_lvt nfin=2 $ mirror load, equal to its pair
Nref1 xm pr vdd vdd pmos_lvt nfin=2 $ stacked pair, the unit for the trim sources
Nref2 x pr xm vdd pmos_lvt nfin=2 $ stacked pair, the unit for the trim sources
Rref x vss {174k*rscale}
Cpr pr vdd {2p*cscale}

* binary trim, half the unit current per weight, stacked like the reference
Nb0a b0 pr vdd vdd pmos_lvt nfin=1 $ weight 1, half of the reference
Nb0b d0 pr b0 vdd pmos_lvt nfin=1 $ weight 1, half of the reference
Nb1a b1 pr vdd vdd pmos_lvt nfin=2 $ weight 2
Nb1b d1 pr b1 vdd pmos_lvt nfin=2 $ weight 2
Nb2a b2 pr vdd vdd pmos_lvt nfin=4 $ weight 4
Nb2b d2 pr b2 vdd pmos_lvt nfin=4 $ weight 4
Nb3a b3 pr vdd vdd pmos_lvt nfin=8 $ weight 8
Nb3b d3 pr b3 vdd pmos_lvt nfin=8 $ weight 8
Nb4a b4 pr vdd vdd pmos_lvt nfin=16 $ weight 16
Nb4b d4 pr b4 vdd pmos_lvt nfin=16 $ weight 16
Nb5a b5 pr vdd vdd pmos_lvt nfin=32 $ weight 32
Nb5b d5 pr b5 vdd pmos_lvt nfin=32 $ weight 32
Ns0 d0 icp0 ns vss nmos_slvt nfin=1 $ drop under 20 mV at full bit current
Ns1 d1 icp1 ns vss nmos_slvt nfin=1 $ drop under 20 mV at full bit current
Ns2 d2 icp2 ns vss nmos_slvt nfin=2 $ drop under 20 mV at full bit current
Ns3 d3 icp3 ns vss nmos_slvt nfin=4 $ drop under 20 mV at full bit current
Ns4 d4 icp4 ns vss nmos_slvt nfin=8 $ drop under 20 mV at full bit current
Ns5 d5 icp5 ns vss nmos_slvt nfin=16 $ drop under 20 mV at full bit current

* trim sum, mirrored to the down sources
Nsum1 ns ns nsm vss nmos_lvt nfin=16 $ stacked pair stands in for twice the gate length
Nsum2 nsm ns vss vss nmos_lvt nfin=16 $ stacked pair stands in for twice the gate length

* output sources and steering
Nup su pg vdd vdd pmos_slvt nfin=48 $ stays in saturation at code 63 with out at 0.7 vdd at ss
Nsuo su up_out out vdd pmos_slvt nfin=16 $ about 90 mV drop at code 63
Nsud su up_dum dum vdd pmos_slvt nfin=16 $ equal to Nsuo
Nsdo out dn_out sd vss nmos_slvt nfin=16 $ about 90 mV drop at code 63
Nsdd dum dn_dum sd vss nmos_slvt nfin=16 $ equal to Nsdo
Ndn1 sd ns sdm vss nmos_lvt nfin=32 $ twice Nsum, so Icp is twice the trim sum
Ndn2 sdm ns vss vss nmos_lvt nfin=32 $ twice Nsum, so Icp is twice the trim sum

* steering inputs, each through a pass gate
* While disabled the pass gates open and the holds turn both currents into dum. The sources and
* both bias loops keep running through standby, so the pump is at full current as soon as it wakes.
Npuo1 up_out pump_en upb vss nmos_slvt nfin=4 $ as wide as the detector's driver, to keep the switch edge
Npuo2 up_out enb upb vdd pmos_slvt nfin=4 $ as wide as the detector's driver, to keep the switch edge
Npud1 up_dum pump_en up vss nmos_slvt nfin=4
Npud2 up_dum enb up vdd pmos_slvt nfin=4
Npdo1 dn_out pump_en dn vss nmos_slvt nfin=4
Npdo2 dn_out enb dn vdd pmos_slvt nfin=4
Npdd1 dn_dum pump_en dnb vss nmos_slvt nfin=4
Npdd2 dn_dum enb dnb vdd pmos_slvt nfin=4
Nfuo up_out pump_en vdd vdd pmos_rvt nfin=1 $ holds a static gate, minimum
Nfud up_dum enb vss vss nmos_rvt nfin=1
Nfdo dn_out enb vss vss nmos_rvt nfin=1
Nfdd dn_dum pump_en vdd vdd pmos_rvt nfin=1

* balance loop on the main sources
* Both currents flow through dum whenever neither is steered to out, so an amplifier that holds dum
* at out through pg sets the main up source equal to the main down source, whatever their offsets.
* dum has no other path at DC: a follower there would feed in the difference between its offset and
* the amplifier's. The amplifier reads dum only while both currents flow there (also while
* disabled), because a long one-sided pulse drives dum away and would wind the up current with it.
* While disabled (reset, the band search's set-ups, standby) there are no pulses, and a second tail
* joins the first: at power-up pg starts at the supply on Cpg, and with the enabled tail alone it
* took 2.9 us at tt and 5.8 us slow and cold to bring the up source to the down source's current.
Ntr1 dum up_out trn vss nmos_slvt nfin=2 $ up turned to dum
Ntr2 trn dn_dum dsamp vss nmos_slvt nfin=2 $ dn turned to dum
Ntr3 dum up_dum trp vdd pmos_slvt nfin=2 $ pMOS half, for dum near the upper tap
Ntr4 trp dn_out dsamp vdd pmos_slvt nfin=2 $ pMOS half, for dum near the upper tap
Cs dsamp vss {50f*cscale}
Ntb tail_b ibias vss vss nmos_rvt nfin=1 $ 2.5 uA tail
Ntc tail_c ibias vss vss nmos_rvt nfin=1 m=8 $ 20 uA more while disabled: pg from the supply in under 1 us
Nsc tail_b enb tail_c vss nmos_rvt nfin=2 $ joins it while disabled; rvt leaks little into the enabled tail
Nib1 lb dsamp tail_b vss nmos_slvt nfin=8 m=4 $ four devices a side halve the offset, which moves dum off out
Nib2 pg out tail_b vss nmos_slvt nfin=8 m=4 $ four devices a side halve the offset, which moves dum off out
Nlb1 lb lb vdd vdd pmos_lvt nfin=2 m=4 $ mirror load, four devices as the pair
Nlb2 pg lb vdd vdd pmos_lvt nfin=2 m=4 $ mirror load, four devices as the pair
Cpg pg vdd {32p*cscale} $ slow loop while enabled, at most 0.08 mV/ns on pg
Cdum dum vss {50f*cscale}

* wire load
Cw_enb enb vss {cwire}
Cw_vset vset vss {cwire}
Cw_tail_a tail_a vss {cwire}
Cw_la la vss {cwire}
Cw_pr pr vss {cwire}
Cw_x x vss {cwire}
Cw_xm xm vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_ns ns vss {cwire}
Cw_pg pg vss {cwire}
Cw_nsm nsm vss {cwire}
Cw_sdm sdm vss {cwire}
Cw_su su vss {cwire}
Cw_sd sd vss {cwire}
Cw_dum dum vss {cwire}
Cw_trn trn vss {cwire}
Cw_trp trp vss {cwire}
Cw_dsamp dsamp vss {cwire}
Cw_tail_b tail_b vss {cwire}
Cw_tail_c tail_c vss {cwire}
Cw_lb lb vss {cwire}
Cw_out out vss {cwire}
Cw_up_out up_out vss {cwire}
Cw_up_dum up_dum vss {cwire}
Cw_dn_out dn_out vss {cwire}
Cw_dn_dum dn_dum vss {cwire}
.ends pump
