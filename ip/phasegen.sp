* phasegen: reference halver, canceller slots S1..S4 and cancel_on retiming
.subckt phasegen clk500 cancel_req ref s1 s1b s2 s2b s3 s3b s4 s4b cancel_on cancel_onb vdd vss

* clock buffers
Nckbp ckb clk500 vdd vdd pmos_rvt nfin=2 $ drives flop B and the clock inverter
Nckbn ckb clk500 vss vss nmos_rvt nfin=2 $ drives flop B and the clock inverter
Nckp ck ckb vdd vdd pmos_rvt nfin=2 $ three clock gates of flop A
Nckn ck ckb vss vss nmos_rvt nfin=2 $ three clock gates of flop A

* flop A toggles on the rising edge of clk500 (TSPC, D = an)
Nap1 am an vdd vdd pmos_rvt nfin=1 $ first stage, light load
Nap2 ax ck am vdd pmos_rvt nfin=1 $ first stage, light load
Nan1 ax an vss vss nmos_rvt nfin=1 $ first stage, light load
Nap3 ay ck vdd vdd pmos_rvt nfin=1 $ precharge of one gate pair
Nan2 ay ax az vss nmos_rvt nfin=2 $ stacked evaluate, two fins to match the precharge
Nan3 az ck vss vss nmos_rvt nfin=2 $ stacked evaluate, two fins to match the precharge
Nap4 an ay vdd vdd pmos_rvt nfin=2 $ drives the decode, the feedback and inverter a
Nan4 an ay aw vss nmos_rvt nfin=2 $ drives the decode, the feedback and inverter a
Nan5 aw ck vss vss nmos_rvt nfin=2 $ drives the decode, the feedback and inverter a
Nap5 a an vdd vdd pmos_rvt nfin=2 $ drives the decode, flop B and the delay chain
Nan6 a an vss vss nmos_rvt nfin=2 $ drives the decode, flop B and the delay chain

* flop B follows A on the falling edge of clk500, so A and B form a Johnson pair
Nbp1 bm a vdd vdd pmos_rvt nfin=1 $ first stage, light load
Nbp2 bx ckb bm vdd pmos_rvt nfin=1 $ first stage, light load
Nbn1 bx a vss vss nmos_rvt nfin=1 $ first stage, light load
Nbp3 by ckb vdd vdd pmos_rvt nfin=1 $ precharge of one gate pair
Nbn2 by bx bz vss nmos_rvt nfin=2 $ stacked evaluate, two fins to match the precharge
Nbn3 bz ckb vss vss nmos_rvt nfin=2 $ stacked evaluate, two fins to match the precharge
Nbp4 bn by vdd vdd pmos_rvt nfin=2 $ drives the decode and inverter b
Nbn4 bn by bw vss nmos_rvt nfin=2 $ drives the decode and inverter b
Nbn5 bw ckb vss vss nmos_rvt nfin=2 $ drives the decode and inverter b
Nbp5 b bn vdd vdd pmos_rvt nfin=2 $ drives the decode and the delay chain
Nbn6 b bn vss vss nmos_rvt nfin=2 $ drives the decode and the delay chain

* non-overlap delay of A
Nda1p ad1 a dap1 vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Nda2p dap1 a vdd vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Nda1n ad1 a dan1 vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Nda2n dan1 a vss vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Nda3p ad2 ad1 dap2 vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Nda4p dap2 ad1 vdd vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Nda3n ad2 ad1 dan2 vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Nda4n dan2 ad1 vss vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Nda5p ad3 ad2 dap3 vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Nda6p dap3 ad2 vdd vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Nda5n ad3 ad2 dan3 vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Nda6n dan3 ad2 vss vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Nda7p ad ad3 dap4 vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Nda8p dap4 ad3 vdd vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Nda7n ad ad3 dan4 vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Nda8n dan4 ad3 vss vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Nda9p adn ad vdd vdd pmos_rvt nfin=1 $ two decode gates only
Nda9n adn ad vss vss nmos_rvt nfin=1 $ two decode gates only

* non-overlap delay of B
Ndb1p bd1 b dbp1 vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb2p dbp1 b vdd vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb1n bd1 b dbn1 vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb2n dbn1 b vss vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb3p bd2 bd1 dbp2 vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb4p dbp2 bd1 vdd vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb3n bd2 bd1 dbn2 vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb4n dbn2 bd1 vss vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb5p bd3 bd2 dbp3 vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb6p dbp3 bd2 vdd vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb5n bd3 bd2 dbn3 vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb6n dbn3 bd2 vss vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb7p bd bd3 dbp4 vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb8p dbp4 bd3 vdd vdd pmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb7n bd bd3 dbn4 vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb8n dbn4 bd3 vss vss nmos_rvt nfin=1 $ stacked pair for a slow stage
Ndb9p bdn bd vdd vdd pmos_rvt nfin=1 $ two decode gates only
Ndb9n bdn bd vss vss nmos_rvt nfin=1 $ two decode gates only

