* divider: four 2/3 cells, ratio 16 + p, fdiv retimed on the first cell
.subckt divider in p0 p1 p2 p3 fdiv vdd vss

* cell 0
Nc0p clk0_b in vdd vdd pmos_lvt nfin=1 $ local clock complement
Nc0n clk0_b in vss vss nmos_lvt nfin=1 $ local clock complement
Na0p1 div0_aoi mod0 vdd vdd pmos_lvt nfin=1 $ full input rate
Na0p2 div0_aoi p0 vdd vdd pmos_lvt nfin=1 $ full input rate
Na0p3 div0_d div0_q div0_aoi vdd pmos_lvt nfin=1 $ full input rate
Na0n1 div0_d div0_q vss vss nmos_lvt nfin=1 $ full input rate
Na0n2 div0_d mod0 div0_and vss nmos_lvt nfin=1 $ full input rate
Na0n3 div0_and p0 vss vss nmos_lvt nfin=1 $ full input rate
Nf0tmn div0_master clk0_b div0_d vss nmos_lvt nfin=1 $ full input rate
Nf0tmp div0_master in div0_d vdd pmos_lvt nfin=1 $ full input rate
Nf0imp div0_masterb div0_master vdd vdd pmos_lvt nfin=1 $ full input rate
Nf0imn div0_masterb div0_master vss vss nmos_lvt nfin=1 $ full input rate
Nf0kmp1 f0km_up div0_masterb vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf0kmp2 div0_master clk0_b f0km_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf0kmn2 div0_master in f0km_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf0kmn1 f0km_dn div0_masterb vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf0tsn div0_slave in div0_masterb vss nmos_lvt nfin=1 $ full input rate
Nf0tsp div0_slave clk0_b div0_masterb vdd pmos_lvt nfin=1 $ full input rate
Nf0isp div0_q div0_slave vdd vdd pmos_lvt nfin=1 $ full input rate
Nf0isn div0_q div0_slave vss vss nmos_lvt nfin=1 $ full input rate
Nf0ksp1 f0ks_up div0_q vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf0ksp2 div0_slave in f0ks_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf0ksn2 div0_slave clk0_b f0ks_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf0ksn1 f0ks_dn div0_q vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Ng0p1 mod0_d mod1 vdd vdd pmos_lvt nfin=1 $ full input rate
Ng0p2 mod0_d div0_q vdd vdd pmos_lvt nfin=1 $ full input rate
Ng0n1 mod0_d mod1 mod0_and vss nmos_lvt nfin=1 $ full input rate
Ng0n2 mod0_and div0_q vss vss nmos_lvt nfin=1 $ full input rate
Nm0tmn mod0b_master clk0_b mod0_d vss nmos_lvt nfin=1 $ full input rate
Nm0tmp mod0b_master in mod0_d vdd pmos_lvt nfin=1 $ full input rate
Nm0imp mod0b_masterb mod0b_master vdd vdd pmos_lvt nfin=1 $ full input rate
Nm0imn mod0b_masterb mod0b_master vss vss nmos_lvt nfin=1 $ full input rate
Nm0kmp1 m0km_up mod0b_masterb vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm0kmp2 mod0b_master clk0_b m0km_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm0kmn2 mod0b_master in m0km_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm0kmn1 m0km_dn mod0b_masterb vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm0tsn mod0b_slave in mod0b_masterb vss nmos_lvt nfin=1 $ full input rate
Nm0tsp mod0b_slave clk0_b mod0b_masterb vdd pmos_lvt nfin=1 $ full input rate
Nm0isp mod0b_q mod0b_slave vdd vdd pmos_lvt nfin=1 $ full input rate
Nm0isn mod0b_q mod0b_slave vss vss nmos_lvt nfin=1 $ full input rate
Nm0ksp1 m0ks_up mod0b_q vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm0ksp2 mod0b_slave in m0ks_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm0ksn2 mod0b_slave clk0_b m0ks_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm0ksn1 m0ks_dn mod0b_q vss vss nmos_rvt nfin=1 $ keeper, weak is enough
No0p mod0 mod0b_q vdd vdd pmos_lvt nfin=1 $ full input rate
No0n mod0 mod0b_q vss vss nmos_lvt nfin=1 $ full input rate

