bias operating point and resistor noise
.param vdd=1.8
.include cells/bias.spice
.include cells/ota.spice

* block under test
vsupply vdd 0 dc {vdd} ac 1
vsense vdd vddb 0
xbias vddb 0 vbp bias

* OTA as the load on vbp
xota vdd 0 vp vm out vbp ota
vcm cm 0 0.35
rp cm vp 100
rm cm vm 100
cout out 0 5p

.control
set num_threads=1
op

* currents of the schematic devices, so this bench needs the schematic of bias
* start-up current is the pull-up chain plus the injector
let ibias_ua = 1e6 * abs(@m.xbias.xm1.msky130_fd_pr__pfet_01v8[id])
let vbp = v(vbp)
let isupply_ua = 1e6 * i(vsense)
let istartup_ua = 1e6 * (abs(@m.xbias.xs2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xs4.msky130_fd_pr__nfet_01v8[id]))

* A zero-current solution would print plausible small numbers, so it stops the run instead.
if ibias_ua < 1
  echo "error: the operating point has the reference off"
  quit 1
end

* Both branches carry the unit current once the start-up has let go.
let branches = isupply_ua / ibias_ua
if branches < 1.8 | branches > 2.3
  echo "error: the start-up is still injecting"
  print branches
  quit 1
end
print ibias_ua
print vbp
print isupply_ua
print istartup_ua
let startup_pct = 100 * istartup_ua / ibias_ua
print startup_pct

* resistor noise
* Some poly resistor models in ngspice make no noise, so the run fails if the reference resistor is silent here.
noise v(vbp) vsupply dec 10 10 100meg 1
setplot noise2
let rnoise_uv = 1e6 * sqrt(onoise_total_r.xbias.xr.rbody_thermal^2 + onoise_total_r.xbias.xr.rhead_thermal^2)
let vbp_noise_uv = 1e6 * onoise_total
if rnoise_uv < 0.05 * vbp_noise_uv
  echo "error: the reference resistor makes no noise"
  quit 1
end
print rnoise_uv
print vbp_noise_uv
.endc
.end
