* tyrwake band bank, five binary switched capacitors on one ring node
.subckt bandbank node band0 band1 band2 band3 band4 vdd vss

* fixed share, sets the bank's range against the ring's own load
Cfix node vss {25f*cscale} $ about 2.5:1 from band 0 to band 31 with the ring's own load

* a set bit grounds its capacitor's bottom plate, so band 0 is the fastest
Cb0 node b0 {2.55f*cscale}
Cb1 node b1 {5.1f*cscale}
Cb2 node b2 {10.2f*cscale}
Cb3 node b3 {20.4f*cscale}
Cb4 node b4 {40.8f*cscale}
Ns0 b0 band0 vss vss nmos_lvt nfin=8 $ bottom plate, so the gate drive is vdd whatever the node does; fins binary with the capacitors
Ns1 b1 band1 vss vss nmos_lvt nfin=16
Ns2 b2 band2 vss vss nmos_lvt nfin=32
Ns3 b3 band3 vss vss nmos_lvt nfin=64
Ns4 b4 band4 vss vss nmos_lvt nfin=128

* bleeders define the open bottom plates at DC, far above every switch's resistance
Rk0 b0 vss {1meg*rscale}
Rk1 b1 vss {1meg*rscale}
Rk2 b2 vss {1meg*rscale}
Rk3 b3 vss {1meg*rscale}
Rk4 b4 vss {1meg*rscale}

* wire load
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
.ends bandbank