* cell 1
Nc1p clk1_b div0_q vdd vdd pmos_lvt nfin=1 $ local clock complement
Nc1n clk1_b div0_q vss vss nmos_lvt nfin=1 $ local clock complement
Na1p1 div1_aoi mod1 vdd vdd pmos_lvt nfin=1 $ up to half input rate
Na1p2 div1_aoi p1 vdd vdd pmos_lvt nfin=1 $ up to half input rate
Na1p3 div1_d div1_q div1_aoi vdd pmos_lvt nfin=1 $ up to half input rate
Na1n1 div1_d div1_q vss vss nmos_lvt nfin=1 $ up to half input rate
Na1n2 div1_d mod1 div1_and vss nmos_lvt nfin=1 $ up to half input rate
Na1n3 div1_and p1 vss vss nmos_lvt nfin=1 $ up to half input rate
Nf1tmn div1_master clk1_b div1_d vss nmos_lvt nfin=1 $ up to half input rate
Nf1tmp div1_master div0_q div1_d vdd pmos_lvt nfin=1 $ up to half input rate
Nf1imp div1_masterb div1_master vdd vdd pmos_lvt nfin=1 $ up to half input rate
Nf1imn div1_masterb div1_master vss vss nmos_lvt nfin=1 $ up to half input rate
Nf1kmp1 f1km_up div1_masterb vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf1kmp2 div1_master clk1_b f1km_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf1kmn2 div1_master div0_q f1km_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf1kmn1 f1km_dn div1_masterb vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf1tsn div1_slave div0_q div1_masterb vss nmos_lvt nfin=1 $ up to half input rate
Nf1tsp div1_slave clk1_b div1_masterb vdd pmos_lvt nfin=1 $ up to half input rate
Nf1isp div1_q div1_slave vdd vdd pmos_lvt nfin=1 $ up to half input rate
Nf1isn div1_q div1_slave vss vss nmos_lvt nfin=1 $ up to half input rate
Nf1ksp1 f1ks_up div1_q vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf1ksp2 div1_slave div0_q f1ks_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf1ksn2 div1_slave clk1_b f1ks_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf1ksn1 f1ks_dn div1_q vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Ng1p1 mod1_d mod2 vdd vdd pmos_lvt nfin=1 $ up to half input rate
Ng1p2 mod1_d div1_q vdd vdd pmos_lvt nfin=1 $ up to half input rate
Ng1n1 mod1_d mod2 mod1_and vss nmos_lvt nfin=1 $ up to half input rate
Ng1n2 mod1_and div1_q vss vss nmos_lvt nfin=1 $ up to half input rate
Nm1tmn mod1b_master clk1_b mod1_d vss nmos_lvt nfin=1 $ up to half input rate
Nm1tmp mod1b_master div0_q mod1_d vdd pmos_lvt nfin=1 $ up to half input rate
Nm1imp mod1b_masterb mod1b_master vdd vdd pmos_lvt nfin=1 $ up to half input rate
Nm1imn mod1b_masterb mod1b_master vss vss nmos_lvt nfin=1 $ up to half input rate
Nm1kmp1 m1km_up mod1b_masterb vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm1kmp2 mod1b_master clk1_b m1km_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm1kmn2 mod1b_master div0_q m1km_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm1kmn1 m1km_dn mod1b_masterb vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm1tsn mod1b_slave div0_q mod1b_masterb vss nmos_lvt nfin=1 $ up to half input rate
Nm1tsp mod1b_slave clk1_b mod1b_masterb vdd pmos_lvt nfin=1 $ up to half input rate
Nm1isp mod1b_q mod1b_slave vdd vdd pmos_lvt nfin=1 $ up to half input rate
Nm1isn mod1b_q mod1b_slave vss vss nmos_lvt nfin=1 $ up to half input rate
Nm1ksp1 m1ks_up mod1b_q vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm1ksp2 mod1b_slave div0_q m1ks_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm1ksn2 mod1b_slave clk1_b m1ks_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm1ksn1 m1ks_dn mod1b_q vss vss nmos_rvt nfin=1 $ keeper, weak is enough
No1p mod1 mod1b_q vdd vdd pmos_lvt nfin=1 $ up to half input rate
No1n mod1 mod1b_q vss vss nmos_lvt nfin=1 $ up to half input rate

