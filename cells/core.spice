* mobsca core: OTA, switch network and capacitor array, drawn as one cell
.include ota.spice
.include swnet.spice
.include caparray.spice

* oo is the OTA output and oa the switch side of the same node, and vrefp is the reference side of
* xp's autozero switch. The top level joins oo to oa and vrefp to vref, so a testbench can open
* either loop there or read the charge frozen on x and xp. vdda is the OTA's supply, which the top
* level joins to vdd, so that a testbench can step the OTA's supply or the switches' alone.
.subckt core vdd vdda vss inp inn vref vrefp vbp out oo oa p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b
xota vdda vss xp x oo vbp ota
xsw vdd vss inp inn vref vrefp x xp bot_a bot_b botn_a botn_b y oa out p1 p1b p1e p1eb p2 p2b p1g p1gb p2g p2gb g5 g5b swnet
xcap x xp bot_a bot_b botn_a botn_b y vref vss caparray
.ends core
