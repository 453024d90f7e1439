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

* curve file, code 10000
echo "# temp_c vref_v" > tc_curve.txt

* ------------------------------------------------------------------------------
* One operating point per temperature and code
* ------------------------------------------------------------------------------
* Each point is solved afresh from the nodesets at its own temperature. A DC
* sweep of temperature restarts Newton at every point, falls back on gmin
* stepping and can land on a false solution of the poly resistor model.
* The window at the end codes is scaled by their nominal tap ratio (111.9 and
* 142.9 units against 127.9 at code 10000).
foreach c 16 0 31
  alterparam code = $c
  let scale = (111.9 + $c) / 127.9
  set vmax = -1
  set vmin = 10
  set vroom = 1
  foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
    alterparam tnode = $t
    reset
    option temp = $t
    op
    let vr = v(vref)
    let vr1 = v(vdd) - v(xdut.xptat.src1)
    let vr2 = v(vdd) - v(xdut.xvtp.g5)
    * curve point
    if $c = 16
      echo "$t $&vr" >> tc_curve.txt
    end
    if vr < 0.704 * scale
      set live = 0
    end
    if vr > 0.896 * scale
      set live = 0
    end
    if vr1 < 0.020
      set live = 0
    end
    if vr2 < 0.5
      set live = 0
    end
    if vr > $vmax
      set vmax = "$&vr"
    end
    if vr < $vmin
      set vmin = "$&vr"
    end
    if $t = 27
      set vroom = "$&vr"
    end
    destroy
  end

  let tcx = ($vmax - $vmin) / ($vroom * 165) * 1e6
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
