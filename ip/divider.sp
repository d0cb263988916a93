* divider: four TSPC 2/3 cells, ratio 16 + p, fdiv retimed on the first cell
.subckt divider in p0 p1 p2 p3 fdiv vdd vss

* cell 0
Npb0p pb0 p0 vdd vdd pmos_lvt nfin=1 $ pb only gates the k keeper
Npb0n pb0 p0 vss vss nmos_lvt nfin=1 $ pb only gates the k keeper
* divide flop
Nc0d_gp1 c0d_j q0 vdd vdd pmos_lvt nfin=2 $ q at the rail: q and m are never high together, so j always reaches vdd or d
Nc0d_gp2 c0d_d m0 c0d_j vdd pmos_lvt nfin=2 $ d = not (q or (m and p))
Nc0d_gp3 c0d_d p0 c0d_j vdd pmos_lvt nfin=2 $ d = not (q or (m and p))
Nc0d_gn1 c0d_d q0 vss vss nmos_lvt nfin=2 $ d = not (q or (m and p))
Nc0d_gn2 c0d_d p0 c0d_k vss nmos_lvt nfin=2 $ ratio bit next to d, so a low p cuts k off from d
Nc0d_gn3 c0d_k m0 vss vss nmos_lvt nfin=2 $ m at the rail
Nc0d_gk c0d_k pb0 vss vss nmos_lvt nfin=1 $ grounds k while p is low
Nc0d_p1 c0d_pu c0d_d vdd vdd pmos_lvt nfin=2 $ stage 1 data, full input rate
Nc0d_pc c0d_x in c0d_pu vdd pmos_lvt nfin=2 $ stage 1 clock, open while the clock is low
Nc0d_n1 c0d_x c0d_d vss vss nmos_lvt nfin=2 $ stage 1 data, full input rate
Nc0d_pk c0d_pu c0d_d vss vss nmos_lvt nfin=1 $ grounds pu while d is high, when x is pulled low anyway
Nc0d_yp c0d_y in vdd vdd pmos_lvt nfin=1 $ precharge, small so y stays light
Nc0d_yn1 c0d_y c0d_x c0d_ym vss nmos_lvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc0d_yn2 c0d_ym in vss vss nmos_lvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc0d_yk c0d_ym c0d_d vss vss nmos_lvt nfin=1 $ grounds ym while the clock and x are low
Nc0d_zp qb0 c0d_y vdd vdd pmos_lvt nfin=2 $ output pull-up
Nc0d_zn1 qb0 in c0d_zm vss nmos_lvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nc0d_zn2 c0d_zm c0d_y vss vss nmos_lvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nq0p q0 qb0 vdd vdd pmos_lvt nfin=2 $ clocks the next cell
Nq0n q0 qb0 vss vss nmos_lvt nfin=2 $ clocks the next cell
* mod flop
Nc0m_gp1 c0m_d q0 vdd vdd pmos_lvt nfin=2 $ d = not (q and m ahead)
Nc0m_gp2 c0m_d m1 vdd vdd pmos_lvt nfin=2 $ d = not (q and m ahead)
Nc0m_gn1 c0m_d q0 c0m_k vss nmos_lvt nfin=2 $ q next to d, so a low q cuts k off from d
Nc0m_gn2 c0m_k m1 vss vss nmos_lvt nfin=2 $ m ahead at the rail
Nc0m_gk c0m_k qb0 vss vss nmos_lvt nfin=1 $ grounds k while q is low
Nc0m_p1 c0m_pu c0m_d vdd vdd pmos_lvt nfin=2 $ stage 1 data, full input rate
Nc0m_pc c0m_x in c0m_pu vdd pmos_lvt nfin=2 $ stage 1 clock, open while the clock is low
Nc0m_n1 c0m_x c0m_d vss vss nmos_lvt nfin=2 $ stage 1 data, full input rate
Nc0m_pk c0m_pu c0m_d vss vss nmos_lvt nfin=1 $ grounds pu while d is high, when x is pulled low anyway
Nc0m_yp c0m_y in vdd vdd pmos_lvt nfin=1 $ precharge, small so y stays light
Nc0m_yn1 c0m_y c0m_x c0m_ym vss nmos_lvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc0m_yn2 c0m_ym in vss vss nmos_lvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc0m_yk c0m_ym c0m_d vss vss nmos_lvt nfin=1 $ grounds ym while the clock and x are low
Nc0m_zp m0 c0m_y vdd vdd pmos_lvt nfin=2 $ output pull-up
Nc0m_zn1 m0 in c0m_zm vss nmos_lvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nc0m_zn2 c0m_zm c0m_y vss vss nmos_lvt nfin=1 $ weak pull-down, limits the dip while y is still high

