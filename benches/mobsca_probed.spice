* mobsca top level with the OTA output (oo to oa) and node x (xs to x) brought out for probes
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/swnet.spice
.include ../cells/caparray.spice
.include ../cells/clkgen.spice

.subckt mobsca_probed vdd vss inp inn vref clk out oo oa xs x
xbias vdd vss vbp bias
xota vdd vss vref x oo vbp ota
xsw vdd vss inp inn vref xs bot y oa out p1 p1b p1e p1eb p2 p2b swnet
xcap x bot y vss caparray
xclk vdd vss clk p1 p1b p1e p1eb p2 p2b clkgen
.ends mobsca_probed
