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
.param released  = 550u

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
vsup    supply 0 pwl (0 0  10u {vdd}  {released} {vdd}  {enter_slow} {top_fall}
+                     {turn} {bottom}  {leave_slow} {top_rise})
vsearch search 0 dc {search}
vturn   turn   0 dc {turn}
vend    end    0 dc {leave_slow + 20u}
.include benches/bor_fixture.spice
.include cells/bravtr.spice
.include cells/bravtr_bor.spice

.control
set num_threads=1
save vdd vref bor_n xdut.xbor.tap_rise xdut.xbor.b
option method=gear

* ------------------------------------------------------------------------------
* Trim code from the untrimmed VREF
* ------------------------------------------------------------------------------
* VREF is proportional to 111.9 plus the code in units of the R3 ladder, so
* one run at code 16 gives the code nearest 0.800 V and the trimmed VREF that
* places the slow windows.
set searched = 0
if @vsearch[dc] = 1
  tran 0.5u 350u 0 0.5u uic
  let vref16 = -1
  meas tran vref16 avg v(vref) from=340u to=350u
  if vref16 gt 0.5
    let best = floor(0.800 * 127.9 / vref16 - 111.9 + 0.5)
    if best lt 0
      let best = 0
    end
    if best gt 31
      let best = 31
    end
    let ramp_scale = vref16 * (111.9 + best) / 127.9 / 0.800
    alterparam code = $&best
    alterparam scale = $&ramp_scale
    reset
    set searched = 1
  end
end

* ------------------------------------------------------------------------------
* Release and ramp
* ------------------------------------------------------------------------------
tran 0.5u $&@vend[dc] 0 0.5u uic

* The kit model of the divider can fall into a false state when the tap
* select switches, with the taps below vss (design failures, note 37), and
* that of the detector's chain likewise. Such
* a run is repeated once on a finer grid, and gives no figure if the tap
* leaves the rails again.
set repeated = 0
let tap_low = min(minimum(v(xdut.xbor.tap_rise)), minimum(v(xdut.xbor.b)))
let tap_high = max(maximum(v(xdut.xbor.tap_rise) - v(vdd)), maximum(v(xdut.xbor.b) - v(vdd)))
let wild = (tap_low lt -0.3) + (tap_high gt 0.5)
if wild gt 0
  set repeated = 1
  tran 0.5u $&@vend[dc] 0 0.2u uic
  let tap_low = min(minimum(v(xdut.xbor.tap_rise)), minimum(v(xdut.xbor.b)))
  let tap_high = max(maximum(v(xdut.xbor.tap_rise) - v(vdd)), maximum(v(xdut.xbor.b) - v(vdd)))
  let wild = (tap_low lt -0.3) + (tap_high gt 0.5)
  if wild gt 0
    echo "no figure: a resistor chain of the block left the rails in both runs"
    quit
  end
end
echo "repeated_runs = $repeated"
let used = @vcode[dc]
echo "code_used = $&used"
let t0 = 550e-6
let tturn = @vturn[dc]
let margin = v(bor_n) - 0.5 * v(vdd)

let vbefore = -1
let hbefore = -1
meas tran vbefore avg v(vref) from=530u to=550u
meas tran hbefore min margin  from=530u to=550u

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
    set reason = "no untrimmed VREF at 350 us"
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