* cell 1
Npb1p pb1 p1 vdd vdd pmos_lvt nfin=1 $ pb only gates the k keeper
Npb1n pb1 p1 vss vss nmos_lvt nfin=1 $ pb only gates the k keeper
* divide flop
Nc1d_gp1 c1d_j q1 vdd vdd pmos_lvt nfin=2 $ q at the rail: q and m are never high together, so j always reaches vdd or d
Nc1d_gp2 c1d_d m1 c1d_j vdd pmos_lvt nfin=2 $ d = not (q or (m and p))
Nc1d_gp3 c1d_d p1 c1d_j vdd pmos_lvt nfin=2 $ d = not (q or (m and p))
Nc1d_gn1 c1d_d q1 vss vss nmos_lvt nfin=2 $ d = not (q or (m and p))
Nc1d_gn2 c1d_d p1 c1d_k vss nmos_lvt nfin=2 $ ratio bit next to d, so a low p cuts k off from d
Nc1d_gn3 c1d_k m1 vss vss nmos_lvt nfin=2 $ m at the rail
Nc1d_gk c1d_k pb1 vss vss nmos_lvt nfin=1 $ grounds k while p is low
Nc1d_p1 c1d_pu c1d_d vdd vdd pmos_lvt nfin=2 $ stage 1 data, half input rate
Nc1d_pc c1d_x q0 c1d_pu vdd pmos_lvt nfin=2 $ stage 1 clock, open while the clock is low
Nc1d_n1 c1d_x c1d_d vss vss nmos_lvt nfin=2 $ stage 1 data, half input rate
Nc1d_pk c1d_pu c1d_d vss vss nmos_lvt nfin=1 $ grounds pu while d is high, when x is pulled low anyway
Nc1d_yp c1d_y q0 vdd vdd pmos_lvt nfin=1 $ precharge, small so y stays light
Nc1d_yn1 c1d_y c1d_x c1d_ym vss nmos_lvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc1d_yn2 c1d_ym q0 vss vss nmos_lvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc1d_yk c1d_ym c1d_d vss vss nmos_lvt nfin=1 $ grounds ym while the clock and x are low
Nc1d_zp qb1 c1d_y vdd vdd pmos_lvt nfin=2 $ output pull-up
Nc1d_zn1 qb1 q0 c1d_zm vss nmos_lvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nc1d_zn2 c1d_zm c1d_y vss vss nmos_lvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nq1p q1 qb1 vdd vdd pmos_lvt nfin=2 $ clocks the next cell
Nq1n q1 qb1 vss vss nmos_lvt nfin=2 $ clocks the next cell
* mod flop
Nc1m_gp1 c1m_d q1 vdd vdd pmos_lvt nfin=2 $ d = not (q and m ahead)
Nc1m_gp2 c1m_d m2 vdd vdd pmos_lvt nfin=2 $ d = not (q and m ahead)
Nc1m_gn1 c1m_d q1 c1m_k vss nmos_lvt nfin=2 $ q next to d, so a low q cuts k off from d
Nc1m_gn2 c1m_k m2 vss vss nmos_lvt nfin=2 $ m ahead at the rail
Nc1m_gk c1m_k qb1 vss vss nmos_lvt nfin=1 $ grounds k while q is low
Nc1m_p1 c1m_pu c1m_d vdd vdd pmos_lvt nfin=2 $ stage 1 data, half input rate
Nc1m_pc c1m_x q0 c1m_pu vdd pmos_lvt nfin=2 $ stage 1 clock, open while the clock is low
Nc1m_n1 c1m_x c1m_d vss vss nmos_lvt nfin=2 $ stage 1 data, half input rate
Nc1m_pk c1m_pu c1m_d vss vss nmos_lvt nfin=1 $ grounds pu while d is high, when x is pulled low anyway
Nc1m_yp c1m_y q0 vdd vdd pmos_lvt nfin=1 $ precharge, small so y stays light
Nc1m_yn1 c1m_y c1m_x c1m_ym vss nmos_lvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc1m_yn2 c1m_ym q0 vss vss nmos_lvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc1m_yk c1m_ym c1m_d vss vss nmos_lvt nfin=1 $ grounds ym while the clock and x are low
Nc1m_zp m1 c1m_y vdd vdd pmos_lvt nfin=2 $ output pull-up
Nc1m_zn1 m1 q0 c1m_zm vss nmos_lvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nc1m_zn2 c1m_zm c1m_y vss vss nmos_lvt nfin=1 $ weak pull-down, limits the dip while y is still high

