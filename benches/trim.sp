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
option method=gear
save vref vdd xdut.xptat.src1 xdut.xvtp.g5 xdut.xsum.tap0 xdut.xsum.tap1 xdut.xsum.tap2
+ xdut.xsum.tap3 xdut.xsum.tap4 xdut.xsum.tap5 xdut.xsum.tap6 xdut.xsum.tap7 xdut.xsum.tap8
+ xdut.xsum.tap9 xdut.xsum.tap10 xdut.xsum.tap11 xdut.xsum.tap12 xdut.xsum.tap13
+ xdut.xsum.tap14 xdut.xsum.tap15 xdut.xsum.tap16 xdut.xsum.tap17 xdut.xsum.tap18
+ xdut.xsum.tap19 xdut.xsum.tap20 xdut.xsum.tap21 xdut.xsum.tap22 xdut.xsum.tap23
+ xdut.xsum.tap24 xdut.xsum.tap25 xdut.xsum.tap26 xdut.xsum.tap27 xdut.xsum.tap28
+ xdut.xsum.tap29 xdut.xsum.tap30 xdut.xsum.tap31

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
* Settled states at codes 00000, 10000 and 11111
* ------------------------------------------------------------------------------
* The tree carries no DC current, so VREF at code k is the voltage of tap k.
* Separate operating points per code settled up to 0.4 mV apart, on loop
* states that a transient leaves within 200 us (doc/failures.rst, note 28),
* against steps of 6 mV. So every code is read from the taps of one state,
* held 300 us from its operating point, and the tree is checked at both end
* codes and the middle one: VREF must equal its tap there within 50 uV. A
* run in which VREF, src1, g5 or the ladder top leaves the rails by more than
* 0.5 V prints no figure. The window is scaled by each code's nominal tap
* ratio (111.9 + code units against 127.9 at code 10000).
set live = 1
foreach c 0 31 16
  alterparam code = $c
  reset
  op
  tran 1u 300u 0 2u
  let top = v(vdd) + 0.5
  foreach node vref xdut.xptat.src1 xdut.xvtp.g5 xdut.xsum.tap31
    if maximum(v($node) - top) > 0
      set live = 0
    end
    if minimum(v($node)) < -0.5
      set live = 0
    end
  end
  let end = length(v(vref)) - 1
  let vr = v(vref)[end]
  let tap = v(xdut.xsum.tap$c)[end]
  let vr1 = v(vdd)[end] - v(xdut.xptat.src1)[end]
  let vr2 = v(vdd)[end] - v(xdut.xvtp.g5)[end]
  let scale = (111.9 + $c) / 127.9
  if vr < 0.704 * scale
    set live = 0
  end
  if vr > 0.896 * scale
    set live = 0
  end
  if abs(vr - tap) > 50e-6
    set live = 0
  end
  if vr1 < 0.020
    set live = 0
  end
  if vr2 < 0.5
    set live = 0
  end
  if $c = 16
    break
  end
  destroy
end

* ------------------------------------------------------------------------------
* Every code from the taps of the untrimmed state
* ------------------------------------------------------------------------------
set vfirst = 0
set vlast = 0
set previous = 0
set stepmax = -1
set stepmin = 1
set errmin = 100
* curve file
echo "# code vref_v" > trim_curve.txt
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let vr = v(xdut.xsum.tap$c)[end]
  * curve point
  echo "$c $&vr" >> trim_curve.txt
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
