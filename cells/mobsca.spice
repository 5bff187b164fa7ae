* mobsca top level: gain-of-ten switched-capacitor sense amplifier
.include bias.spice
.include ota.spice
.include swnet.spice
.include caparray.spice
.include clkgen.spice

.subckt mobsca vdd vss inp inn vref clk out
xbias vdd vss vbp bias
xota vdd vss vref x oa vbp ota
xsw vdd vss inp inn vref x bot y oa out p1 p1b p1e p1eb p2 p2b swnet
xcap x bot y vss caparray
xclk vdd vss clk p1 p1b p1e p1eb p2 p2b clkgen
.ends mobsca
