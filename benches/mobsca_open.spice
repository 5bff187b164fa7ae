* mobsca top level with the OTA output (oo) and the switch side (oa) apart, for loop and noise probes
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/clkgen.spice

.subckt mobsca_open vdd vss inp inn vref clk out oo oa
xbias vdd vss vbp bias
xcore vdd vss inp inn vref vbp out oo oa p1 p1b p1e p1eb p2 p2b core
xclk vdd vss clk p1 p1b p1e p1eb p2 p2b clkgen
.ends mobsca_open
