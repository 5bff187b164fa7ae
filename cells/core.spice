* mobsca core: OTA, switch network and capacitor array, drawn as one cell
.include ota.spice
.include swnet.spice
.include caparray.spice

* oo is the OTA output and oa the switch side of the same node. The top level joins them, so a
* testbench can open either loop there.
.subckt core vdd vss inp inn vref vbp out oo oa p1 p1b p1e p1eb p2 p2b
xota vdd vss vref x oo vbp ota
xsw vdd vss inp inn vref x bot y oa out p1 p1b p1e p1eb p2 p2b swnet
xcap x bot y vss caparray
.ends core