* cell 2
Nc2p clk2_b div1_q vdd vdd pmos_rvt nfin=1 $ local clock complement
Nc2n clk2_b div1_q vss vss nmos_rvt nfin=1 $ local clock complement
Na2p1 div2_aoi mod2 vdd vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Na2p2 div2_aoi p2 vdd vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Na2p3 div2_d div2_q div2_aoi vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Na2n1 div2_d div2_q vss vss nmos_rvt nfin=1 $ quarter rate, low leakage
Na2n2 div2_d mod2 div2_and vss nmos_rvt nfin=1 $ quarter rate, low leakage
Na2n3 div2_and p2 vss vss nmos_rvt nfin=1 $ quarter rate, low leakage
Nf2tmn div2_master clk2_b div2_d vss nmos_rvt nfin=1 $ quarter rate, low leakage
Nf2tmp div2_master div1_q div2_d vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Nf2imp div2_masterb div2_master vdd vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Nf2imn div2_masterb div2_master vss vss nmos_rvt nfin=1 $ quarter rate, low leakage
Nf2kmp1 f2km_up div2_masterb vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf2kmp2 div2_master clk2_b f2km_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf2kmn2 div2_master div1_q f2km_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf2kmn1 f2km_dn div2_masterb vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf2tsn div2_slave div1_q div2_masterb vss nmos_rvt nfin=1 $ quarter rate, low leakage
Nf2tsp div2_slave clk2_b div2_masterb vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Nf2isp div2_q div2_slave vdd vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Nf2isn div2_q div2_slave vss vss nmos_rvt nfin=1 $ quarter rate, low leakage
Nf2ksp1 f2ks_up div2_q vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf2ksp2 div2_slave div1_q f2ks_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf2ksn2 div2_slave clk2_b f2ks_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf2ksn1 f2ks_dn div2_q vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Ng2p1 mod2_d mod3 vdd vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Ng2p2 mod2_d div2_q vdd vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Ng2n1 mod2_d mod3 mod2_and vss nmos_rvt nfin=1 $ quarter rate, low leakage
Ng2n2 mod2_and div2_q vss vss nmos_rvt nfin=1 $ quarter rate, low leakage
Nm2tmn mod2b_master clk2_b mod2_d vss nmos_rvt nfin=1 $ quarter rate, low leakage
Nm2tmp mod2b_master div1_q mod2_d vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Nm2imp mod2b_masterb mod2b_master vdd vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Nm2imn mod2b_masterb mod2b_master vss vss nmos_rvt nfin=1 $ quarter rate, low leakage
Nm2kmp1 m2km_up mod2b_masterb vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm2kmp2 mod2b_master clk2_b m2km_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm2kmn2 mod2b_master div1_q m2km_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm2kmn1 m2km_dn mod2b_masterb vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm2tsn mod2b_slave div1_q mod2b_masterb vss nmos_rvt nfin=1 $ quarter rate, low leakage
Nm2tsp mod2b_slave clk2_b mod2b_masterb vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Nm2isp mod2b_q mod2b_slave vdd vdd pmos_rvt nfin=1 $ quarter rate, low leakage
Nm2isn mod2b_q mod2b_slave vss vss nmos_rvt nfin=1 $ quarter rate, low leakage
Nm2ksp1 m2ks_up mod2b_q vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm2ksp2 mod2b_slave div1_q m2ks_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm2ksn2 mod2b_slave clk2_b m2ks_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm2ksn1 m2ks_dn mod2b_q vss vss nmos_rvt nfin=1 $ keeper, weak is enough
No2p mod2 mod2b_q vdd vdd pmos_rvt nfin=1 $ quarter rate, low leakage
No2n mod2 mod2b_q vss vss nmos_rvt nfin=1 $ quarter rate, low leakage

