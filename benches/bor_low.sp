bor_low: bor_n held low through a deep supply ramp, 3.6 to 1.0 to 3.6 V
* ==============================================================================
* bor_low.sp    bor_n low below the falling threshold, deep ramp
* ==============================================================================

.param search   = 0
.param code     = 16
* The run starts from the operating point, the code on the pins and bor_n
* released; the supply holds {vdd} for {released} first.
.param released = 60u
.param rate     = 1e3
.param bottom   = 1.0
.param grid     = 1u

* ------------------------------------------------------------------------------
* Supply ramp after release
* ------------------------------------------------------------------------------
.param reach    = {released + (vdd - bottom) / rate}
vsup    supply 0 dc {vdd} pwl (0 {vdd}  {released} {vdd}  {reach} {bottom}
+                     {reach + (vdd - bottom) / rate} {vdd})
vend    end    0 dc {reach + (vdd - bottom) / rate + 20u}
vgrid   grid   0 dc {grid}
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
* Temperature for the nodesets
* ------------------------------------------------------------------------------
.include benches/bor_start.spice

let stop = @vend[dc]
set tend = "$&stop"
let g = @vgrid[dc]
set grid = "$&g"
set finer = 0.2u
set steady = 1
.include benches/bor_run.spice
let t0 = @vfrom[dc]
let tb = t0 - 20e-6
let margin = v(bor_n) - 0.5 * v(vdd)

let vbefore = -1
let hbefore = -1
meas tran vbefore avg v(vref) from=$&tb to=$&t0
meas tran hbefore min margin  from=$&tb to=$&t0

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
