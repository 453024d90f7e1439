vref: untrimmed VREF after a start-up transient
* ==============================================================================
* vref.sp    untrimmed VREF, code 10000
* ==============================================================================

.param code = 16
vsup    supply 0 pwl (0 0 10u {vdd})
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice

.control
set num_threads=1
save vref vdd xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
option method=gear
* ------------------------------------------------------------------------------
* Start-up, physical range, then the operating window at the end of the run
* ------------------------------------------------------------------------------
* The kit's res_xhigh_po body turns to a negative resistance beyond about 75 V
* (1p41 units) to 120 V (0p69 units), and a step that lands there runs away
* with hundreds of volts and VREF in kV. A run in which VREF, src1, g5, the
* tap or the ladder top leaves the rails by more than 0.5 V is therefore
* repeated once on a 0.2 us grid. The repeat is held to the same range and
* window, so a dead reference still prints no figure. A run is stopped once
* one of these nodes passes 6 V or -0.5 V, because a runaway left to itself
* can end in a timestep too small, which voids the run. The run starts with
* every node at 0 V (uic). An operating point at 0 V supply, solved by the
* analysis without it, strayed in some mismatch samples.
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
    if $wild = 1
      echo "outside the rails on the $step grid"
    end
  end
end
echo "repeated_runs = $repeated"

let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
let vend = v(vref)[length(v(vref)) - 1]
let r1end = vr1[length(vr1) - 1]
let r2end = vr2[length(vr2) - 1]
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

if $live = 1
  echo "vref_v = $&vend"
else
  echo "no figure: VREF $&vend V, R1 $&r1end V, R2 $&r2end V"
end
.endc
.end
