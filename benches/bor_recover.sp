bor_recover: release again after a deep brown-out, 3.6 to 1.5 to 3.0 V
* ==============================================================================
* bor_recover.sp    release after a deep brown-out, trimmed code
* ==============================================================================

.param code     = 16
.param search   = 1
* The run starts from the operating point, the code on the pins and bor_n
* released; the supply holds {vdd} for {released} first.
.param released = 60u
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
vsup    supply 0 dc {vdd} pwl (0 {vdd}  {released} {vdd}  {released + fall} {low}
+                     {released + fall + stay} {low}  {returned} {back})
vbottom bottom   0 dc {released + fall}
vback   returned 0 dc {returned}
vwatch  watch    0 dc {watch}
vend    end      0 dc {returned + watch + 100u}
vgrid   grid     0 dc {grid}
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

* ------------------------------------------------------------------------------
* Brown-out and return from the operating point
* ------------------------------------------------------------------------------
let stop = @vend[dc]
set tend = "$&stop"
let g = @vgrid[dc]
set grid = "$&g"
set finer = 0.2u
set steady = 1
.include benches/bor_run.spice
let t0 = @vfrom[dc]
let tb = t0 - 20e-6
let tbottom = @vbottom[dc]
let treturn = @vback[dc]
let tlimit = treturn + @vwatch[dc]
let tend = @vend[dc]
let margin = v(bor_n) - 0.5 * v(vdd)

let vbefore = -1
let hbefore = -1
meas tran vbefore avg v(vref) from=$&tb to=$&t0
meas tran hbefore min margin  from=$&tb to=$&t0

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
    set reason = "no untrimmed VREF at code 16"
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
