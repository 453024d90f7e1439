idd: supply current after start-up
* ==============================================================================
* idd.sp    supply current, last 10 us of a start-up run
* ==============================================================================

.param code = 16
vsup    supply 0 pwl (0 0 10u {vdd})
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice

.control
set num_threads=1
save vref vdd xdut.xptat.src1 xdut.xvtp.g5 vsup#branch xdut.vtap xdut.xsum.tap31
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
foreach step 0.25u 0.1u
  if $wild = 1
    let count = $repeated + 1
    set repeated = "$&count"
    delete all
    foreach node vref xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
      stop when v($node) > 6
      stop when v($node) < -0.5
    end
    tran 0.1u 300u 0 $step uic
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

let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
let last = length(v(vref)) - 1
let vend = v(vref)[last]
let r1end = vr1[last]
let r2end = vr2[last]
set live = 1
if $wild = 1
  set live = 0
end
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
