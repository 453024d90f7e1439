bor_recover: release again after a deep brown-out, 3.6 to 1.5 to 3.0 V
* ==============================================================================
* bor_recover.sp    release after a deep brown-out, trimmed code
* ==============================================================================

.param code     = 16
.param search   = 1
.param released = 550u
.param low      = 1.5
.param back     = 3.0
.param fall     = 1m
.param stay     = 0.3m
.param rise     = 1m
.param watch    = 500u
.param grid     = 1u

* ------------------------------------------------------------------------------
* Brown-out after release
* ------------------------------------------------------------------------------
.param returned = {released + fall + stay + rise}
vsup    supply 0 pwl (0 0  10u {vdd}  {released} {vdd}  {released + fall} {low}
+                     {released + fall + stay} {low}  {returned} {back})
vsearch search   0 dc {search}
vbottom bottom   0 dc {released + fall}
vback   returned 0 dc {returned}
vwatch  watch    0 dc {watch}
vend    end      0 dc {returned + watch + 100u}
vgrid   grid     0 dc {grid}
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
* Release, brown-out and return
* ------------------------------------------------------------------------------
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
let used = @vcode[dc]
echo "code_used = $&used"
let t0 = 550e-6
let tbottom = @vbottom[dc]
let treturn = @vback[dc]
let tlimit = treturn + @vwatch[dc]
let tend = @vend[dc]
let margin = v(bor_n) - 0.5 * v(vdd)

let vbefore = -1
let hbefore = -1
meas tran vbefore avg v(vref) from=530u to=550u
meas tran hbefore min margin  from=530u to=550u

let tfall   = -1
let trelease = -1
let vrelease = -1
meas tran tfall    when margin=0 fall=1 from=$&t0
meas tran trelease when margin=0 rise=1 from=$&tbottom
meas tran vrelease find v(vref) when margin=0 rise=1 from=$&tbottom

* bor_n must stay high from its release to the end
let hafter = -1
if trelease gt 0
  meas tran hafter min margin from=$&trelease to=$&tend
end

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
    set reason = "VREF $&vbefore V before the brown-out"
    let ok = 0
  end
end
if ok eq 1
  if vbefore gt 0.896
    set reason = "VREF $&vbefore V before the brown-out"
    let ok = 0
  end
end
if ok eq 1
  if hbefore le 0
    set reason = "bor_n not high before the brown-out"
    let ok = 0
  end
end
if ok eq 1
  if tfall le 0
    set reason = "bor_n never fell in the brown-out"
    let ok = 0
  end
end
if ok eq 1
  if tfall ge tbottom
    set reason = "bor_n fell only at the bottom of the brown-out"
    let ok = 0
  end
end

if ok eq 1
  let recovered = 0
  if trelease gt 0
    let drift = 100 * abs(vrelease - vbefore) / vbefore
    let after = 1e6 * (trelease - treturn)
    echo "release_us = $&after"
    echo "release_vref_pct = $&drift"
    if trelease le tlimit
      if drift le 2
        if hafter gt 0
          let recovered = 1
        end
      end
    end
  end
  echo "recovered = $&recovered"
else
  echo "no figure: $reason"
end
.endc
.end