* cell 3
Nc3p clk3_b div2_q vdd vdd pmos_rvt nfin=1 $ local clock complement
Nc3n clk3_b div2_q vss vss nmos_rvt nfin=1 $ local clock complement
Na3p1 div3_aoi mod3 vdd vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Na3p2 div3_aoi p3 vdd vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Na3p3 div3_d div3_q div3_aoi vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Na3n1 div3_d div3_q vss vss nmos_rvt nfin=1 $ eighth rate, low leakage
Na3n2 div3_d mod3 div3_and vss nmos_rvt nfin=1 $ eighth rate, low leakage
Na3n3 div3_and p3 vss vss nmos_rvt nfin=1 $ eighth rate, low leakage
Nf3tmn div3_master clk3_b div3_d vss nmos_rvt nfin=1 $ eighth rate, low leakage
Nf3tmp div3_master div2_q div3_d vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Nf3imp div3_masterb div3_master vdd vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Nf3imn div3_masterb div3_master vss vss nmos_rvt nfin=1 $ eighth rate, low leakage
Nf3kmp1 f3km_up div3_masterb vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf3kmp2 div3_master clk3_b f3km_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf3kmn2 div3_master div2_q f3km_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf3kmn1 f3km_dn div3_masterb vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf3tsn div3_slave div2_q div3_masterb vss nmos_rvt nfin=1 $ eighth rate, low leakage
Nf3tsp div3_slave clk3_b div3_masterb vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Nf3isp div3_q div3_slave vdd vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Nf3isn div3_q div3_slave vss vss nmos_rvt nfin=1 $ eighth rate, low leakage
Nf3ksp1 f3ks_up div3_q vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf3ksp2 div3_slave div2_q f3ks_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nf3ksn2 div3_slave clk3_b f3ks_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nf3ksn1 f3ks_dn div3_q vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Ng3p mod3_d div3_q vdd vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Ng3n mod3_d div3_q vss vss nmos_rvt nfin=1 $ eighth rate, low leakage
Nm3tmn mod3b_master clk3_b mod3_d vss nmos_rvt nfin=1 $ eighth rate, low leakage
Nm3tmp mod3b_master div2_q mod3_d vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Nm3imp mod3b_masterb mod3b_master vdd vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Nm3imn mod3b_masterb mod3b_master vss vss nmos_rvt nfin=1 $ eighth rate, low leakage
Nm3kmp1 m3km_up mod3b_masterb vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm3kmp2 mod3b_master clk3_b m3km_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm3kmn2 mod3b_master div2_q m3km_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm3kmn1 m3km_dn mod3b_masterb vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm3tsn mod3b_slave div2_q mod3b_masterb vss nmos_rvt nfin=1 $ eighth rate, low leakage
Nm3tsp mod3b_slave clk3_b mod3b_masterb vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Nm3isp mod3b_q mod3b_slave vdd vdd pmos_rvt nfin=1 $ eighth rate, low leakage
Nm3isn mod3b_q mod3b_slave vss vss nmos_rvt nfin=1 $ eighth rate, low leakage
Nm3ksp1 m3ks_up mod3b_q vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm3ksp2 mod3b_slave div2_q m3ks_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nm3ksn2 mod3b_slave clk3_b m3ks_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nm3ksn1 m3ks_dn mod3b_q vss vss nmos_rvt nfin=1 $ keeper, weak is enough
No3p mod3 mod3b_q vdd vdd pmos_rvt nfin=1 $ eighth rate, low leakage
No3n mod3 mod3b_q vss vss nmos_rvt nfin=1 $ eighth rate, low leakage

