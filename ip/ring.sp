* tyrwake ring oscillator, four pseudo-differential stages on a cascoded rail source
.subckt ring vctrl ring_en ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* local enable complement
Nenbp enb ring_en vdd vdd pmos_rvt nfin=1 $ static, minimum
Nenbn enb ring_en vss vss nmos_rvt nfin=1 $ static, minimum

* first Widlar, its diode fed mostly from its own resistor, so the bias block's noise is a small share
Nbsw rbt enb vdd vdd pmos_lvt nfin=8 $ cuts the resistor feed while stopped
Rb rbt ibias {9k*rscale} $ 40 uA, four times ibias
Nb ibias ibias vss vss nmos_rvt nfin=10 m=4 $ rvt at 1.25 uA a fin, four devices so their offsets average
Nboff ibias enb vss vss nmos_lvt nfin=4 $ turns the bias chain off while stopped, far stronger than ibias
Nea n1d ibias xe vss nmos_slvt nfin=200 m=2 $ slvt against the rvt diode; two series pairs, each twice the length against DIBL
Neb xe ibias w1s vss nmos_slvt nfin=200 m=2
Rw1 w1s vss {330*rscale} $ about 0.4 mA for the second diode, whose shot noise then stays small
Np n1d n1d vdd vdd pmos_slvt nfin=20 m=4 $ mirror into the second diode, four devices a side against mismatch
Npo nb n1d vdd vdd pmos_slvt nfin=20 m=4
Npoff1 n1d ring_en vdd vdd pmos_lvt nfin=8 $ turns the mirror off while stopped
Nbd nb nb vss vss nmos_rvt nfin=80 m=4 $ second diode, rvt at 1.25 uA a fin, four devices against mismatch

* fixed share, a Widlar source: slvt against the rvt diode, about 0.14 V across Rw
Nfa vbd nb xf vss nmos_slvt nfin=360 m=4 $ four series pairs: twice the length against DIBL, eight devices against the spread
Nfb xf nb ws vss nmos_slvt nfin=360 m=4
Rw ws vss {95*rscale} $ sets the fixed share, and with it the band frequencies

* rail mirror, 1:1 so the diode's noise and offset count once
Nda vbd vbd xd vdd pmos_slvt nfin=144 m=4 $ diode side, four series pairs
Ndb xd vbd vdd vdd pmos_slvt nfin=144 m=4
Nrsa cmid vbd xs vdd pmos_slvt nfin=144 m=4 $ rail source, a copy of the diode side
Nrsb xs vbd vdd vdd pmos_slvt nfin=144 m=4
Nrc rail vcas cmid vdd pmos_slvt nfin=108 m=4 $ rail cascode at the source's density, four devices like the source
Crail rail vss {800f*cscale} $ holds the rail through each edge

* cascode gate: a replica at the rail's density, so cmid sits a fixed drop under vdd over corners
Rk vdd km {4k*rscale}
Nkc vcas vcas km vdd pmos_slvt nfin=5 m=4 $ replica of the rail cascode, four devices as there
Nk vcas nb sk vss nmos_slvt nfin=3 m=4 $ degenerated copy of the second diode, four devices, so its offset barely moves cmid
Rsk sk vss {2.25k*rscale}

* control share against mid-supply, returned into the rail
Rmid1 vdd vmid {9.6k*rscale} $ own half-supply reference
Rmid2 vmid vss {9.6k*rscale}
Cmid vmid vss {100f*cscale} $ filters the divider's own noise; small, so vmid settles in a nanosecond from any start
Nc vcd vctrl cs vss nmos_slvt nfin=8 m=4 $ slvt at low density keeps cs low enough at vl; four devices against mismatch
Rc cs vss {6.2k*rscale} $ sets Kvco with the return ratio
Nm md vmid ms vss nmos_slvt nfin=8 m=4 $ matches Nc device for device, so the share cancels at vctrl = vdd/2
Rm ms vss {6.2k*rscale} $ matches Rc
Rmd vdd smd {1.3k*rscale} $ 50 mV of degeneration on the return, against its offset
Nmd md md smd vdd pmos_slvt nfin=4 m=4 $ returns the reference current, four devices against mismatch
Rmo vdd smo {870*rscale}
Nmo vcd md smo vdd pmos_slvt nfin=6 m=4 $ one and a half times the reference, so vdd/2 weighs against the supply gain
Nst vcd nb s0 vss nmos_slvt nfin=16 m=4 $ standing current, a degenerated copy of the second diode (four devices) that keeps the return diode on at the low tap
R0 s0 vss {2.1k*rscale}
Ncd vcd vcd vdd vdd pmos_slvt nfin=10 m=4 $ control diode, four devices against mismatch
Nco rail vcd vdd vdd pmos_slvt nfin=40 m=4 $ 1:4 straight into the rail, where it has 0.3 V across it

