bias start-up after a linear supply ramp
.param vdd=1.8
.param ramp=10u
.include cells/bias.spice
.include cells/ota.spice

* bias current here is the block's whole supply current, read through vsense

* supply, held at vdd for the operating point and ramped from 0 V in the transient
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsense vdd vddb 0
xbias vddb 0 vbp bias

* OTA as the load on vbp
xota vdd 0 vp vm out vbp ota
vcm cm 0 0.35
rp cm vp 100
rm cm vm 100
cout out 0 5p

* copy of the diode, drain held at vbp
xcopy dcopy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
ecopy dcopy 0 vbp 0 1

* The reference is this same instance in a DC operating point, so both figures share one mismatch draw.
* The nodeset is a bench-only kick that lets the operating point find the block running even if its own
* start-up fails. The transient starts from 0 V, where the nodeset leaves nothing behind.
.nodeset v(vbp)={vdd-1.2}

* We use Gear integration, because trapezoidal rings in the supply current by up to 1 % after the ramp.
.option method=gear

.csparam tmeas={ramp+10u}
.csparam tstop={ramp+11u}
.csparam tmax={(ramp+11u)/500}

.control
set num_threads=1

* reference operating point
op
let iref = i(vsense)
let icopy = i(ecopy)
let vsgref = v(vdd) - v(vbp)

* reference must be running
* Both branches of a running reference carry the unit current. A start-up stuck on carries the
* diode branch alone, so the supply current over the diode copy falls from 2 to 1.
let branches = iref / icopy
if iref < 5u | vsgref < 0.7 | branches < 1.8 | branches > 2.3
  echo "error: the reference operating point is not running"
  print iref vsgref branches
  quit 1
end
print iref

* supply ramp
save i(vsense) v(vdd)
tran 1n $&tstop 0 $&tmax

* A failed measure keeps its old value, so it starts from a value it can never return.
let iramp = -1
let vstart = -1
meas tran iramp find i(vsense) at=$&tmeas
meas tran vstart find v(vdd) at=0
if iramp < -0.5 | vstart < -0.5
  echo "error: a start-up measure failed"
  quit 1
end
if vstart > 1m
  echo "error: the transient does not start from 0 V"
  quit 1
end

let bias_ratio = iramp / op1.iref
print bias_ratio
.endc
.end
