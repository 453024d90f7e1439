idd: supply current after start-up
* ==============================================================================
* idd.sp    supply current, last 10 us of a start-up run
* ==============================================================================

.param code = 16
vsup    supply 0 pwl (0 0 10u {vdd})
.include benches/fixture.spice
.include cells/bravtr.spice

.control
set num_threads=1
save vref vdd xdut.xptat.src1 xdut.xvtp.g5 vsup#branch
option method=gear
tran 0.1u 300u 0 0.25u uic

let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
let last = length(v(vref)) - 1
let vend = v(vref)[last]
let r1end = vr1[last]
let r2end = vr2[last]
set live = 1
if vend < 0.704
  set live = 0
end
if vend > 0.896
  set live = 0
end
if r1end < 0.020
  set live = 0
end
if r2end < 0.5
  set live = 0
end

let iavg = 0
meas tran iavg avg i(vsup) from=290u to=300u
let idd = -iavg * 1e6

if $live = 1
  echo "idd_ua = $&idd"
else
  echo "no figure: VREF $&vend V, R1 $&r1end V, R2 $&r2end V"
end
.endc
.end
