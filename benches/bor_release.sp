bor_release: bor_n held high at the low end of the supply under 1 MHz square ripple
* ==============================================================================
* bor_release.sp    release under square supply ripple, trimmed code
* ==============================================================================

.param code        = 16
.param search      = 1
.param ripple_freq = 1meg
.param ripple_pp   = 0.2
.param ripple_edge = 10n

* ------------------------------------------------------------------------------
* Supply with ripple from power-up
* ------------------------------------------------------------------------------
* One period runs from the middle of a rising edge to the middle of the next,
* so the ripple leaves the mean supply unchanged.
vsup    ramp 0 dc {vdd} pwl (0 0 10u {vdd})
vsquare supply ramp pwl (0                                     0
+                        {ripple_edge / 2}                     {ripple_pp / 2}
+                        {0.5 / ripple_freq - ripple_edge / 2} {ripple_pp / 2}
+                        {0.5 / ripple_freq + ripple_edge / 2} {-ripple_pp / 2}
+                        {1 / ripple_freq - ripple_edge / 2}   {-ripple_pp / 2}
+                        {1 / ripple_freq}                     0) r=0
vlevel  level  0 dc {ripple_pp}
vsearch search 0 dc {search}
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice
.include benches/nodeset.spice
.include benches/nodeset_comparator.spice

.control
set num_threads=1
save vdd vref bor_n level xbor.tap_rise xbor.b xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
option method=gear

* ------------------------------------------------------------------------------
* Trim code from the untrimmed VREF
* ------------------------------------------------------------------------------
* The operating point takes the supply's DC value, {vdd} with no ripple; the
* power-up below starts from 0 V.
.include benches/bor_start.spice

* ------------------------------------------------------------------------------
* Power-up with ripple
* ------------------------------------------------------------------------------
let stop = 600e-6
set tend = "$&stop"
set grid = 0.5u
set finer = 0.2u
set steady = 0
.include benches/bor_run.spice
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
    set reason = "no untrimmed VREF at code 16"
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
