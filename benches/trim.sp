trim: VREF at all 32 trim codes
* ==============================================================================
* trim.sp    trim reach, steps and best code
* ==============================================================================

.param code = 16
vsup    supply 0 dc {vdd}
.include benches/fixture.spice
.include cells/bravtr.spice
.include benches/nodeset.spice

.control
set num_threads=1
option reltol=1e-5
save vref vdd xdut.xptat.src1 xdut.xvtp.g5 code

* Code 10000 is solved first, so the sweep starts from the running state and
* continues code by code from each previous solution.
op
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
set live = 1
if v(vref) < 0.704
  set live = 0
end
if v(vref) > 0.896
  set live = 0
end
if vr1 < 0.020
  set live = 0
end
if vr2 < 0.5
  set live = 0
end
dc vcode 0 31 1

* ------------------------------------------------------------------------------
* Every code live
* ------------------------------------------------------------------------------
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
if vecmin(vr1) < 0.020
  set live = 0
end
if vecmin(vr2) < 0.5
  set live = 0
end
if length(v(vref)) <> 32
  set live = 0
end

* ------------------------------------------------------------------------------
* Reach, steps and best code
* ------------------------------------------------------------------------------
let vt = v(vref)
let mid = (vt[0] + vt[31]) / 2
let steps = (vt[1,31] - vt[0,30]) / mid * 100
let reach_low  = (mid - vt[0]) / mid * 100
let reach_high = (vt[31] - mid) / mid * 100
let reach = reach_low
if reach_high < reach_low
  let reach = reach_high
end
let err = abs(vt - 0.8) / 0.8 * 100
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let err_best = vecmin(err)

if $live = 1
  echo "reach_pct = $&reach"
  echo "step_max_pct = $&step_max"
  echo "step_min_pct = $&step_min"
  echo "err_pct = $&err_best"
else
  echo "no figure: a loop is outside its operating window"
end
.endc
.end