* output retimed on the first cell's edge
Nrcp retime_clkb div0_q vdd vdd pmos_lvt nfin=1 $ local clock complement
Nrcn retime_clkb div0_q vss vss nmos_lvt nfin=1 $ local clock complement
Nrtmn retime_master retime_clkb div3_q vss nmos_lvt nfin=1 $ two flop delays from in
Nrtmp retime_master div0_q div3_q vdd pmos_lvt nfin=1 $ two flop delays from in
Nrimp retime_masterb retime_master vdd vdd pmos_lvt nfin=1 $ two flop delays from in
Nrimn retime_masterb retime_master vss vss nmos_lvt nfin=1 $ two flop delays from in
Nrkmp1 rkm_up retime_masterb vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nrkmp2 retime_master retime_clkb rkm_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nrkmn2 retime_master div0_q rkm_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nrkmn1 rkm_dn retime_masterb vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Nrtsn retime_slave div0_q retime_masterb vss nmos_lvt nfin=1 $ two flop delays from in
Nrtsp retime_slave retime_clkb retime_masterb vdd pmos_lvt nfin=1 $ two flop delays from in
Nrisp retime_q retime_slave vdd vdd pmos_lvt nfin=1 $ two flop delays from in
Nrisn retime_q retime_slave vss vss nmos_lvt nfin=1 $ two flop delays from in
Nrksp1 rks_up retime_q vdd vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nrksp2 retime_slave div0_q rks_up vdd pmos_rvt nfin=1 $ keeper, weak is enough
Nrksn2 retime_slave retime_clkb rks_dn vss nmos_rvt nfin=1 $ keeper, weak is enough
Nrksn1 rks_dn retime_q vss vss nmos_rvt nfin=1 $ keeper, weak is enough
Nrbp fdiv retime_slave vdd vdd pmos_lvt nfin=2 $ drives pfd and lockwin
Nrbn fdiv retime_slave vss vss nmos_lvt nfin=2 $ drives pfd and lockwin

