* pfd: tri-state phase-frequency detector with a NAND reset
.subckt pfd ref fdiv up upb dn dnb vdd vss

* up flop, set by the rising edge of ref, cleared by rst
Nu1 ua ref vdd vdd pmos_slvt nfin=2 $ series precharge, two fins to keep it quick
Nu2 ux rst ua vdd pmos_slvt nfin=2 $ series precharge, two fins to keep it quick
Nu3 ux rst vss vss nmos_slvt nfin=2 $ clear sets the reset delay, two fins
Nu4 uy ux vdd vdd pmos_slvt nfin=2 $ end of reset, two fins
Nu5 uy ref ub vss nmos_slvt nfin=2 $ stacked set path, two fins for a fast edge
Nu6 ub ux vss vss nmos_slvt nfin=2 $ stacked set path, two fins for a fast edge
Nu7 ui uy vdd vdd pmos_slvt nfin=2 $ reset NAND, an inverter and a pass gate
Nu8 ui uy vss vss nmos_slvt nfin=2 $ reset NAND, an inverter and a pass gate
Nu9 uv ui vdd vdd pmos_slvt nfin=1 $ one output inverter
Nu10 uv ui vss vss nmos_slvt nfin=1 $ one output inverter
Nu11 ut vdd ui vss nmos_slvt nfin=1 $ pass gate matches the inverter delay of uv
Nu12 ut vss ui vdd pmos_slvt nfin=1 $ pass gate matches the inverter delay of uv
Nu13 up uv vdd vdd pmos_slvt nfin=3 $ pump switch gates
Nu14 up uv vss vss nmos_slvt nfin=3 $ pump switch gates
Nu15 upb ut vdd vdd pmos_slvt nfin=3 $ pump switch gates
Nu16 upb ut vss vss nmos_slvt nfin=3 $ pump switch gates

* dn flop, set by the rising edge of fdiv, cleared by rst
Nd1 da fdiv vdd vdd pmos_slvt nfin=2 $ series precharge, two fins to keep it quick
Nd2 dx rst da vdd pmos_slvt nfin=2 $ series precharge, two fins to keep it quick
Nd3 dx rst vss vss nmos_slvt nfin=2 $ clear sets the reset delay, two fins
Nd4 dy dx vdd vdd pmos_slvt nfin=2 $ end of reset, two fins
Nd5 dy fdiv db vss nmos_slvt nfin=2 $ stacked set path, two fins for a fast edge
Nd6 db dx vss vss nmos_slvt nfin=2 $ stacked set path, two fins for a fast edge
Nd7 di dy vdd vdd pmos_slvt nfin=2 $ reset NAND, an inverter and a pass gate
Nd8 di dy vss vss nmos_slvt nfin=2 $ reset NAND, an inverter and a pass gate
Nd9 dv di vdd vdd pmos_slvt nfin=1 $ one output inverter
Nd10 dv di vss vss nmos_slvt nfin=1 $ one output inverter
Nd11 dt vdd di vss nmos_slvt nfin=1 $ pass gate matches the inverter delay of dv
Nd12 dt vss di vdd pmos_slvt nfin=1 $ pass gate matches the inverter delay of dv
Nd13 dn dv vdd vdd pmos_slvt nfin=3 $ pump switch gates
Nd14 dn dv vss vss nmos_slvt nfin=3 $ pump switch gates
Nd15 dnb dt vdd vdd pmos_slvt nfin=3 $ pump switch gates
Nd16 dnb dt vss vss nmos_slvt nfin=3 $ pump switch gates

* reset: NAND of both and a delay to clear the dead zone
Nr1 rn ui vdd vdd pmos_slvt nfin=1 $ parallel pull-up, one fin
Nr2 rn di vdd vdd pmos_slvt nfin=1 $ parallel pull-up, one fin
Nr3 rn ui rx vss nmos_slvt nfin=2 $ series pull-down, two fins
Nr4 rx di vss vss nmos_slvt nfin=2 $ series pull-down, two fins
Nr5 r1 rn rp1 vdd pmos_slvt nfin=1 $ stacked pair sets the reset delay
Nr6 rp1 rn vdd vdd pmos_slvt nfin=1 $ stacked pair sets the reset delay
Nr7 r1 rn rq1 vss nmos_slvt nfin=1 $ stacked pair sets the reset delay
Nr8 rq1 rn vss vss nmos_slvt nfin=1 $ stacked pair sets the reset delay
Nr9 r2 r1 rp2 vdd pmos_slvt nfin=1 $ stacked pair sets the reset delay
Nr10 rp2 r1 vdd vdd pmos_slvt nfin=1 $ stacked pair sets the reset delay
Nr11 r2 r1 rq2 vss nmos_slvt nfin=1 $ stacked pair sets the reset delay
Nr12 rq2 r1 vss vss nmos_slvt nfin=1 $ stacked pair sets the reset delay
Nr13 r3 r2 vdd vdd pmos_slvt nfin=1 $ delay stage, minimum size
Nr14 r3 r2 vss vss nmos_slvt nfin=1 $ delay stage, minimum size
Nr17 r4 r3 vdd vdd pmos_slvt nfin=1 $ delay stage, minimum size
Nr18 r4 r3 vss vss nmos_slvt nfin=1 $ delay stage, minimum size
Nr21 rst r4 vdd vdd pmos_slvt nfin=1 $ four clear gates, one fin adds to the reset delay
Nr22 rst r4 vss vss nmos_slvt nfin=1 $ four clear gates, one fin adds to the reset delay

* wiring
Cw_ua ua vss {cwire}
Cw_ux ux vss {cwire}
Cw_uy uy vss {cwire}
Cw_ub ub vss {cwire}
Cw_ui ui vss {cwire}
Cw_ut ut vss {cwire}
Cw_uv uv vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_da da vss {cwire}
Cw_dx dx vss {cwire}
Cw_dy dy vss {cwire}
Cw_db db vss {cwire}
Cw_di di vss {cwire}
Cw_dt dt vss {cwire}
Cw_dv dv vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_rn rn vss {cwire}
Cw_rx rx vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_rp1 rp1 vss {cwire}
Cw_rq1 rq1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_rp2 rp2 vss {cwire}
Cw_rq2 rq2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_rst rst vss {cwire}
.ends pfd
