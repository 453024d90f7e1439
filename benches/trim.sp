trim: VREF at all 32 trim codes
* ==============================================================================
* trim.sp    trim reach, steps and best code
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

* ------------------------------------------------------------------------------
* Nodesets at the run's temperature
* ------------------------------------------------------------------------------
* An instance reports the circuit temperature only after an analysis. The
* reset keeps the run's mismatch sample.
op
let tcircuit = @rsup[temp]
alterparam tnode = $&tcircuit
reset
destroy all

* ------------------------------------------------------------------------------
* One operating point per code
* ------------------------------------------------------------------------------
* The code is changed through its parameter and a reset, so each point
* starts from the nodesets, which set the trim buffers from the code.
* The window is scaled by each code's nominal tap ratio (111.9 + code units
* against 127.9 at code 10000).
set live = 1
set vfirst = 0
set vlast = 0
set previous = 0
set stepmax = -1
set stepmin = 1
set errmin = 100
* curve file
echo "# code vref_v" > trim_curve.txt
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  op
  let scale = (111.9 + $c) / 127.9
  let vr = v(vref)
  let vr1 = v(vdd) - v(xdut.xptat.src1)
  let vr2 = v(vdd) - v(xdut.xvtp.g5)
  * curve point
  echo "$c $&vr" >> trim_curve.txt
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

  if $c = 0
    set vfirst = "$&vr"
  else
    let step = vr - $previous
    if step > $stepmax
      set stepmax = "$&step"
    end
    if step < $stepmin
      set stepmin = "$&step"
    end
  end
  if $c = 31
    set vlast = "$&vr"
  end
  set previous = "$&vr"
  let err = abs(vr - 0.8) / 0.8 * 100
  if err < $errmin
    set errmin = "$&err"
  end
  destroy
end

* ------------------------------------------------------------------------------
* Reach and steps over the midpoint of the end codes
* ------------------------------------------------------------------------------
let mid = ($vfirst + $vlast) / 2
let reach_low  = (mid - $vfirst) / mid * 100
let reach_high = ($vlast - mid) / mid * 100
let reach = reach_low
if reach_high < reach_low
  let reach = reach_high
end
let step_max = $stepmax / mid * 100
let step_min = $stepmin / mid * 100
let err_best = $errmin

* end codes against the target, for the coverage rows
let top_ratio = $vlast / 0.8
let bottom_ratio = $vfirst / 0.8

if $live = 1
  echo "reach_pct = $&reach"
  echo "step_max_pct = $&step_max"
  echo "step_min_pct = $&step_min"
  echo "err_pct = $&err_best"
  echo "top_ratio = $&top_ratio"
  echo "bottom_ratio = $&bottom_ratio"
else
  echo "no figure: a loop is outside its operating window"
end
.endc
.end