* slot decode, each a NAND4 of the state and its delayed copy
Nd1p1 n1 a vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd1p2 n1 bn vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd1p3 n1 ad vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd1p4 n1 bdn vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd1n1 n1 a n1x vss nmos_rvt nfin=2 $ four in series, two fins each
Nd1n2 n1x bn n1y vss nmos_rvt nfin=2 $ four in series, two fins each
Nd1n3 n1y ad n1z vss nmos_rvt nfin=2 $ four in series, two fins each
Nd1n4 n1z bdn vss vss nmos_rvt nfin=2 $ four in series, two fins each
Nd2p1 n2 a vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd2p2 n2 b vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd2p3 n2 ad vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd2p4 n2 bd vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd2n1 n2 a n2x vss nmos_rvt nfin=2 $ four in series, two fins each
Nd2n2 n2x b n2y vss nmos_rvt nfin=2 $ four in series, two fins each
Nd2n3 n2y ad n2z vss nmos_rvt nfin=2 $ four in series, two fins each
Nd2n4 n2z bd vss vss nmos_rvt nfin=2 $ four in series, two fins each
Nd3p1 n3 an vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd3p2 n3 b vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd3p3 n3 adn vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd3p4 n3 bd vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd3n1 n3 an n3x vss nmos_rvt nfin=2 $ four in series, two fins each
Nd3n2 n3x b n3y vss nmos_rvt nfin=2 $ four in series, two fins each
Nd3n3 n3y adn n3z vss nmos_rvt nfin=2 $ four in series, two fins each
Nd3n4 n3z bd vss vss nmos_rvt nfin=2 $ four in series, two fins each
Nd4p1 n4 an vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd4p2 n4 bn vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd4p3 n4 adn vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd4p4 n4 bdn vdd vdd pmos_rvt nfin=1 $ parallel pull-up, one fin is enough
Nd4n1 n4 an n4x vss nmos_rvt nfin=2 $ four in series, two fins each
Nd4n2 n4x bn n4y vss nmos_rvt nfin=2 $ four in series, two fins each
Nd4n3 n4y adn n4z vss nmos_rvt nfin=2 $ four in series, two fins each
Nd4n4 n4z bdn vss vss nmos_rvt nfin=2 $ four in series, two fins each

* slot drivers into the canceller switches
Ns1p s1 n1 vdd vdd pmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns1n s1 n1 vss vss nmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns1bp s1b s1 vdd vdd pmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns1bn s1b s1 vss vss nmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns2p s2 n2 vdd vdd pmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns2n s2 n2 vss vss nmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns2bp s2b s2 vdd vdd pmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns2bn s2b s2 vss vss nmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns3p s3 n3 vdd vdd pmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns3n s3 n3 vss vss nmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns3bp s3b s3 vdd vdd pmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns3bn s3b s3 vss vss nmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns4p s4 n4 vdd vdd pmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns4n s4 n4 vss vss nmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns4bp s4b s4 vdd vdd pmos_rvt nfin=3 $ canceller switch gates plus wiring
Ns4bn s4b s4 vss vss nmos_rvt nfin=3 $ canceller switch gates plus wiring

* reference delay t_pre behind the opening of S1: two of the lock window's own delay cells,
* each loaded as in lockwin, so that t_pre - t_win is one more t_win whatever the passives do
* against the devices
xpre1 s1 pre1 vdd vss windelay
xpre2 pre1 pre2 vdd vss windelay
Nl1p vdd pre1 vdd vdd pmos_rvt nfin=1 $ with xpre2's input, the clock load of a lockwin flop
Nl1n vss pre1 vss vss nmos_rvt nfin=3 $ with xpre2's input, the clock load of a lockwin flop
Nl2n vss pre2 vss vss nmos_rvt nfin=2 $ with the buffer, the clock load of a lockwin flop
Nr2p preb pre2 vdd vdd pmos_rvt nfin=2 $ two gate fins of each kind, as a flop's clock
Nr2n preb pre2 vss vss nmos_rvt nfin=2 $ two gate fins of each kind, as a flop's clock
Nr3p ref preb vdd vdd pmos_rvt nfin=4 $ pfd, lockwin, wincomp and the logic clock
Nr3n ref preb vss vss nmos_rvt nfin=4 $ pfd, lockwin, wincomp and the logic clock

* cancel_req retimed on the opening of S2 (TSPC)
Ncp1 cm cancel_req vdd vdd pmos_rvt nfin=1 $ first stage, light load
Ncp2 cx s2 cm vdd pmos_rvt nfin=1 $ first stage, light load
Ncn1 cx cancel_req vss vss nmos_rvt nfin=1 $ first stage, light load
Ncp3 cy s2 vdd vdd pmos_rvt nfin=1 $ precharge of one gate pair
Ncn2 cy cx cz vss nmos_rvt nfin=2 $ stacked evaluate, two fins to match the precharge
Ncn3 cz s2 vss vss nmos_rvt nfin=2 $ stacked evaluate, two fins to match the precharge
Ncp4 cq cy vdd vdd pmos_rvt nfin=1 $ one inverter load
Ncn4 cq cy cw vss nmos_rvt nfin=2 $ stacked, two fins to match the pull-up
Ncn5 cw s2 vss vss nmos_rvt nfin=2 $ stacked, two fins to match the pull-up
Nchp ch cq vdd vdd pmos_rvt nfin=1 $ one gate pair
Nchn ch cq vss vss nmos_rvt nfin=1 $ one gate pair

