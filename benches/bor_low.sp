bor_low: bor_n held low through a deep supply ramp, 3.6 to 1.0 to 3.6 V
* ==============================================================================
* bor_low.sp    bor_n low below the falling threshold, deep ramp
* ==============================================================================

.param code     = 16
.param released = 550u
.param rate     = 1e3
.param bottom   = 1.0
.param grid     = 1u

* ------------------------------------------------------------------------------
* Supply ramp after release
* ------------------------------------------------------------------------------
.param reach    = {released + (vdd - bottom) / rate}
vsup    supply 0 pwl (0 0  10u {vdd}  {released} {vdd}  {reach} {bottom}
+                     {reach + (vdd - bottom) / rate} {vdd})
vend    end    0 dc {reach + (vdd - bottom) / rate + 20u}
vgrid   grid   0 dc {grid}
.include benches/bor_fixture.spice
.include cells/bravtr.spice
.include cells/bravtr_bor.spice

.control
set num_threads=1
save vdd vref bor_n xdut.xbor.tap_rise xdut.xbor.b
option method=gear
tran 0.5u $&@vend[dc] 0 $&@vgrid[dc] uic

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
let t0 = 550e-6
let margin = v(bor_n) - 0.5 * v(vdd)

let vbefore = -1
let hbefore = -1
meas tran vbefore avg v(vref) from=530u to=550u
meas tran hbefore min margin  from=530u to=550u

* ------------------------------------------------------------------------------
* Largest bor_n between 1.2 V and the lowest falling threshold
* ------------------------------------------------------------------------------
let top = 2.758 * vbefore / 0.800
let band = (v(vdd) gt 1.2) * (v(vdd) lt top) * (time gt t0)
let ratio = band * v(bor_n) / (v(vdd) + 1 - band)
let largest = maximum(ratio)
let points = mean(band) * length(band)

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
let ok = 1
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
  if points lt 100
    set reason = "only $&points points between 1.2 V and $&top V"
    let ok = 0
  end
end
if ok eq 1
  echo "low_ratio = $&largest"
else
  echo "no figure: $reason"
end
.endc
.end
