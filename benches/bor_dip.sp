bor_dip: edges of bor_n for a 1 us supply dip and for square ripple at 3.0 V
* ==============================================================================
* bor_dip.sp    bor_n edges for a short dip and for square ripple
* ==============================================================================

.param code        = 16
.param search      = 1
.param released    = 550u
.param dip_low     = 2.6
.param dip_width   = 1u
.param dip_edge    = 100n
.param ripple_mean = 3.0
.param ripple_freq = 1meg
.param ripple_pp   = 0.2
.param ripple_edge = 10n

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* The dip holds dip_low for dip_width between its edges. 100 us later the
* supply moves to the ripple's mean, and the ripple starts 20 us after that.
.param dip_end      = {released + 2 * dip_edge + dip_width}
.param move_end     = {dip_end + 110u}
.param ripple_start = {move_end + 20u}
vsup    ramp 0 pwl (0 0  10u {vdd}  {released} {vdd}  {released + dip_edge} {dip_low}
+                   {dip_end - dip_edge} {dip_low}  {dip_end} {vdd}
+                   {dip_end + 100u} {vdd}  {move_end} {ripple_mean})
vsquare supply ramp pwl (0                                     0
+                        {ripple_edge / 2}                     {ripple_pp / 2}
+                        {0.5 / ripple_freq - ripple_edge / 2} {ripple_pp / 2}
+                        {0.5 / ripple_freq + ripple_edge / 2} {-ripple_pp / 2}
+                        {1 / ripple_freq - ripple_edge / 2}   {-ripple_pp / 2}
+                        {1 / ripple_freq}                     0) r=0 td={ripple_start}
vsearch search 0 dc {search}
vlevel  level  0 dc {ripple_pp}
vstart  start  0 dc {ripple_start}
vend    end    0 dc {ripple_start + 100u}
.include benches/bor_fixture.spice
.include cells/bravtr.spice
.include cells/bravtr_bor.spice

.control
set num_threads=1
save vdd vref bor_n level xdut.xbor.tap_rise xdut.xbor.b
option method=gear

* ------------------------------------------------------------------------------
* Trim code from the untrimmed VREF
* ------------------------------------------------------------------------------
* VREF is proportional to 111.9 plus the code in units of the R3 ladder, so
* one run at code 16 gives the code nearest 0.800 V.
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
    alterparam code = $&best
    reset
    set searched = 1
  end
end

* ------------------------------------------------------------------------------
* Release, dip and ripple
* ------------------------------------------------------------------------------
tran 0.5u $&@vend[dc] 0 0.1u uic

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
  tran 0.5u $&@vend[dc] 0 0.05u uic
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
let tstart = @vstart[dc]
let tend = @vend[dc]
let margin = v(bor_n) - 0.5 * v(vdd)

let vbefore = -1
let hbefore = -1
let vdd_pp  = -1
meas tran vbefore avg v(vref) from=530u to=550u
meas tran hbefore min margin  from=530u to=550u
meas tran vdd_pp  pp  v(vdd)  from=$&tstart to=$&tend
let amplitude = v(level)[0]

* edges of bor_n from the dip to the end, as changes of side of vdd/2
let above = margin gt 0
let count = length(above)
let change = above[1, count - 1] - above[0, count - 2]
let after = time gt t0
let counted = abs(change) * after[1, count - 1]
let edges = floor(mean(counted) * length(counted) + 0.5)

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
let ok = 1
if @vsearch[dc] = 1
  if $searched = 0
    set reason = "no untrimmed VREF at 350 us"
    let ok = 0
  end
end
if ok eq 1
  if vbefore lt 0.704
    set reason = "VREF $&vbefore V before the dip"
    let ok = 0
  end
end
if ok eq 1
  if vbefore gt 0.896
    set reason = "VREF $&vbefore V before the dip"
    let ok = 0
  end
end
if ok eq 1
  if hbefore le 0
    set reason = "bor_n not high before the dip"
    let ok = 0
  end
end

* A missing ripple source would pass too easily.
if ok eq 1
  if vdd_pp lt 0.9 * amplitude
    set reason = "only $&vdd_pp V of ripple on vdd"
    let ok = 0
  end
end

if ok eq 1
  echo "edges = $&edges"
else
  echo "no figure: $reason"
end
.endc
.end