* cell 2
Npb2p pb2 p2 vdd vdd pmos_rvt nfin=1 $ pb only gates the k keeper
Npb2n pb2 p2 vss vss nmos_rvt nfin=1 $ pb only gates the k keeper
* divide flop
Nc2d_gp1 c2d_j q2 vdd vdd pmos_rvt nfin=2 $ q at the rail: q and m are never high together, so j always reaches vdd or d
Nc2d_gp2 c2d_d m2 c2d_j vdd pmos_rvt nfin=2 $ d = not (q or (m and p))
Nc2d_gp3 c2d_d p2 c2d_j vdd pmos_rvt nfin=2 $ d = not (q or (m and p))
Nc2d_gn1 c2d_d q2 vss vss nmos_rvt nfin=2 $ d = not (q or (m and p))
Nc2d_gn2 c2d_d p2 c2d_k vss nmos_rvt nfin=2 $ ratio bit next to d, so a low p cuts k off from d
Nc2d_gn3 c2d_k m2 vss vss nmos_rvt nfin=2 $ m at the rail
Nc2d_gk c2d_k pb2 vss vss nmos_rvt nfin=1 $ grounds k while p is low
Nc2d_p1 c2d_pu c2d_d vdd vdd pmos_rvt nfin=2 $ stage 1 data, quarter rate, low leakage
Nc2d_pc c2d_x q1 c2d_pu vdd pmos_rvt nfin=2 $ stage 1 clock, open while the clock is low
Nc2d_n1 c2d_x c2d_d vss vss nmos_rvt nfin=2 $ stage 1 data, quarter rate, low leakage
Nc2d_pk c2d_pu c2d_d vss vss nmos_rvt nfin=1 $ grounds pu while d is high, when x is pulled low anyway
Nc2d_yp c2d_y q1 vdd vdd pmos_rvt nfin=1 $ precharge, small so y stays light
Nc2d_yn1 c2d_y c2d_x c2d_ym vss nmos_rvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc2d_yn2 c2d_ym q1 vss vss nmos_rvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc2d_yk c2d_ym c2d_d vss vss nmos_rvt nfin=1 $ grounds ym while the clock and x are low
Nc2d_zp qb2 c2d_y vdd vdd pmos_rvt nfin=2 $ output pull-up
Nc2d_zn1 qb2 q1 c2d_zm vss nmos_rvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nc2d_zn2 c2d_zm c2d_y vss vss nmos_rvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nq2p q2 qb2 vdd vdd pmos_rvt nfin=2 $ clocks the next cell
Nq2n q2 qb2 vss vss nmos_rvt nfin=2 $ clocks the next cell
* mod flop
Nc2m_gp1 c2m_d q2 vdd vdd pmos_rvt nfin=2 $ d = not (q and m ahead)
Nc2m_gp2 c2m_d m3 vdd vdd pmos_rvt nfin=2 $ d = not (q and m ahead)
Nc2m_gn1 c2m_d q2 c2m_k vss nmos_rvt nfin=2 $ q next to d, so a low q cuts k off from d
Nc2m_gn2 c2m_k m3 vss vss nmos_rvt nfin=2 $ m ahead at the rail
Nc2m_gk c2m_k qb2 vss vss nmos_rvt nfin=1 $ grounds k while q is low
Nc2m_p1 c2m_pu c2m_d vdd vdd pmos_rvt nfin=2 $ stage 1 data, quarter rate, low leakage
Nc2m_pc c2m_x q1 c2m_pu vdd pmos_rvt nfin=2 $ stage 1 clock, open while the clock is low
Nc2m_n1 c2m_x c2m_d vss vss nmos_rvt nfin=2 $ stage 1 data, quarter rate, low leakage
Nc2m_pk c2m_pu c2m_d vss vss nmos_rvt nfin=1 $ grounds pu while d is high, when x is pulled low anyway
Nc2m_yp c2m_y q1 vdd vdd pmos_rvt nfin=1 $ precharge, small so y stays light
Nc2m_yn1 c2m_y c2m_x c2m_ym vss nmos_rvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc2m_yn2 c2m_ym q1 vss vss nmos_rvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc2m_yk c2m_ym c2m_d vss vss nmos_rvt nfin=1 $ grounds ym while the clock and x are low
Nc2m_zp m2 c2m_y vdd vdd pmos_rvt nfin=2 $ output pull-up
Nc2m_zn1 m2 q1 c2m_zm vss nmos_rvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nc2m_zn2 c2m_zm c2m_y vss vss nmos_rvt nfin=1 $ weak pull-down, limits the dip while y is still high

