* windelay: the lock window's sampling delay, an RC between inverters, non-inverting
.subckt windelay in out vdd vss
Nip inb in vdd vdd pmos_rvt nfin=1 $ light load on its input
Nin inb in vss vss nmos_rvt nfin=1 $ light load on its input
Rd inb rc {10k*rscale}
Cd rc vss {6f*cscale}
Nrp rcb rc vdd vdd pmos_rvt nfin=1 $ slow input edge, keep the crowbar small
Nrn rcb rc vss vss nmos_rvt nfin=1 $ slow input edge, keep the crowbar small
Nsp outb rcb vdd vdd pmos_rvt nfin=1 $ sharpens the edge
Nsn outb rcb vss vss nmos_rvt nfin=1 $ sharpens the edge
Nop out outb vdd vdd pmos_rvt nfin=2 $ three clock gates of a TSPC flop
Non out outb vss vss nmos_rvt nfin=2 $ three clock gates of a TSPC flop

* wiring
Cw_inb inb vss {cwire}
Cw_rc rc vss {cwire}
Cw_rcb rcb vss {cwire}
Cw_outb outb vss {cwire}
.ends windelay
