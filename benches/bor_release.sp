bor_release: bor_n held high at the low end of the supply under 1 MHz square ripple
* ==============================================================================
* bor_release.sp    release under square supply ripple, trimmed code
* ==============================================================================

.param code        = 16
.param search      = 1
.param ripple_freq = 1meg
.param ripple_pp   = 0.2
.param ripple_edge = 10n
.param ripple_on   = 1

* ------------------------------------------------------------------------------
* Supply with ripple from power-up
* ------------------------------------------------------------------------------
* One period runs from the middle of a rising edge to the middle of the next,
* so the ripple leaves the mean supply unchanged.
vsup    ramp 0 pwl (0 0 10u {vdd})
vsquare supply ramp pwl (0                                     0
+                        {ripple_edge / 2}                     {ripple_on * ripple_pp / 2}
+                        {0.5 / ripple_freq - ripple_edge / 2} {ripple_on * ripple_pp / 2}
+                        {0.5 / ripple_freq + ripple_edge / 2} {-ripple_on * ripple_pp / 2}
+                        {1 / ripple_freq - ripple_edge / 2}   {-ripple_on * ripple_pp / 2}
+                        {1 / ripple_freq}                     0) r=0
vlevel  level  0 dc {ripple_pp}
vsearch search 0 dc {search}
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
* one run at code 16 gives the code nearest 0.800 V. That run needs no
* ripple, which costs most of the time of a run.
set searched = 0
if @vsearch[dc] = 1
  alterparam ripple_on = 0
  reset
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
    set searched = 1
  end
  alterparam ripple_on = 1
  reset
end

* ------------------------------------------------------------------------------
* Power-up with ripple
* ------------------------------------------------------------------------------
tran 0.5u 600u 0 0.5u uic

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
  tran 0.5u 600u 0 0.2u uic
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
let margin = v(bor_n) - 0.5 * v(vdd)

let vlast   = -1
let vdd_pp  = -1
let hlast   = -10
meas tran vlast  avg v(vref) from=500u to=600u
meas tran vdd_pp pp  v(vdd)  from=500u to=600u
meas tran hlast  min margin  from=500u to=600u
let amplitude = v(level)[0]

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
  if vlast lt 0.704
    set reason = "VREF $&vlast V over the last 100 us"
    let ok = 0
  end
end
if ok eq 1
  if vlast gt 0.896
    set reason = "VREF $&vlast V over the last 100 us"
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
  if hlast lt -5
    set reason = "no reading of bor_n over the last 100 us"
    let ok = 0
  end
end

if ok eq 1
  let high = hlast gt 0
  echo "high = $&high"
else
  echo "no figure: $reason"
end
.endc
.end