Cw_clk0_b clk0_b vss {cwire}
Cw_div0_aoi div0_aoi vss {cwire}
Cw_mod0 mod0 vss {cwire}
Cw_div0_d div0_d vss {cwire}
Cw_div0_q div0_q vss {cwire}
Cw_div0_and div0_and vss {cwire}
Cw_div0_master div0_master vss {cwire}
Cw_div0_masterb div0_masterb vss {cwire}
Cw_f0km_up f0km_up vss {cwire}
Cw_f0km_dn f0km_dn vss {cwire}
Cw_div0_slave div0_slave vss {cwire}
Cw_f0ks_up f0ks_up vss {cwire}
Cw_f0ks_dn f0ks_dn vss {cwire}
Cw_mod0_d mod0_d vss {cwire}
Cw_mod1 mod1 vss {cwire}
Cw_mod0_and mod0_and vss {cwire}
Cw_mod0b_master mod0b_master vss {cwire}
Cw_mod0b_masterb mod0b_masterb vss {cwire}
Cw_m0km_up m0km_up vss {cwire}
Cw_m0km_dn m0km_dn vss {cwire}
Cw_mod0b_slave mod0b_slave vss {cwire}
Cw_mod0b_q mod0b_q vss {cwire}
Cw_m0ks_up m0ks_up vss {cwire}
Cw_m0ks_dn m0ks_dn vss {cwire}
Cw_clk1_b clk1_b vss {cwire}
Cw_div1_aoi div1_aoi vss {cwire}
Cw_div1_d div1_d vss {cwire}
Cw_div1_q div1_q vss {cwire}
Cw_div1_and div1_and vss {cwire}
Cw_div1_master div1_master vss {cwire}
Cw_div1_masterb div1_masterb vss {cwire}
Cw_f1km_up f1km_up vss {cwire}
Cw_f1km_dn f1km_dn vss {cwire}
Cw_div1_slave div1_slave vss {cwire}
Cw_f1ks_up f1ks_up vss {cwire}
Cw_f1ks_dn f1ks_dn vss {cwire}
Cw_mod1_d mod1_d vss {cwire}
Cw_mod2 mod2 vss {cwire}
Cw_mod1_and mod1_and vss {cwire}
Cw_mod1b_master mod1b_master vss {cwire}
Cw_mod1b_masterb mod1b_masterb vss {cwire}
Cw_m1km_up m1km_up vss {cwire}
Cw_m1km_dn m1km_dn vss {cwire}
Cw_mod1b_slave mod1b_slave vss {cwire}
Cw_mod1b_q mod1b_q vss {cwire}
Cw_m1ks_up m1ks_up vss {cwire}
Cw_m1ks_dn m1ks_dn vss {cwire}
Cw_clk2_b clk2_b vss {cwire}
Cw_div2_aoi div2_aoi vss {cwire}
Cw_div2_d div2_d vss {cwire}
Cw_div2_q div2_q vss {cwire}
Cw_div2_and div2_and vss {cwire}
Cw_div2_master div2_master vss {cwire}
Cw_div2_masterb div2_masterb vss {cwire}
Cw_f2km_up f2km_up vss {cwire}
Cw_f2km_dn f2km_dn vss {cwire}
Cw_div2_slave div2_slave vss {cwire}
Cw_f2ks_up f2ks_up vss {cwire}
Cw_f2ks_dn f2ks_dn vss {cwire}
Cw_mod2_d mod2_d vss {cwire}
Cw_mod3 mod3 vss {cwire}
Cw_mod2_and mod2_and vss {cwire}
Cw_mod2b_master mod2b_master vss {cwire}
Cw_mod2b_masterb mod2b_masterb vss {cwire}
Cw_m2km_up m2km_up vss {cwire}
Cw_m2km_dn m2km_dn vss {cwire}
Cw_mod2b_slave mod2b_slave vss {cwire}
Cw_mod2b_q mod2b_q vss {cwire}
Cw_m2ks_up m2ks_up vss {cwire}
Cw_m2ks_dn m2ks_dn vss {cwire}
Cw_clk3_b clk3_b vss {cwire}
Cw_div3_aoi div3_aoi vss {cwire}
Cw_div3_d div3_d vss {cwire}
Cw_div3_q div3_q vss {cwire}
Cw_div3_and div3_and vss {cwire}
Cw_div3_master div3_master vss {cwire}
Cw_div3_masterb div3_masterb vss {cwire}
Cw_f3km_up f3km_up vss {cwire}
Cw_f3km_dn f3km_dn vss {cwire}
Cw_div3_slave div3_slave vss {cwire}
Cw_f3ks_up f3ks_up vss {cwire}
Cw_f3ks_dn f3ks_dn vss {cwire}
Cw_mod3_d mod3_d vss {cwire}
Cw_mod3b_master mod3b_master vss {cwire}
Cw_mod3b_masterb mod3b_masterb vss {cwire}
Cw_m3km_up m3km_up vss {cwire}
Cw_m3km_dn m3km_dn vss {cwire}
Cw_mod3b_slave mod3b_slave vss {cwire}
Cw_mod3b_q mod3b_q vss {cwire}
Cw_m3ks_up m3ks_up vss {cwire}
Cw_m3ks_dn m3ks_dn vss {cwire}
Cw_retime_clkb retime_clkb vss {cwire}
Cw_retime_master retime_master vss {cwire}
Cw_retime_masterb retime_masterb vss {cwire}
Cw_rkm_up rkm_up vss {cwire}
Cw_rkm_dn rkm_dn vss {cwire}
Cw_retime_slave retime_slave vss {cwire}
Cw_retime_q retime_q vss {cwire}
Cw_rks_up rks_up vss {cwire}
Cw_rks_dn rks_dn vss {cwire}
Cw_fdiv fdiv vss {cwire}
.ends divider
