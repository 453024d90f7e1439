startup: VDD ramped 0 to 3.0 V in 10 us from the dead state
* ==============================================================================
* startup.sp    start-up of both loops and VREF settling
* ==============================================================================

.param code = 16
vsup    supply 0 pwl (0 0 10u {vdd})
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice

.control
set num_threads=1
save vref vdd xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31

* Every node starts at 0 V, so both loops begin in their zero-current state.
option method=gear

* ------------------------------------------------------------------------------
* Start-up, within the physical range
* ------------------------------------------------------------------------------
* A run in which VREF, src1, g5, the tap or the ladder top leaves the rails by
* more than 0.5 V has hit the runaway of the kit's res_xhigh_po model
* (doc/failures.rst, section 5), and is repeated once on a finer grid, held to
* the same test. A run is stopped once one of these nodes passes 6 V or
* -0.5 V.
set wild = 1
set repeated = -1
foreach step 0.5u 0.2u
  if $wild = 1
    let count = $repeated + 1
    set repeated = "$&count"
    delete all
    foreach node vref xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
      stop when v($node) > 6
      stop when v($node) < -0.5
    end
    tran 0.1u 600u 0 $step uic
    let top = v(vdd) + 0.5
    set wild = 0
    foreach node vref xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
      if maximum(v($node) - top) > 0
        set wild = 1
      end
      if minimum(v($node)) < -0.5
        set wild = 1
      end
    end
  end
end
echo "repeated_runs = $repeated"

* ------------------------------------------------------------------------------
* Loops at 300 us
* ------------------------------------------------------------------------------
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
let r1mid = 0
let r2mid = 0
meas tran r1mid find vr1 at=300u
meas tran r2mid find vr2 at=300u
let ptat = r1mid * 1000

* ------------------------------------------------------------------------------
* Settling to 1 % of the value at 600 us
* ------------------------------------------------------------------------------
let last = length(v(vref)) - 1
let vfinal = v(vref)[last]
let r1final = vr1[last]
let r2final = vr2[last]
* last sample outside 1 % of the final value, searched from the end
let vv = v(vref)
let tt = time
let k = last
while k > 0
  if abs(vv[k] - vfinal) > 0.01 * vfinal
    break
  end
  let k = k - 1
end
let settle = tt[k + 1] * 1e6

set live = 1
if $wild = 1
  set live = 0
end
if vfinal < 0.704
  set live = 0
end
if vfinal > 0.896
  set live = 0
end
if r1final < 0.020
  set live = 0
end
if r2final < 0.5
  set live = 0
end

if $live = 1
  echo "settle_us = $&settle"
else
  echo "no figure: VREF $&vfinal V, R1 $&r1final V, R2 $&r2final V at 600 us"
end
* The loop figures are printed for a dead reference too, where they fail
* their rows, but never from a run that left the physical range.
if $wild = 0
  echo "ptat_mv = $&ptat"
  echo "vtp_v = $&r2mid"
else
  echo "no figure: a node left the rails in both runs"
end

* ------------------------------------------------------------------------------
* Curve of the last run, at most 2000 points
* ------------------------------------------------------------------------------
let curve_rows = length(time)
let curve_step = ceil(curve_rows / 2000)
let point = 0
echo "# time_s vdd_v vref_v" > startup_curve.txt
while point < curve_rows
  let at_time = time[point]
  let at_vdd = v(vdd)[point]
  let at_vref = v(vref)[point]
  echo "$&at_time $&at_vdd $&at_vref" >> startup_curve.txt
  let point = point + curve_step
end
.endc
.end
