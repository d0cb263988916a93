* tyrwake ring oscillator, four pseudo-differential stages on a cascoded rail source
.subckt ring vctrl ring_en ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* local enable complement
Nenbp enb ring_en vdd vdd pmos_rvt nfin=1 $ static, minimum
Nenbn enb ring_en vss vss nmos_rvt nfin=1 $ static, minimum

* first Widlar, its diode fed mostly from its own resistor, so the bias block's noise is a small share
Nbsw rbt enb vdd vdd pmos_lvt nfin=8 $ cuts the resistor feed while stopped
Rb rbt ibias {9k*rscale} $ 40 uA, four times ibias
Nb1 ibias ibias vss vss nmos_rvt nfin=10 $ rvt at 1.25 uA a fin
Nb2 ibias ibias vss vss nmos_rvt nfin=10
Nb3 ibias ibias vss vss nmos_rvt nfin=10
Nb4 ibias ibias vss vss nmos_rvt nfin=10
Nboff ibias enb vss vss nmos_lvt nfin=4 $ turns the bias chain off while stopped, far stronger than ibias
Ne1a n1d ibias xe1 vss nmos_slvt nfin=200 $ slvt against the rvt diode; pairs in series act as twice the length, against DIBL
Ne1b xe1 ibias w1s vss nmos_slvt nfin=200
Ne2a n1d ibias xe2 vss nmos_slvt nfin=200
Ne2b xe2 ibias w1s vss nmos_slvt nfin=200
Rw1 w1s vss {330*rscale} $ about 0.4 mA for the second diode, whose shot noise then stays small
Np1 n1d n1d vdd vdd pmos_slvt nfin=20 $ mirror into the second diode
Np2 n1d n1d vdd vdd pmos_slvt nfin=20
Np3 n1d n1d vdd vdd pmos_slvt nfin=20
Np4 n1d n1d vdd vdd pmos_slvt nfin=20
Npo1 nb n1d vdd vdd pmos_slvt nfin=20
Npo2 nb n1d vdd vdd pmos_slvt nfin=20
Npo3 nb n1d vdd vdd pmos_slvt nfin=20
Npo4 nb n1d vdd vdd pmos_slvt nfin=20
Npoff1 n1d ring_en vdd vdd pmos_lvt nfin=8 $ turns the mirror off while stopped
Nbd1 nb nb vss vss nmos_rvt nfin=80 $ second diode, rvt at 1.25 uA a fin
Nbd2 nb nb vss vss nmos_rvt nfin=80
Nbd3 nb nb vss vss nmos_rvt nfin=80
Nbd4 nb nb vss vss nmos_rvt nfin=80

* fixed share, a Widlar source: slvt against the rvt diode, about 0.14 V across Rw
Nf1a vbd nb xf1 vss nmos_slvt nfin=360 $ four series pairs: twice the length against DIBL, eight devices against the spread
Nf1b xf1 nb ws vss nmos_slvt nfin=360
Nf2a vbd nb xf2 vss nmos_slvt nfin=360
Nf2b xf2 nb ws vss nmos_slvt nfin=360
Nf3a vbd nb xf3 vss nmos_slvt nfin=360
Nf3b xf3 nb ws vss nmos_slvt nfin=360
Nf4a vbd nb xf4 vss nmos_slvt nfin=360
Nf4b xf4 nb ws vss nmos_slvt nfin=360
Rw ws vss {95*rscale} $ sets the fixed share, and with it the band frequencies

