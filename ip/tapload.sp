* tapload: the divider's first-cell clock load, for the seven unused taps
.subckt tapload tap vdd vss

* clock complement inverter as in the divider
Ninvp dummy_b tap vdd vdd pmos_lvt nfin=1 $ same as the divider's clock inverter
Ninvn dummy_b tap vss vss nmos_lvt nfin=1 $ same as the divider's clock inverter

* transfer and keeper gates of the two first-cell flops, fins summed
Ngatep vdd tap vdd vdd pmos_lvt nfin=2 $ two transfer gates, nfin=1 each
Ngaten vss tap vss vss nmos_lvt nfin=2 $ two transfer gates, nfin=1 each
Nkeepp vdd tap vdd vdd pmos_rvt nfin=2 $ two keepers, nfin=1 each
Nkeepn vss tap vss vss nmos_rvt nfin=2 $ two keepers, nfin=1 each

Cw_dummy_b dummy_b vss {cwire}
.ends tapload
