* mobsca top level: gain-of-ten switched-capacitor sense amplifier
.include bias.spice
.include core.spice
.include clkgen.spice

.subckt mobsca vdd vss inp inn vref clk out
xbias vdd vss vbp bias
xcore vdd vss inp inn vref vbp out oa oa p1 p1b p1e p1eb p2 p2b core
xclk vdd vss clk p1 p1b p1e p1eb p2 p2b clkgen
.ends mobsca