* rail mirror, 1:1 so the diode's noise and offset count once
Nd1a vbd vbd xd1 vdd pmos_slvt nfin=144 $ diode side, four series pairs
Nd1b xd1 vbd vdd vdd pmos_slvt nfin=144
Nd2a vbd vbd xd2 vdd pmos_slvt nfin=144
Nd2b xd2 vbd vdd vdd pmos_slvt nfin=144
Nd3a vbd vbd xd3 vdd pmos_slvt nfin=144
Nd3b xd3 vbd vdd vdd pmos_slvt nfin=144
Nd4a vbd vbd xd4 vdd pmos_slvt nfin=144
Nd4b xd4 vbd vdd vdd pmos_slvt nfin=144
Nrs1a cmid vbd xs1 vdd pmos_slvt nfin=144 $ rail source, a copy of the diode side
Nrs1b xs1 vbd vdd vdd pmos_slvt nfin=144
Nrs2a cmid vbd xs2 vdd pmos_slvt nfin=144
Nrs2b xs2 vbd vdd vdd pmos_slvt nfin=144
Nrs3a cmid vbd xs3 vdd pmos_slvt nfin=144
Nrs3b xs3 vbd vdd vdd pmos_slvt nfin=144
Nrs4a cmid vbd xs4 vdd pmos_slvt nfin=144
Nrs4b xs4 vbd vdd vdd pmos_slvt nfin=144
Nrc1 rail vcas cmid vdd pmos_slvt nfin=108 $ rail cascode at the source's density
Nrc2 rail vcas cmid vdd pmos_slvt nfin=108
Nrc3 rail vcas cmid vdd pmos_slvt nfin=108
Nrc4 rail vcas cmid vdd pmos_slvt nfin=108
Crail rail vss {800f*cscale} $ holds the rail through each edge

* cascode gate: a replica at the rail's density, so cmid sits a fixed drop under vdd over corners
Rk vdd km {4k*rscale}
Nkc1 vcas vcas km vdd pmos_slvt nfin=5 $ replica of the rail cascode
Nkc2 vcas vcas km vdd pmos_slvt nfin=5
Nkc3 vcas vcas km vdd pmos_slvt nfin=5
Nkc4 vcas vcas km vdd pmos_slvt nfin=5
Nk1 vcas nb sk vss nmos_slvt nfin=3 $ degenerated copy of the second diode, so its offset barely moves cmid
Nk2 vcas nb sk vss nmos_slvt nfin=3
Nk3 vcas nb sk vss nmos_slvt nfin=3
Nk4 vcas nb sk vss nmos_slvt nfin=3
Rsk sk vss {2.25k*rscale}

* control share against mid-supply, returned into the rail
Rmid1 vdd vmid {9.6k*rscale} $ own half-supply reference
Rmid2 vmid vss {9.6k*rscale}
Cmid vmid vss {100f*cscale} $ filters the divider's own noise; small, so vmid settles in a nanosecond from any start
Nc1 vcd vctrl cs vss nmos_slvt nfin=8 $ slvt at low density keeps cs low enough at vl
Nc2 vcd vctrl cs vss nmos_slvt nfin=8
Nc3 vcd vctrl cs vss nmos_slvt nfin=8
Nc4 vcd vctrl cs vss nmos_slvt nfin=8
Rc cs vss {6.2k*rscale} $ sets Kvco with the return ratio
Nm1 md vmid ms vss nmos_slvt nfin=8 $ matches Nc, so the share cancels at vctrl = vdd/2
Nm2 md vmid ms vss nmos_slvt nfin=8
Nm3 md vmid ms vss nmos_slvt nfin=8
Nm4 md vmid ms vss nmos_slvt nfin=8
Rm ms vss {6.2k*rscale} $ matches Rc
Rmd vdd smd {1.3k*rscale} $ 50 mV of degeneration on the return, against its offset
Nmd1 md md smd vdd pmos_slvt nfin=4 $ returns the reference current
Nmd2 md md smd vdd pmos_slvt nfin=4
Nmd3 md md smd vdd pmos_slvt nfin=4
Nmd4 md md smd vdd pmos_slvt nfin=4
Rmo vdd smo {870*rscale}
Nmo1 vcd md smo vdd pmos_slvt nfin=6 $ one and a half times the reference, so vdd/2 weighs against the supply gain
Nmo2 vcd md smo vdd pmos_slvt nfin=6
Nmo3 vcd md smo vdd pmos_slvt nfin=6
Nmo4 vcd md smo vdd pmos_slvt nfin=6
N01 vcd nb s0 vss nmos_slvt nfin=16 $ standing current, a degenerated copy of the second diode that keeps the return diode on at the low tap
N02 vcd nb s0 vss nmos_slvt nfin=16
N03 vcd nb s0 vss nmos_slvt nfin=16
N04 vcd nb s0 vss nmos_slvt nfin=16
R0 s0 vss {2.1k*rscale}
Ncd1 vcd vcd vdd vdd pmos_slvt nfin=10 $ control diode
Ncd2 vcd vcd vdd vdd pmos_slvt nfin=10
Ncd3 vcd vcd vdd vdd pmos_slvt nfin=10
Ncd4 vcd vcd vdd vdd pmos_slvt nfin=10
Nco1 rail vcd vdd vdd pmos_slvt nfin=40 $ 1:4 straight into the rail, where it has 0.3 V across it
Nco2 rail vcd vdd vdd pmos_slvt nfin=40
Nco3 rail vcd vdd vdd pmos_slvt nfin=40
Nco4 rail vcd vdd vdd pmos_slvt nfin=40

