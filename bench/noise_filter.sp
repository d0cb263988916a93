tyrwake noise bench: the loop filter's own noise current into vctrl
.include corner.inc
.param vlock=0.35
.include ip/filter.sp

vdd vdd 0 {vdd}

* filter with the presets off and its taps held, vctrl held at the lock voltage
vvl vl 0 {0.3*vdd}
vvm vm 0 {0.5*vdd}
vvh vh 0 {0.7*vdd}
vpre0 preset0 0 0
vpre1 preset1 0 0
xfilter vctrl preset0 preset1 vl vm vh vdd 0 filter
vhf vctrl 0 dc {vlock} ac 1
hsf sf 0 vhf 1

* KLU gives wrong .noise results, so the default sparse solver is kept here
.options sparse
.control
noise v(sf) vhf dec 10 1k 10g
setplot noise1
wrdata filter_noise.txt onoise_spectrum
echo run_complete
.endc
.end
