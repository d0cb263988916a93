* tyrwake behavioural PLL, with the ports of the transistor top level
* Load the OSDI files of model/*.va before the deck (osdi lines in .spiceinit); tyrwake/model.py compiles them from model/*.va.
.subckt tyrwake_model clk500 cancel_req bias_en ring_en pump_en preset0 preset1
+ band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5 n0 n1 n2 n3
+ lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7
+ ref fdiv vctrl in_window above below out_high out_low cancel_on vdd vss
+ params: vddn=0.7 vl=0.21 vh=0.49 ks=0 tc=0 tcal=25 phase0=0 approach=0.3
+ icpr_zero=0 icpr_bit0=0.032 icpr_bit1=0.064 icpr_bit2=0.128 icpr_bit3=0.256 icpr_bit4=0.512
+ icpr_bit5=1.024 gc=1 carry=0 share2=0 r=16k cap1=7p cap2=0.15p rpre=300 vinit=0.35 dn_scale=1 ioffset=0
+ tstart=0
+ tpre=240p treset=60p twin=130p tdiv=100p
+ offset_above=0 offset_below=0 offset_high=0 offset_low=0
+ fl0=3.1e+09 fl1=3.177e+09 fl2=3.257e+09 fl3=3.338e+09 fl4=3.422e+09 fl5=3.507e+09 fl6=3.595e+09
+ fl7=3.685e+09 fl8=3.777e+09 fl9=3.871e+09 fl10=3.968e+09 fl11=4.067e+09 fl12=4.169e+09
+ fl13=4.273e+09 fl14=4.38e+09 fl15=4.49e+09 fl16=4.602e+09 fl17=4.717e+09 fl18=4.835e+09
+ fl19=4.956e+09 fl20=5.08e+09 fl21=5.207e+09 fl22=5.337e+09 fl23=5.47e+09 fl24=5.607e+09
+ fl25=5.747e+09 fl26=5.891e+09 fl27=6.038e+09 fl28=6.189e+09 fl29=6.344e+09 fl30=6.502e+09
+ fl31=6.665e+09
+ fh0=3.24e+09 fh1=3.32e+09 fh2=3.403e+09 fh3=3.489e+09 fh4=3.576e+09 fh5=3.665e+09 fh6=3.757e+09
+ fh7=3.851e+09 fh8=3.947e+09 fh9=4.046e+09 fh10=4.147e+09 fh11=4.251e+09 fh12=4.357e+09
+ fh13=4.466e+09 fh14=4.577e+09 fh15=4.692e+09 fh16=4.809e+09 fh17=4.929e+09 fh18=5.053e+09
+ fh19=5.179e+09 fh20=5.308e+09 fh21=5.441e+09 fh22=5.577e+09 fh23=5.716e+09 fh24=5.859e+09
+ fh25=6.006e+09 fh26=6.156e+09 fh27=6.31e+09 fh28=6.468e+09 fh29=6.629e+09 fh30=6.795e+09
+ fh31=6.965e+09
+ fm0=0 fm1=0 fm2=0 fm3=0 fm4=0 fm5=0 fm6=0 fm7=0
+ fm8=0 fm9=0 fm10=0 fm11=0 fm12=0 fm13=0 fm14=0 fm15=0
+ fm16=0 fm17=0 fm18=0 fm19=0 fm20=0 fm21=0 fm22=0 fm23=0
+ fm24=0 fm25=0 fm26=0 fm27=0 fm28=0 fm29=0 fm30=0 fm31=0

* oscillator, band bank and divided phase
Nosc vctrl band0 band1 band2 band3 band4 n0 n1 n2 n3 ring_en bias_en vdd vss fdiv_raw fosc osc
.model osc tyrwake_osc vl={vl} vh={vh} vddn={vddn} ks={ks} tc={tc} tcal={tcal} phase0={phase0}
+ approach={approach}
+ fl0={fl0} fl1={fl1} fl2={fl2} fl3={fl3} fl4={fl4} fl5={fl5} fl6={fl6} fl7={fl7} fl8={fl8}
+ fl9={fl9} fl10={fl10} fl11={fl11} fl12={fl12} fl13={fl13} fl14={fl14} fl15={fl15} fl16={fl16}
+ fl17={fl17} fl18={fl18} fl19={fl19} fl20={fl20} fl21={fl21} fl22={fl22} fl23={fl23} fl24={fl24}
+ fl25={fl25} fl26={fl26} fl27={fl27} fl28={fl28} fl29={fl29} fl30={fl30} fl31={fl31}
+ fh0={fh0} fh1={fh1} fh2={fh2} fh3={fh3} fh4={fh4} fh5={fh5} fh6={fh6} fh7={fh7} fh8={fh8}
+ fh9={fh9} fh10={fh10} fh11={fh11} fh12={fh12} fh13={fh13} fh14={fh14} fh15={fh15} fh16={fh16}
+ fh17={fh17} fh18={fh18} fh19={fh19} fh20={fh20} fh21={fh21} fh22={fh22} fh23={fh23} fh24={fh24}
+ fh25={fh25} fh26={fh26} fh27={fh27} fh28={fh28} fh29={fh29} fh30={fh30} fh31={fh31}
+ fm0={fm0} fm1={fm1} fm2={fm2} fm3={fm3} fm4={fm4} fm5={fm5} fm6={fm6} fm7={fm7}
+ fm8={fm8} fm9={fm9} fm10={fm10} fm11={fm11} fm12={fm12} fm13={fm13} fm14={fm14} fm15={fm15}
+ fm16={fm16} fm17={fm17} fm18={fm18} fm19={fm19} fm20={fm20} fm21={fm21} fm22={fm22} fm23={fm23}
+ fm24={fm24} fm25={fm25} fm26={fm26} fm27={fm27} fm28={fm28} fm29={fm29} fm30={fm30} fm31={fm31}
Rfosc fosc vss 1meg

* pump, canceller and filter
Nfilter up_a dn_a s1_a s2_a s4_a on_a pump_en bias_en icp0 icp1 icp2 icp3 icp4 icp5
+ preset0 preset1 vdd vss vctrl c1 filter
.model filter tyrwake_filter icpr_zero={icpr_zero} icpr_bit0={icpr_bit0} icpr_bit1={icpr_bit1}
+ icpr_bit2={icpr_bit2} icpr_bit3={icpr_bit3} icpr_bit4={icpr_bit4} icpr_bit5={icpr_bit5}
+ gc={gc} carry={carry} share2={share2} r={r} cap1={cap1} cap2={cap2} rpre={rpre} vinit={vinit} dn_scale={dn_scale} ioffset={ioffset}
+ tstart={tstart}

* window and monitor comparators
Ncomp vctrl vdd vss above below out_high out_low comp
.model comp tyrwake_wincomp offset_above={offset_above} offset_below={offset_below}
+ offset_high={offset_high} offset_low={offset_low}

* inputs into the digital domain
Aclk [clk500 cancel_req] [d_clk d_request] sense
.model sense adc_bridge in_low={0.45*vddn} in_high={0.55*vddn} rise_delay=1p fall_delay=1p
Nedge clk500 vdd vss edge
.model edge tyrwake_edge
Araw [fdiv_raw] [d_raw] level
.model level adc_bridge in_low=0.499 in_high=0.501 rise_delay=1p fall_delay=1p
Aone d_one one
.model one d_pullup

* reference and switch slots: clk500 halved, four 1 ns slots, ref t_pre into S1
Ahalf d_one d_clk NULL NULL d_half d_halfb toggle
.model toggle d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
Aclkb d_clk d_clkb inverter
.model inverter d_inverter rise_delay=1p fall_delay=1p
As1 [d_half d_clk] d_s1 gate
As2 [d_half d_clkb] d_s2 gate
As4 [d_halfb d_clkb] d_s4 gate
.model gate d_and rise_delay=1p fall_delay=1p
Aref d_half d_ref pre
.model pre d_buffer rise_delay={tpre} fall_delay={tpre}

* divider retiming
Adiv d_raw d_fdiv divider
.model divider d_buffer rise_delay={tdiv} fall_delay={tdiv}

* phase detector, reset delay from the later edge to both outputs low
Aup d_one d_ref NULL d_reset d_up NULL flop
Adn d_one d_fdiv NULL d_reset d_dn NULL flop
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
Aboth [d_up d_dn] d_reset both
.model both d_and rise_delay={treset-3p} fall_delay=1p

* lock window: up sampled t_win after ref, dn t_win after fdiv, registered on the falling ref
Arefw d_ref d_refw window
Afdivw d_fdiv d_fdivw window
.model window d_buffer rise_delay={twin} fall_delay={twin}
Aupw d_up d_refw NULL NULL d_late NULL flop
Adnw d_dn d_fdivw NULL NULL d_early NULL flop
Aout [d_late d_early] d_inside nor
.model nor d_nor rise_delay=1p fall_delay=1p
Arefb d_ref d_refb inverter
Areg d_inside d_refb NULL NULL d_window NULL flop

* canceller mode, changed at the start of S2
Acancel d_request d_s2 NULL NULL d_cancel NULL flop

* outputs
Aunit [d_up d_dn d_s1 d_s2 d_s4 d_cancel] [up_a dn_a s1_a s2_a s4_a on_a] unit
.model unit dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
Aport [d_ref d_fdiv d_window d_cancel] [ref fdiv in_window cancel_on] port
.model port dac_bridge out_low=0 out_high={vddn} out_undef={0.5*vddn} t_rise=20p t_fall=20p

* The lanes carry no 5 GHz edges in this model.
Rlane0 lane0 vss 1meg
Rlane1 lane1 vss 1meg
Rlane2 lane2 vss 1meg
Rlane3 lane3 vss 1meg
Rlane4 lane4 vss 1meg
Rlane5 lane5 vss 1meg
Rlane6 lane6 vss 1meg
Rlane7 lane7 vss 1meg
.ends tyrwake_model