* stop state: bias and rail off, rail low, p0 held high
Npoff vbd ring_en vdd vdd pmos_lvt nfin=16 $ turns the rail mirror off
Nnoff nb enb vss vss nmos_lvt nfin=8 $ holds the second diode low
Nvoff vcd ring_en vdd vdd pmos_lvt nfin=4 $ turns the control return off
Nkoff vcas ring_en vdd vdd pmos_lvt nfin=4 $ turns the cascode off
Nroff rail enb vss vss nmos_lvt nfin=8 $ empties the rail
Nhold p0 ring_en vdd vdd pmos_rvt nfin=2 $ breaks the symmetry for restart

* main inverters, p(k) drives p(k+5)
Nm0p1 p5 p0 rail rail pmos_slvt nfin=32 $ four instances average mismatch; slvt for overdrive under a low rail
Nm0p2 p5 p0 rail rail pmos_slvt nfin=32
Nm0p3 p5 p0 rail rail pmos_slvt nfin=32
Nm0p4 p5 p0 rail rail pmos_slvt nfin=32
Nm0n1 p5 p0 vss vss nmos_slvt nfin=23 $ p:n near the slvt drive ratio, so rise and fall match
Nm0n2 p5 p0 vss vss nmos_slvt nfin=23
Nm0n3 p5 p0 vss vss nmos_slvt nfin=23
Nm0n4 p5 p0 vss vss nmos_slvt nfin=23
Nm1p1 p6 p1 rail rail pmos_slvt nfin=32
Nm1p2 p6 p1 rail rail pmos_slvt nfin=32
Nm1p3 p6 p1 rail rail pmos_slvt nfin=32
Nm1p4 p6 p1 rail rail pmos_slvt nfin=32
Nm1n1 p6 p1 vss vss nmos_slvt nfin=23
Nm1n2 p6 p1 vss vss nmos_slvt nfin=23
Nm1n3 p6 p1 vss vss nmos_slvt nfin=23
Nm1n4 p6 p1 vss vss nmos_slvt nfin=23
Nm2p1 p7 p2 rail rail pmos_slvt nfin=32
Nm2p2 p7 p2 rail rail pmos_slvt nfin=32
Nm2p3 p7 p2 rail rail pmos_slvt nfin=32
Nm2p4 p7 p2 rail rail pmos_slvt nfin=32
Nm2n1 p7 p2 vss vss nmos_slvt nfin=23
Nm2n2 p7 p2 vss vss nmos_slvt nfin=23
Nm2n3 p7 p2 vss vss nmos_slvt nfin=23
Nm2n4 p7 p2 vss vss nmos_slvt nfin=23
Nm3p1 p0 p3 rail rail pmos_slvt nfin=32
Nm3p2 p0 p3 rail rail pmos_slvt nfin=32
Nm3p3 p0 p3 rail rail pmos_slvt nfin=32
Nm3p4 p0 p3 rail rail pmos_slvt nfin=32
Nm3n1 p0 p3 vss vss nmos_slvt nfin=23
Nm3n2 p0 p3 vss vss nmos_slvt nfin=23
Nm3n3 p0 p3 vss vss nmos_slvt nfin=23
Nm3n4 p0 p3 vss vss nmos_slvt nfin=23
Nm4p1 p1 p4 rail rail pmos_slvt nfin=32
Nm4p2 p1 p4 rail rail pmos_slvt nfin=32
Nm4p3 p1 p4 rail rail pmos_slvt nfin=32
Nm4p4 p1 p4 rail rail pmos_slvt nfin=32
Nm4n1 p1 p4 vss vss nmos_slvt nfin=23
Nm4n2 p1 p4 vss vss nmos_slvt nfin=23
Nm4n3 p1 p4 vss vss nmos_slvt nfin=23
Nm4n4 p1 p4 vss vss nmos_slvt nfin=23
Nm5p1 p2 p5 rail rail pmos_slvt nfin=32
Nm5p2 p2 p5 rail rail pmos_slvt nfin=32
Nm5p3 p2 p5 rail rail pmos_slvt nfin=32
Nm5p4 p2 p5 rail rail pmos_slvt nfin=32
Nm5n1 p2 p5 vss vss nmos_slvt nfin=23
Nm5n2 p2 p5 vss vss nmos_slvt nfin=23
Nm5n3 p2 p5 vss vss nmos_slvt nfin=23
Nm5n4 p2 p5 vss vss nmos_slvt nfin=23
Nm6p1 p3 p6 rail rail pmos_slvt nfin=32
Nm6p2 p3 p6 rail rail pmos_slvt nfin=32
Nm6p3 p3 p6 rail rail pmos_slvt nfin=32
Nm6p4 p3 p6 rail rail pmos_slvt nfin=32
Nm6n1 p3 p6 vss vss nmos_slvt nfin=23
Nm6n2 p3 p6 vss vss nmos_slvt nfin=23
Nm6n3 p3 p6 vss vss nmos_slvt nfin=23
Nm6n4 p3 p6 vss vss nmos_slvt nfin=23
Nm7p1 p4 p7 rail rail pmos_slvt nfin=32
Nm7p2 p4 p7 rail rail pmos_slvt nfin=32
Nm7p3 p4 p7 rail rail pmos_slvt nfin=32
Nm7p4 p4 p7 rail rail pmos_slvt nfin=32
Nm7n1 p4 p7 vss vss nmos_slvt nfin=23
Nm7n2 p4 p7 vss vss nmos_slvt nfin=23
Nm7n3 p4 p7 vss vss nmos_slvt nfin=23
Nm7n4 p4 p7 vss vss nmos_slvt nfin=23