* stop state: bias and rail off, rail low, p0 held high
Npoff vbd ring_en vdd vdd pmos_lvt nfin=16 $ turns the rail mirror off
Nnoff nb enb vss vss nmos_lvt nfin=8 $ holds the second diode low
Nvoff vcd ring_en vdd vdd pmos_lvt nfin=4 $ turns the control return off
Nkoff vcas ring_en vdd vdd pmos_lvt nfin=4 $ turns the cascode off
Nroff rail enb vss vss nmos_lvt nfin=8 $ empties the rail
Nhold p0 ring_en vdd vdd pmos_rvt nfin=2 $ breaks the symmetry for restart

* main inverters, p(k) drives p(k+5)
Nm0p p5 p0 rail rail pmos_slvt nfin=32 m=4 $ four devices average mismatch; slvt for overdrive under a low rail
Nm0n p5 p0 vss vss nmos_slvt nfin=23 m=4 $ p:n near the slvt drive ratio, so rise and fall match
Nm1p p6 p1 rail rail pmos_slvt nfin=32 m=4
Nm1n p6 p1 vss vss nmos_slvt nfin=23 m=4
Nm2p p7 p2 rail rail pmos_slvt nfin=32 m=4
Nm2n p7 p2 vss vss nmos_slvt nfin=23 m=4
Nm3p p0 p3 rail rail pmos_slvt nfin=32 m=4
Nm3n p0 p3 vss vss nmos_slvt nfin=23 m=4
Nm4p p1 p4 rail rail pmos_slvt nfin=32 m=4
Nm4n p1 p4 vss vss nmos_slvt nfin=23 m=4
Nm5p p2 p5 rail rail pmos_slvt nfin=32 m=4
Nm5n p2 p5 vss vss nmos_slvt nfin=23 m=4
Nm6p p3 p6 rail rail pmos_slvt nfin=32 m=4
Nm6n p3 p6 vss vss nmos_slvt nfin=23 m=4
Nm7p p4 p7 rail rail pmos_slvt nfin=32 m=4
Nm7n p4 p7 vss vss nmos_slvt nfin=23 m=4

* cross-coupling, p(k) against p(k+4)
Nx0p p4 p0 rail rail pmos_slvt nfin=9 m=4 $ about a third of the main drive, holds the stages differential; four devices as in the main inverters
Nx0n p4 p0 vss vss nmos_slvt nfin=9 m=4
Nx1p p5 p1 rail rail pmos_slvt nfin=9 m=4
Nx1n p5 p1 vss vss nmos_slvt nfin=9 m=4
Nx2p p6 p2 rail rail pmos_slvt nfin=9 m=4
Nx2n p6 p2 vss vss nmos_slvt nfin=9 m=4
Nx3p p7 p3 rail rail pmos_slvt nfin=9 m=4
Nx3n p7 p3 vss vss nmos_slvt nfin=9 m=4
Nx4p p0 p4 rail rail pmos_slvt nfin=9 m=4
Nx4n p0 p4 vss vss nmos_slvt nfin=9 m=4
Nx5p p1 p5 rail rail pmos_slvt nfin=9 m=4
Nx5n p1 p5 vss vss nmos_slvt nfin=9 m=4
Nx6p p2 p6 rail rail pmos_slvt nfin=9 m=4
Nx6n p2 p6 vss vss nmos_slvt nfin=9 m=4
Nx7p p3 p7 rail rail pmos_slvt nfin=9 m=4
Nx7n p3 p7 vss vss nmos_slvt nfin=9 m=4

* wire load
Cw_xe xe vss {cwire}
Cw_xf xf vss {cwire}
Cw_xd xd vss {cwire}
Cw_xs xs vss {cwire}
Cw_rbt rbt vss {cwire}
Cw_sk sk vss {cwire}
Cw_smd smd vss {cwire}
Cw_smo smo vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_enb enb vss {cwire}
Cw_ibias ibias vss {cwire}
Cw_w1s w1s vss {cwire}
Cw_n1d n1d vss {cwire}
Cw_nb nb vss {cwire}
Cw_ws ws vss {cwire}
Cw_vbd vbd vss {cwire}
Cw_cmid cmid vss {cwire}
Cw_rail rail vss {cwire}
Cw_km km vss {cwire}
Cw_vcas vcas vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_cs cs vss {cwire}
Cw_ms ms vss {cwire}
Cw_md md vss {cwire}
Cw_vcd vcd vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_p7 p7 vss {cwire}
.ends ring
