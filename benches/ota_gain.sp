mobsca OTA open-loop gain against output level, 0.3 V to 1.4 V
.param vdd=1.8
.include cells/ota.spice
.include cells/bias.spice

* The plan's gain figure is stated at the low end of the supply, so the bench sets 1.62 V itself.
vdd vdd 0 1.62
xbias vdd 0 vbp bias
xota vdd 0 vp vm out vbp ota

* vp at vref with the AC drive; vm is held at DC by a bench-only path from out, open at 1 Hz
vp vp 0 dc 0.35 ac 1
lbig out lm 1g
vlevel lm vm 0
cbig vm 0 1

* load of the autozero phase, x through S_az
cload out 0 5p

.control
set num_threads=1
let levels = vector(12) * 0.1 + 0.3
let a0 = levels * 0
let i = 0
while i < length(levels)
  let shift = levels[i] - 0.35
  alter vlevel dc = $&shift
  ac lin 1 1 1
  let gain_db = db(v(out) / v(vp))
  let const.a0[const.i] = gain_db
  destroy
  let const.i = const.i + 1
end
let a0_min_db = vecmin(a0)
let a0_at_0p35_db = a0[0]
print levels a0
let a0_max_db = vecmax(a0)
print a0_max_db
print a0_min_db
.endc
.end