* cross-coupling, p(k) against p(k+4)
Nx0p1 p4 p0 rail rail pmos_slvt nfin=9 $ about a third of the main drive, holds the stages differential
Nx0p2 p4 p0 rail rail pmos_slvt nfin=9
Nx0p3 p4 p0 rail rail pmos_slvt nfin=9
Nx0p4 p4 p0 rail rail pmos_slvt nfin=9
Nx0n1 p4 p0 vss vss nmos_slvt nfin=9
Nx0n2 p4 p0 vss vss nmos_slvt nfin=9
Nx0n3 p4 p0 vss vss nmos_slvt nfin=9
Nx0n4 p4 p0 vss vss nmos_slvt nfin=9
Nx1p1 p5 p1 rail rail pmos_slvt nfin=9
Nx1p2 p5 p1 rail rail pmos_slvt nfin=9
Nx1p3 p5 p1 rail rail pmos_slvt nfin=9
Nx1p4 p5 p1 rail rail pmos_slvt nfin=9
Nx1n1 p5 p1 vss vss nmos_slvt nfin=9
Nx1n2 p5 p1 vss vss nmos_slvt nfin=9
Nx1n3 p5 p1 vss vss nmos_slvt nfin=9
Nx1n4 p5 p1 vss vss nmos_slvt nfin=9
Nx2p1 p6 p2 rail rail pmos_slvt nfin=9
Nx2p2 p6 p2 rail rail pmos_slvt nfin=9
Nx2p3 p6 p2 rail rail pmos_slvt nfin=9
Nx2p4 p6 p2 rail rail pmos_slvt nfin=9
Nx2n1 p6 p2 vss vss nmos_slvt nfin=9
Nx2n2 p6 p2 vss vss nmos_slvt nfin=9
Nx2n3 p6 p2 vss vss nmos_slvt nfin=9
Nx2n4 p6 p2 vss vss nmos_slvt nfin=9
Nx3p1 p7 p3 rail rail pmos_slvt nfin=9
Nx3p2 p7 p3 rail rail pmos_slvt nfin=9
Nx3p3 p7 p3 rail rail pmos_slvt nfin=9
Nx3p4 p7 p3 rail rail pmos_slvt nfin=9
Nx3n1 p7 p3 vss vss nmos_slvt nfin=9
Nx3n2 p7 p3 vss vss nmos_slvt nfin=9
Nx3n3 p7 p3 vss vss nmos_slvt nfin=9
Nx3n4 p7 p3 vss vss nmos_slvt nfin=9
Nx4p1 p0 p4 rail rail pmos_slvt nfin=9
Nx4p2 p0 p4 rail rail pmos_slvt nfin=9
Nx4p3 p0 p4 rail rail pmos_slvt nfin=9
Nx4p4 p0 p4 rail rail pmos_slvt nfin=9
Nx4n1 p0 p4 vss vss nmos_slvt nfin=9
Nx4n2 p0 p4 vss vss nmos_slvt nfin=9
Nx4n3 p0 p4 vss vss nmos_slvt nfin=9
Nx4n4 p0 p4 vss vss nmos_slvt nfin=9
Nx5p1 p1 p5 rail rail pmos_slvt nfin=9
Nx5p2 p1 p5 rail rail pmos_slvt nfin=9
Nx5p3 p1 p5 rail rail pmos_slvt nfin=9
Nx5p4 p1 p5 rail rail pmos_slvt nfin=9
Nx5n1 p1 p5 vss vss nmos_slvt nfin=9
Nx5n2 p1 p5 vss vss nmos_slvt nfin=9
Nx5n3 p1 p5 vss vss nmos_slvt nfin=9
Nx5n4 p1 p5 vss vss nmos_slvt nfin=9
Nx6p1 p2 p6 rail rail pmos_slvt nfin=9
Nx6p2 p2 p6 rail rail pmos_slvt nfin=9
Nx6p3 p2 p6 rail rail pmos_slvt nfin=9
Nx6p4 p2 p6 rail rail pmos_slvt nfin=9
Nx6n1 p2 p6 vss vss nmos_slvt nfin=9
Nx6n2 p2 p6 vss vss nmos_slvt nfin=9
Nx6n3 p2 p6 vss vss nmos_slvt nfin=9
Nx6n4 p2 p6 vss vss nmos_slvt nfin=9
Nx7p1 p3 p7 rail rail pmos_slvt nfin=9
Nx7p2 p3 p7 rail rail pmos_slvt nfin=9
Nx7p3 p3 p7 rail rail pmos_slvt nfin=9
Nx7p4 p3 p7 rail rail pmos_slvt nfin=9
Nx7n1 p3 p7 vss vss nmos_slvt nfin=9
Nx7n2 p3 p7 vss vss nmos_slvt nfin=9
Nx7n3 p3 p7 vss vss nmos_slvt nfin=9
Nx7n4 p3 p7 vss vss nmos_slvt nfin=9

* wire load
Cw_xe1 xe1 vss {cwire}
Cw_xe2 xe2 vss {cwire}
Cw_xf1 xf1 vss {cwire}
Cw_xf2 xf2 vss {cwire}
Cw_xf3 xf3 vss {cwire}
Cw_xf4 xf4 vss {cwire}
Cw_xd1 xd1 vss {cwire}
Cw_xd2 xd2 vss {cwire}
Cw_xd3 xd3 vss {cwire}
Cw_xd4 xd4 vss {cwire}
Cw_xs1 xs1 vss {cwire}
Cw_xs2 xs2 vss {cwire}
Cw_xs3 xs3 vss {cwire}
Cw_xs4 xs4 vss {cwire}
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
