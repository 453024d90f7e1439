tc: VREF against temperature at codes 10000, 00000 and 11111
* ==============================================================================
* tc.sp    temperature coefficient, box method
* ==============================================================================

.param code = 16
vsup    supply 0 dc {vdd}
.include benches/fixture.spice
.include cells/bravtr.spice
.include benches/nodeset.spice

.control
set num_threads=1
option reltol=1e-5
save vref vdd xdut.xptat.src1 xdut.xvtp.g5

set live   = 1
set tcmain = 0
set tcends = 0

* ------------------------------------------------------------------------------
* Sweep each code
* ------------------------------------------------------------------------------
* The window at the end codes is scaled by their nominal tap ratio (code 00000
* is 0.885 and code 11111 is 1.117 of code 10000).
foreach c 16 0 31
  alter vcode dc = $c
  dc temp -40 125 5

  let scale = 1
  if $c = 0
    let scale = 0.885
  end
  if $c = 31
    let scale = 1.117
  end
  let vr1 = v(vdd) - v(xdut.xptat.src1)
  let vr2 = v(vdd) - v(xdut.xvtp.g5)
  if vecmin(v(vref)) < 0.704 * scale
    set live = 0
  end
  if vecmax(v(vref)) > 0.896 * scale
    set live = 0
  end
  if vecmin(vr1) < 0.020
    set live = 0
  end
  if vecmin(vr2) < 0.5
    set live = 0
  end

  let vroom = 0
  meas dc vroom find v(vref) at=27
  if vroom < 0.5
    set live = 0
    let vroom = 1
  end
  let tcx = (vecmax(v(vref)) - vecmin(v(vref))) / (vroom * 165) * 1e6
  echo "code $c VREF(27 C) $&vroom V, $&tcx ppm/C"
  if $c = 16
    set tcmain = "$&tcx"
  else
    let previous = $tcends
    if tcx > previous
      set tcends = "$&tcx"
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $live = 1
  echo "tc_ppm = $tcmain"
  echo "tc_ends_ppm = $tcends"
else
  echo "no figure: a loop is outside its operating window"
end
.endc
.end
