tyrwake logic bench: the control logic in the behavioural loop through d_cosim
* Case parameters, replaced by tyrwake/logic.py; the band table comes in bands.inc.
.param vddn=0.7
.param ks=4e9
.param gc=0.983
.param offset_above=0
.param offset_below=0
.param supply_step=0
.param ripple=0
.param ripple_hz=1e6
.param jump_ns=0
.param ease_ns=10
.param tstop=30u
.include bands.inc
.include tyrwake_model.sp

* The host's trigger line starts the case's supply or phase step, eased with a time constant of ease_ns.
Rtrigger trigger trigger_slow 10k
Ctrigger trigger_slow 0 {ease_ns*1e-9/10k}

* supply, with a step and a ripple where the case asks
Bsupply vdd 0 V={vddn} + {supply_step/vddn}*v(trigger_slow) + {0.5*ripple}*sin({2*pi*ripple_hz}*time)

* 500 MHz input with 4 ps edges behind 100 Ohm and 2 fF
* The trapezoid's corners are breakpoints, so the solver lands on every edge. A phase step needs
* a smooth edge that the trigger can delay by jump_ns, and the solver then finds each edge through
* the truncation error of Cclock alone, with about twice the steps and many rejected ones.
.if (jump_ns == 0)
Vclock clock_src 0 PULSE(0 {vddn} 0 4p 4p 996p 2n)
.else
Bclock clock_src 0 V={vddn}*(0.5 + 0.5*tanh(300*sin({2*pi*500e6}*(time - {jump_ns*1e-9/vddn}*v(trigger_slow)))))
.endif
Rclock clock_src clk500 100
Cclock clk500 0 2f

* the loop
Xpll clk500 cancel_req bias_en ring_en pump_en preset0 preset1
+ band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5 n0 n1 n2 n3
+ lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7
+ ref fdiv vctrl in_window above below out_high out_low cancel_on vdd 0 tyrwake_model
+ vddn={vddn} vl={0.3*vddn} vh={0.7*vddn} ks={ks} gc={gc} approach=1
+ offset_above={offset_above} offset_below={offset_below}
+ icpr_bit0={0.5*vddn*16/174} icpr_bit1={vddn*16/174} icpr_bit2={2*vddn*16/174}
+ icpr_bit3={4*vddn*16/174} icpr_bit4={8*vddn*16/174} icpr_bit5={16*vddn*16/174}
+ fl0={fl0} fl1={fl1} fl2={fl2} fl3={fl3} fl4={fl4} fl5={fl5} fl6={fl6} fl7={fl7}
+ fl8={fl8} fl9={fl9} fl10={fl10} fl11={fl11} fl12={fl12} fl13={fl13} fl14={fl14} fl15={fl15}
+ fl16={fl16} fl17={fl17} fl18={fl18} fl19={fl19} fl20={fl20} fl21={fl21} fl22={fl22}
+ fl23={fl23} fl24={fl24} fl25={fl25} fl26={fl26} fl27={fl27} fl28={fl28} fl29={fl29}
+ fl30={fl30} fl31={fl31}
+ fh0={fh0} fh1={fh1} fh2={fh2} fh3={fh3} fh4={fh4} fh5={fh5} fh6={fh6} fh7={fh7}
+ fh8={fh8} fh9={fh9} fh10={fh10} fh11={fh11} fh12={fh12} fh13={fh13} fh14={fh14} fh15={fh15}
+ fh16={fh16} fh17={fh17} fh18={fh18} fh19={fh19} fh20={fh20} fh21={fh21} fh22={fh22}
+ fh23={fh23} fh24={fh24} fh25={fh25} fh26={fh26} fh27={fh27} fh28={fh28} fh29={fh29}
+ fh30={fh30} fh31={fh31}

* the logic
Asense [ref fdiv above below out_high out_low in_window]
+ [d_ref d_fdiv d_above d_below d_high d_low d_window] sense
* One threshold, so an edge never passes through an unknown state that the logic would read as a second edge.
.model sense adc_bridge in_low={0.5*vddn} in_high={0.5*vddn} rise_delay=1p fall_delay=1p
Alogic [d_ref d_fdiv d_above d_below d_high d_low d_window]
+ [d_bias_en d_ring_en d_pump_en d_cancel d_preset1 d_preset0 d_band4 d_band3 d_band2 d_band1
+ d_band0 d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_n3 d_n2 d_n1 d_n0 d_lock d_cal_fail d_trigger d_done] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=10p
Adrive [d_bias_en d_ring_en d_pump_en d_cancel d_preset1 d_preset0 d_band4 d_band3 d_band2
+ d_band1 d_band0 d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_n3 d_n2 d_n1 d_n0 d_trigger d_done]
+ [s_bias_en s_ring_en s_pump_en s_cancel s_preset1 s_preset0 s_band4 s_band3 s_band2
+ s_band1 s_band0 s_icp5 s_icp4 s_icp3 s_icp2 s_icp1 s_icp0 s_n3 s_n2 s_n1 s_n0 trigger done] drive
.model drive dac_bridge out_low=0 out_high={vddn} out_undef={0.5*vddn} t_rise=30p t_fall=30p

* each control line through the output impedance of a logic cell
Rbias_en s_bias_en bias_en 1k
Rring_en s_ring_en ring_en 1k
Rpump_en s_pump_en pump_en 1k
Rcancel s_cancel cancel_req 1k
Rpreset1 s_preset1 preset1 1k
Rpreset0 s_preset0 preset0 1k
Rband4 s_band4 band4 1k
Rband3 s_band3 band3 1k
Rband2 s_band2 band2 1k
Rband1 s_band1 band1 1k
Rband0 s_band0 band0 1k
Ricp5 s_icp5 icp5 1k
Ricp4 s_icp4 icp4 1k
Ricp3 s_icp3 icp3 1k
Ricp2 s_icp2 icp2 1k
Ricp1 s_icp1 icp1 1k
Ricp0 s_icp0 icp0 1k
Rn3 s_n3 n3 1k
Rn2 s_n2 n2 1k
Rn1 s_n1 n1 1k
Rn0 s_n0 n0 1k
Cbias_en bias_en 0 1f
Cring_en ring_en 0 1f
Cpump_en pump_en 0 1f
Ccancel cancel_req 0 1f
Cpreset1 preset1 0 1f
Cpreset0 preset0 0 1f
Cband4 band4 0 1f
Cband3 band3 0 1f
Cband2 band2 0 1f
Cband1 band1 0 1f
Cband0 band0 0 1f
Cicp5 icp5 0 1f
Cicp4 icp4 0 1f
Cicp3 icp3 0 1f
Cicp2 icp2 0 1f
Cicp1 icp1 0 1f
Cicp0 icp0 0 1f
Cn3 n3 0 1f
Cn2 n2 0 1f
Cn1 n1 0 1f
Cn0 n0 0 1f

.options reltol=1e-4
* the trace is written by the host, so only the stop condition is kept
.save v(done)
.tran 1n {tstop}
.control
* The run ends when the host has finished its script; a case that reaches tstop first fails.
stop when v(done) > 0.3
run
echo run_complete
.endc
.end
