bor_powerup: release of bor_n after a fast supply ramp from 0 V
* ==============================================================================
* bor_powerup.sp    release time and VREF at release, fast ramp
* ==============================================================================

.param code = 16

vsup    supply 0 pwl (0 0 10u {vdd})
.include benches/bor_fixture.spice
.include cells/bravtr.spice
.include cells/bravtr_bor.spice

.control
set num_threads=1
save vdd vref bor_n xdut.xbor.tap_rise xdut.xbor.b
option method=gear
tran 0.5u 800u 0 0.5u uic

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
  tran 0.5u 800u 0 0.2u uic
  let tap_low = min(minimum(v(xdut.xbor.tap_rise)), minimum(v(xdut.xbor.b)))
  let tap_high = max(maximum(v(xdut.xbor.tap_rise) - v(vdd)), maximum(v(xdut.xbor.b) - v(vdd)))
  let wild = (tap_low lt -0.3) + (tap_high gt 0.5)
  if wild gt 0
    echo "no figure: a resistor chain of the block left the rails in both runs"
    quit
  end
end
echo "repeated_runs = $repeated"
let margin = v(bor_n) - 0.5 * v(vdd)

let vfinal   = -1
let trelease = -1
let vrelease = -1
let hafter   = -1
meas tran vfinal   avg v(vref) from=780u to=800u
meas tran trelease when margin=0 rise=1
meas tran vrelease find v(vref) when margin=0 rise=1
if trelease gt 0
  meas tran hafter min margin from=$&trelease to=800u
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ok = 1
if vfinal lt 0.704
  set reason = "VREF $&vfinal V at the end"
  let ok = 0
end
if vfinal gt 0.896
  set reason = "VREF $&vfinal V at the end"
  let ok = 0
end
if ok eq 1
  if trelease le 0
    set reason = "bor_n never rose"
    let ok = 0
  end
end
if ok eq 1
  if hafter le 0
    set reason = "bor_n fell again after its release"
    let ok = 0
  end
end
if ok eq 1
  let release = 1e6 * trelease
  let distance = 100 * abs(vrelease - vfinal) / vfinal
  echo "release_us = $&release"
  echo "vref_pct = $&distance"
else
  echo "no figure: $reason"
end
.endc
.end