* cell 3
Npb3p pb3 p3 vdd vdd pmos_rvt nfin=1 $ pb only gates the k keeper
Npb3n pb3 p3 vss vss nmos_rvt nfin=1 $ pb only gates the k keeper
* divide flop
Nc3d_gp1 c3d_j q3 vdd vdd pmos_rvt nfin=2 $ q at the rail: q and m are never high together, so j always reaches vdd or d
Nc3d_gp2 c3d_d m3 c3d_j vdd pmos_rvt nfin=2 $ d = not (q or (m and p))
Nc3d_gp3 c3d_d p3 c3d_j vdd pmos_rvt nfin=2 $ d = not (q or (m and p))
Nc3d_gn1 c3d_d q3 vss vss nmos_rvt nfin=2 $ d = not (q or (m and p))
Nc3d_gn2 c3d_d p3 c3d_k vss nmos_rvt nfin=2 $ ratio bit next to d, so a low p cuts k off from d
Nc3d_gn3 c3d_k m3 vss vss nmos_rvt nfin=2 $ m at the rail
Nc3d_gk c3d_k pb3 vss vss nmos_rvt nfin=1 $ grounds k while p is low
Nc3d_p1 c3d_pu c3d_d vdd vdd pmos_rvt nfin=2 $ stage 1 data, eighth rate, low leakage
Nc3d_pc c3d_x q2 c3d_pu vdd pmos_rvt nfin=2 $ stage 1 clock, open while the clock is low
Nc3d_n1 c3d_x c3d_d vss vss nmos_rvt nfin=2 $ stage 1 data, eighth rate, low leakage
Nc3d_pk c3d_pu c3d_d vss vss nmos_rvt nfin=1 $ grounds pu while d is high, when x is pulled low anyway
Nc3d_yp c3d_y q2 vdd vdd pmos_rvt nfin=1 $ precharge, small so y stays light
Nc3d_yn1 c3d_y c3d_x c3d_ym vss nmos_rvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc3d_yn2 c3d_ym q2 vss vss nmos_rvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc3d_yk c3d_ym c3d_d vss vss nmos_rvt nfin=1 $ grounds ym while the clock and x are low
Nc3d_zp qb3 c3d_y vdd vdd pmos_rvt nfin=2 $ output pull-up
Nc3d_zn1 qb3 q2 c3d_zm vss nmos_rvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nc3d_zn2 c3d_zm c3d_y vss vss nmos_rvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nq3p q3 qb3 vdd vdd pmos_rvt nfin=2 $ clocks the next cell
Nq3n q3 qb3 vss vss nmos_rvt nfin=2 $ clocks the next cell
* mod flop
Nc3m_p1 c3m_pu qb3 vdd vdd pmos_rvt nfin=2 $ data qb3, so the output node holds m3 = q3
Nc3m_pc c3m_x q2 c3m_pu vdd pmos_rvt nfin=2 $ stage 1 clock, open while the clock is low
Nc3m_n1 c3m_x qb3 vss vss nmos_rvt nfin=2 $ stage 1 data, eighth rate, low leakage
Nc3m_pk c3m_pu qb3 vss vss nmos_rvt nfin=1 $ grounds pu while qb3 is high, when x is pulled low anyway
Nc3m_yp c3m_y q2 vdd vdd pmos_rvt nfin=1 $ precharge, small so y stays light
Nc3m_yn1 c3m_y c3m_x c3m_ym vss nmos_rvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc3m_yn2 c3m_ym q2 vss vss nmos_rvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nc3m_yk c3m_ym qb3 vss vss nmos_rvt nfin=1 $ grounds ym while the clock and x are low
Nc3m_zp m3 c3m_y vdd vdd pmos_rvt nfin=2 $ output pull-up
Nc3m_zn1 m3 q2 c3m_zm vss nmos_rvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nc3m_zn2 c3m_zm c3m_y vss vss nmos_rvt nfin=1 $ weak pull-down, limits the dip while y is still high

