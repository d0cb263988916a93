* made-up top level for the datasheet test
.subckt tyrwake clk500 band0 band1
+ lane0 lane1 spare vdd vss
.ends
