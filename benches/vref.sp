vref: untrimmed VREF after a start-up transient
* ==============================================================================
* vref.sp    untrimmed VREF, code 10000
* ==============================================================================

.param code = 16
vsup    supply 0 pwl (0 0 10u {vdd})
.include benches/fixture.spice
.include cells/bravtr.spice

.control
set num_threads=1
save vref vdd xdut.xptat.src1 xdut.xvtp.g5
option method=gear
* ------------------------------------------------------------------------------
* Start-up, then the operating window at the end of the run
* ------------------------------------------------------------------------------
* A rare mismatch sample drives the poly resistor model into its false state
* (VREF near 26 kV) on one time grid and not on another. A run outside the
* window is therefore repeated once on a finer grid, and the second run is
* held to the same window, so a dead reference still prints no figure.
set live = 0
foreach step 0.5u 0.2u
  if $live = 0
    tran 0.1u 300u 0 $step
    let vr1 = v(vdd) - v(xdut.xptat.src1)
    let vr2 = v(vdd) - v(xdut.xvtp.g5)
    let vend = v(vref)[length(v(vref)) - 1]
    let r1end = vr1[length(vr1) - 1]
    let r2end = vr2[length(vr2) - 1]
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
  end
end

if $live = 1
  echo "vref_v = $&vend"
else
  echo "no figure: VREF $&vend V, R1 $&r1end V, R2 $&r2end V"
end
.endc
.end
