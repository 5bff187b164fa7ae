* mobsca top level: switched-capacitor sense amplifier with a gain of ten, or five with gain5 high
.include bias.spice
.include core.spice
.include clkgen.spice

* The blocks joined, with the OTA output (oo) apart from the switch side (oa) and the reference
* side of xp's autozero switch (vrefp) apart from vref, so that a testbench can open either loop
* there or read the charge frozen on x and xp. The core's OTA supply (vdda) joins vdd here.
.subckt mobsca_open vdd vss inp inn vref vrefp clk gain5 out oo oa
xbias vdd vss vbp bias
xcore vdd vdd vss inp inn vref vrefp vbp out oo oa p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b core
xclk vdd vss clk gain5 p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b clkgen

* wires between the blocks, estimated at 0.1 fF/um from their lengths in the floor plan
* (layout/floorplan.py, doc/floorplan_table.rst): bias above the OTA's end of the core and clkgen
* below the switch network
cw_vbp vbp vss 5f
cw_p1 p1 vss 8f
cw_p1b p1b vss 8f
cw_p1e p1e vss 9f
cw_p1eb p1eb vss 9f
cw_p2 p2 vss 8f
cw_p2b p2b vss 8f
cw_p1g p1g vss 8f
cw_p1gb p1gb vss 8f
cw_p2g p2g vss 8f
cw_p2gb p2gb vss 8f
cw_g5 g5 vss 8f
cw_g5b g5b vss 8f
.ends mobsca_open

.subckt mobsca vdd vss inp inn vref clk gain5 out
xtop vdd vss inp inn vref vref clk gain5 out oa oa mobsca_open
.ends mobsca
