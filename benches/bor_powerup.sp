bor_powerup: release of bor_n after a fast supply ramp from 0 V
* ==============================================================================
* bor_powerup.sp    release time and VREF at release, fast ramp
* ==============================================================================

.param code = 16

vsup    supply 0 pwl (0 0 10u {vdd})
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice

.control
set num_threads=1
save vdd vref bor_n xbor.tap_rise xbor.b xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
option method=gear
let stop = 800e-6
set tend = "$&stop"
set grid = 0.5u
set finer = 0.2u
set steady = 0
.include benches/bor_run.spice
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