* mode gated by the request itself, so that bypass comes at once when cancel_req falls and
* whatever state the flop powers up in
Ncobp1 cancel_onb ch vdd vdd pmos_rvt nfin=3 $ mode line and inverter
Ncobp2 cancel_onb cancel_req vdd vdd pmos_rvt nfin=3 $ mode line and inverter
Ncobn1 cancel_onb ch cobx vss nmos_rvt nfin=3 $ stacked, mode line and inverter
Ncobn2 cobx cancel_req vss vss nmos_rvt nfin=3 $ stacked, mode line and inverter
Ncop cancel_on cancel_onb vdd vdd pmos_rvt nfin=3 $ canceller mode switch gates
Ncon cancel_on cancel_onb vss vss nmos_rvt nfin=3 $ canceller mode switch gates

* slot and mode lines to the canceller (about 10 um each) and the ref line to the pfd,
* lockwin, wincomp and the logic. Without them an output turns over in 1.5 ps at ff and the
* transient can stop there (failure note "Decks stop at ff with trouble with node clk500").
Cr_s1 s1 vss {2f*cscale}
Cr_s1b s1b vss {2f*cscale}
Cr_s2 s2 vss {2f*cscale}
Cr_s2b s2b vss {2f*cscale}
Cr_s3 s3 vss {2f*cscale}
Cr_s3b s3b vss {2f*cscale}
Cr_s4 s4 vss {2f*cscale}
Cr_s4b s4b vss {2f*cscale}
Cr_cancel_on cancel_on vss {2f*cscale}
Cr_cancel_onb cancel_onb vss {2f*cscale}
Cr_ref ref vss {5f*cscale}

* wiring
Cw_ckb ckb vss {cwire}
Cw_ck ck vss {cwire}
Cw_am am vss {cwire}
Cw_ax ax vss {cwire}
Cw_ay ay vss {cwire}
Cw_az az vss {cwire}
Cw_aw aw vss {cwire}
Cw_an an vss {cwire}
Cw_a a vss {cwire}
Cw_bm bm vss {cwire}
Cw_bx bx vss {cwire}
Cw_by by vss {cwire}
Cw_bz bz vss {cwire}
Cw_bw bw vss {cwire}
Cw_bn bn vss {cwire}
Cw_b b vss {cwire}
Cw_ad1 ad1 vss {cwire}
Cw_ad2 ad2 vss {cwire}
Cw_ad3 ad3 vss {cwire}
Cw_ad ad vss {cwire}
Cw_adn adn vss {cwire}
Cw_dap1 dap1 vss {cwire}
Cw_dap2 dap2 vss {cwire}
Cw_dap3 dap3 vss {cwire}
Cw_dap4 dap4 vss {cwire}
Cw_dan1 dan1 vss {cwire}
Cw_dan2 dan2 vss {cwire}
Cw_dan3 dan3 vss {cwire}
Cw_dan4 dan4 vss {cwire}
Cw_bd1 bd1 vss {cwire}
Cw_bd2 bd2 vss {cwire}
Cw_bd3 bd3 vss {cwire}
Cw_bd bd vss {cwire}
Cw_bdn bdn vss {cwire}
Cw_dbp1 dbp1 vss {cwire}
Cw_dbp2 dbp2 vss {cwire}
Cw_dbp3 dbp3 vss {cwire}
Cw_dbp4 dbp4 vss {cwire}
Cw_dbn1 dbn1 vss {cwire}
Cw_dbn2 dbn2 vss {cwire}
Cw_dbn3 dbn3 vss {cwire}
Cw_dbn4 dbn4 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n1x n1x vss {cwire}
Cw_n1y n1y vss {cwire}
Cw_n1z n1z vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n2x n2x vss {cwire}
Cw_n2y n2y vss {cwire}
Cw_n2z n2z vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n3x n3x vss {cwire}
Cw_n3y n3y vss {cwire}
Cw_n3z n3z vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n4x n4x vss {cwire}
Cw_n4y n4y vss {cwire}
Cw_n4z n4z vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s3b s3b vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s4b s4b vss {cwire}
Cw_pre1 pre1 vss {cwire}
Cw_pre2 pre2 vss {cwire}
Cw_preb preb vss {cwire}
Cw_ref ref vss {cwire}
Cw_cm cm vss {cwire}
Cw_cx cx vss {cwire}
Cw_cy cy vss {cwire}
Cw_cz cz vss {cwire}
Cw_cw cw vss {cwire}
Cw_cq cq vss {cwire}
Cw_cancel_on cancel_on vss {cwire}
Cw_ch ch vss {cwire}
Cw_cobx cobx vss {cwire}
Cw_cancel_onb cancel_onb vss {cwire}
.ends phasegen
