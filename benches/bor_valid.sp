bor_valid: VREF where the reference-valid detector releases, slow rising supply
* ==============================================================================
* bor_valid.sp    VREF at the detector's release, slow ramp
* ==============================================================================

.param code      = 16
.param slow_from = 1.9
.param slow_to   = 2.8
.param rate      = 0.5e3
.param grid      = 1u

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* Fast below slow_from, where no detector may release, then slow up to
* slow_to, above the highest falling threshold, then up to vdd and held there
* for VREF's final value.
.param slow_end = {50u + (slow_to - slow_from) / rate}
vsup    supply 0 pwl (0 0  50u {slow_from}  {slow_end} {slow_to}  {slow_end + 10u} {vdd})
vslow   slow   0 dc {slow_end}
vend    end    0 dc {slow_end + 160u}
vgrid   grid   0 dc {grid}
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice

.control
set num_threads=1
save vdd vref bor_n xbor.valid xbor.tap_rise xbor.b xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
option method=gear
let stop = @vend[dc]
set tend = "$&stop"
let g = @vgrid[dc]
set grid = "$&g"
set finer = 0.2u
set steady = 0
.include benches/bor_run.spice
let tslow = @vslow[dc]
let tsettled = tslow + 110e-6
let tend = @vend[dc]
let opened = v(xbor.valid) - 0.5 * v(vdd)

let vfinal = -1
let tvalid = -1
let vvalid = -1
let vdd_valid = -1
meas tran vfinal    avg v(vref) from=$&tsettled to=$&tend
let hend = -1
* Below about 1 V the detector's logic has no defined level, so the release
* is the last rise of valid, and valid must stay high from there to the end.
meas tran tvalid    when opened=0 rise=last
meas tran vvalid    find v(vref) when opened=0 rise=last
meas tran vdd_valid find v(vdd)  when opened=0 rise=last
meas tran hend      min opened from=$&tslow to=$&tend

* ------------------------------------------------------------------------------
* Figure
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
  if tvalid le 0
    set reason = "valid never rose"
    let ok = 0
  end
end
if ok eq 1
  if hend le 0
    set reason = "valid not high from the end of the slow ramp on"
    let ok = 0
  end
end
if ok eq 1
  let distance = 100 * abs(vvalid - vfinal) / vfinal
  echo "valid_vdd_v = $&vdd_valid"
  echo "vref_pct = $&distance"
else
  echo "no figure: $reason"
end
.endc
.end
