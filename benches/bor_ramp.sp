bor_ramp: falling and rising brown-out thresholds on one slow-near-threshold ramp
* ==============================================================================
* bor_ramp.sp    brown-out thresholds and hysteresis, one ramp
* ==============================================================================

.param code      = 16
.param search    = 1
.param scale     = 1
.param vfall     = 2.80
.param vrise     = 2.90
.param window    = 0.03
.param slow_rate = 1e3
.param fast_rate = 1e4
* The run starts from the operating point, the code on the pins and bor_n
* released; the supply holds {vdd} for {released} first.
.param released  = 60u

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------
* Slow only within the window around each threshold, scaled to the trimmed
* VREF. The falling window's top lies above the rising window's bottom, so the
* whole way from the bottom up to the rising window's top is slow.
.param top_fall    = {vfall * scale * (1 + window)}
.param bottom      = {vfall * scale * (1 - window)}
.param top_rise    = {vrise * scale * (1 + window)}
.param enter_slow  = {released + (vdd - top_fall) / fast_rate}
.param turn        = {enter_slow + (top_fall - bottom) / slow_rate}
.param leave_slow  = {turn + (top_rise - bottom) / slow_rate}
vsup    supply 0 dc {vdd} pwl (0 {vdd}  {released} {vdd}  {enter_slow} {top_fall}
+                     {turn} {bottom}  {leave_slow} {top_rise})
vturn   turn   0 dc {turn}
vend    end    0 dc {leave_slow + 20u}
vsearch search 0 dc {search}
vfrom   from   0 dc {released}
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice
.include benches/nodeset.spice
.include benches/nodeset_comparator.spice

.control
set num_threads=1
save vdd vref bor_n xbor.tap_rise xbor.b xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
option method=gear

* ------------------------------------------------------------------------------
* Trim code from the untrimmed VREF
* ------------------------------------------------------------------------------
.include benches/bor_start.spice
* The slow windows follow the trimmed VREF.
if $searched = 1
  let ramp_scale = vref16 * (111.9 + best) / 127.9 / 0.800
  alterparam scale = $&ramp_scale
  reset
end

* ------------------------------------------------------------------------------
* Ramp from the operating point
* ------------------------------------------------------------------------------
let stop = @vend[dc]
set tend = "$&stop"
set grid = 0.5u
set finer = 0.2u
set steady = 1
.include benches/bor_run.spice
let t0 = @vfrom[dc]
let tb = t0 - 20e-6
let tturn = @vturn[dc]
let margin = v(bor_n) - 0.5 * v(vdd)

let vbefore = -1
let hbefore = -1
meas tran vbefore avg v(vref) from=$&tb to=$&t0
meas tran hbefore min margin  from=$&tb to=$&t0

let vdd_fall  = -1
let vref_fall = -1
let tfall     = -1
meas tran tfall     when margin=0 fall=1 from=$&t0
meas tran vdd_fall  find v(vdd)  when margin=0 fall=1 from=$&t0
meas tran vref_fall find v(vref) when margin=0 fall=1 from=$&t0

let vdd_rise  = -1
let vref_rise = -1
meas tran vdd_rise  find v(vdd)  when margin=0 rise=1 from=$&tturn
meas tran vref_rise find v(vref) when margin=0 rise=1 from=$&tturn

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ok = 1
if @vsearch[dc] = 1
  if $searched = 0
    set reason = "no untrimmed VREF at code 16"
    let ok = 0
  end
end
if vbefore lt 0.704
  set reason = "VREF $&vbefore V before the ramp"
  let ok = 0
end
if vbefore gt 0.896
  set reason = "VREF $&vbefore V before the ramp"
  let ok = 0
end
if ok eq 1
  if hbefore le 0
    set reason = "bor_n not high before the ramp"
    let ok = 0
  end
end
if ok eq 1
  if tfall le 0
    set reason = "bor_n did not fall on the ramp"
    let ok = 0
  end
end
if ok eq 1
  if tfall ge tturn
    set reason = "bor_n fell only after the bottom of the ramp"
    let ok = 0
  end
end
if ok eq 1
  if vdd_fall le 0
    set reason = "no supply at the falling trip"
    let ok = 0
  end
end
if ok eq 1
  if vref_fall lt 0.704
    set reason = "VREF $&vref_fall V at the falling trip"
    let ok = 0
  end
end

if ok eq 1
  let fall = vdd_fall * 0.800 / vref_fall
  echo "fall_v = $&fall"
  echo "fall_raw_v = $&vdd_fall"
else
  echo "no figure: $reason"
end

if ok eq 1
  if vdd_rise le 0
    set reason = "bor_n did not rise on the way up"
    let ok = 0
  end
end
if ok eq 1
  if vref_rise lt 0.704
    set reason = "VREF $&vref_rise V at the rising trip"
    let ok = 0
  end
end
if ok eq 1
  let rise = vdd_rise * 0.800 / vref_rise
  let hyst = 1000 * (rise - fall)
  echo "rise_v = $&rise"
  echo "rise_raw_v = $&vdd_rise"
  echo "hyst_mv = $&hyst"
else
  echo "no figure: $reason"
end
.endc
.end