* output retimed on cell 0's rising edge
Nrt_p1 rt_pu q3 vdd vdd pmos_lvt nfin=2 $ stage 1 data, two flop delays from in
Nrt_pc rt_x q0 rt_pu vdd pmos_lvt nfin=2 $ stage 1 clock, open while the clock is low
Nrt_n1 rt_x q3 vss vss nmos_lvt nfin=2 $ stage 1 data, two flop delays from in
Nrt_pk rt_pu q3 vss vss nmos_lvt nfin=1 $ grounds pu while q3 is high, when x is pulled low anyway
Nrt_yp rt_y q0 vdd vdd pmos_lvt nfin=1 $ precharge, small so y stays light
Nrt_yn1 rt_y rt_x rt_ym vss nmos_lvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nrt_yn2 rt_ym q0 vss vss nmos_lvt nfin=3 $ strong evaluate, y falls before stage 3 can glitch
Nrt_yk rt_ym q3 vss vss nmos_lvt nfin=1 $ grounds ym while the clock and x are low
Nrt_zp fdivb rt_y vdd vdd pmos_lvt nfin=2 $ output pull-up
Nrt_zn1 fdivb q0 rt_zm vss nmos_lvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nrt_zn2 rt_zm rt_y vss vss nmos_lvt nfin=1 $ weak pull-down, limits the dip while y is still high
Nfdivp fdiv fdivb vdd vdd pmos_lvt nfin=2 $ drives the pfd and lockwin inputs
Nfdivn fdiv fdivb vss vss nmos_lvt nfin=2 $ drives the pfd and lockwin inputs

* wiring
Cw_pb0 pb0 vss {cwire}
Cw_c0d_d c0d_d vss {cwire}
Cw_c0d_k c0d_k vss {cwire}
Cw_c0d_j c0d_j vss {cwire}
Cw_c0d_pu c0d_pu vss {cwire}
Cw_c0d_x c0d_x vss {cwire}
Cw_c0d_y c0d_y vss {cwire}
Cw_c0d_ym c0d_ym vss {cwire}
Cw_c0d_zm c0d_zm vss {cwire}
Cw_qb0 qb0 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_c0m_d c0m_d vss {cwire}
Cw_c0m_k c0m_k vss {cwire}
Cw_c0m_pu c0m_pu vss {cwire}
Cw_c0m_x c0m_x vss {cwire}
Cw_c0m_y c0m_y vss {cwire}
Cw_c0m_ym c0m_ym vss {cwire}
Cw_c0m_zm c0m_zm vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_pb1 pb1 vss {cwire}
Cw_c1d_d c1d_d vss {cwire}
Cw_c1d_k c1d_k vss {cwire}
Cw_c1d_j c1d_j vss {cwire}
Cw_c1d_pu c1d_pu vss {cwire}
Cw_c1d_x c1d_x vss {cwire}
Cw_c1d_y c1d_y vss {cwire}
Cw_c1d_ym c1d_ym vss {cwire}
Cw_c1d_zm c1d_zm vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_c1m_d c1m_d vss {cwire}
Cw_c1m_k c1m_k vss {cwire}
Cw_c1m_pu c1m_pu vss {cwire}
Cw_c1m_x c1m_x vss {cwire}
Cw_c1m_y c1m_y vss {cwire}
Cw_c1m_ym c1m_ym vss {cwire}
Cw_c1m_zm c1m_zm vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_pb2 pb2 vss {cwire}
Cw_c2d_d c2d_d vss {cwire}
Cw_c2d_k c2d_k vss {cwire}
Cw_c2d_j c2d_j vss {cwire}
Cw_c2d_pu c2d_pu vss {cwire}
Cw_c2d_x c2d_x vss {cwire}
Cw_c2d_y c2d_y vss {cwire}
Cw_c2d_ym c2d_ym vss {cwire}
Cw_c2d_zm c2d_zm vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_c2m_d c2m_d vss {cwire}
Cw_c2m_k c2m_k vss {cwire}
Cw_c2m_pu c2m_pu vss {cwire}
Cw_c2m_x c2m_x vss {cwire}
Cw_c2m_y c2m_y vss {cwire}
Cw_c2m_ym c2m_ym vss {cwire}
Cw_c2m_zm c2m_zm vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_pb3 pb3 vss {cwire}
Cw_c3d_d c3d_d vss {cwire}
Cw_c3d_k c3d_k vss {cwire}
Cw_c3d_j c3d_j vss {cwire}
Cw_c3d_pu c3d_pu vss {cwire}
Cw_c3d_x c3d_x vss {cwire}
Cw_c3d_y c3d_y vss {cwire}
Cw_c3d_ym c3d_ym vss {cwire}
Cw_c3d_zm c3d_zm vss {cwire}
Cw_qb3 qb3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_c3m_pu c3m_pu vss {cwire}
Cw_c3m_x c3m_x vss {cwire}
Cw_c3m_y c3m_y vss {cwire}
Cw_c3m_ym c3m_ym vss {cwire}
Cw_c3m_zm c3m_zm vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_rt_pu rt_pu vss {cwire}
Cw_rt_x rt_x vss {cwire}
Cw_rt_y rt_y vss {cwire}
Cw_rt_ym rt_ym vss {cwire}
Cw_rt_zm rt_zm vss {cwire}
Cw_fdivb fdivb vss {cwire}
Cw_fdiv fdiv vss {cwire}
.ends divider
