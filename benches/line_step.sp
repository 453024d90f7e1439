line_step: VDD stepped by step_v in edge and back after a start-up ramp
* ==============================================================================
* line_step.sp    VREF under a supply step and back
* ==============================================================================

* The supply steps at first and back at first + hold, and the run ends at
* first + 2 * hold. grid is the largest time step. Steps with 100 ns edges
* need 0.05u, because a coarser grid reads their peak low.
.param code   = 16
.param step_v = 1
.param edge   = 1u
.param first  = 500u
.param hold   = 300u
.param grid   = 0.5u

.csparam first = {first}
.csparam hold  = {hold}
.csparam edge  = {edge}
.csparam grid  = {grid}

* The step goes up from {vdd}, or down where up would pass 5.5 V.
.param direction = {vdd + step_v > 5.501 ? -1 : 1}
vsup    supply 0 pwl (0 0 10u {vdd} {first} {vdd} {first + edge} {vdd + direction * step_v}
+ {first + hold} {vdd + direction * step_v} {first + hold + edge} {vdd})
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice

.control
set num_threads=1
save vref vdd xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
option method=gear

let second = first + hold
let finish = first + 2 * hold
let coarse = grid
let fine = 0.4 * grid

* ------------------------------------------------------------------------------
* Start-up and both steps, within the physical range
* ------------------------------------------------------------------------------
* A run in which VREF, src1, g5, the tap or the ladder top leaves the rails by
* more than 0.5 V has hit the runaway of the kit's res_xhigh_po model
* (doc/failures.rst, section 5), and is repeated once on a finer grid, held to
* the same test. A run is stopped once one of these nodes passes 6 V or
* -0.5 V.
*
* src1 is held to the higher supply level from the start of each step until
* 1 us after its edge. It carries M1's n-well behind R1 and lags a falling
* supply (0.66 V above vdd for about 0.1 us at slow_cold, 2.5 V in 100 ns),
* which is no runaway.
set wild = 1
set repeated = -1
foreach step $&coarse $&fine
  if $wild = 1
    let count = $repeated + 1
    set repeated = "$&count"
    delete all
    foreach node vref xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
      stop when v($node) > 6
      stop when v($node) < -0.5
    end
    tran 0.1u $&finish 0 $step uic
    let top = v(vdd) + 0.5
    let near_edge = (time ge first) * (time le first + edge + 1u) + (time ge second) * (time le second + edge + 1u)
    let top_src1 = top + near_edge * (maximum(v(vdd)) - v(vdd))
    set wild = 0
    foreach node vref xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
      if maximum(v($node) - top) > 0
        set wild = 1
      end
    end
    if maximum(v(xdut.xptat.src1) - top_src1) > 0
      set wild = 1
    end
    foreach node vref xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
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

* ------------------------------------------------------------------------------
* Operating window before the first step and at the end
* ------------------------------------------------------------------------------
* Each value starts outside its window, so a measure that fails leaves the
* run refused, and a check that cannot be evaluated stays at 0.
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
let vbefore = -1
let r1before = -1
let r2before = -1
let vmiddle = -1
meas tran vbefore  find v(vref) at=$&first
meas tran r1before find vr1     at=$&first
meas tran r2before find vr2     at=$&first
meas tran vmiddle  find v(vref) at=$&second
let last = length(time) - 1
let vend = v(vref)[last]
let r1end = vr1[last]
let r2end = vr2[last]

let window_ok = 0
let window_ok = (vbefore ge 0.704) * (vbefore le 0.896) * (vmiddle ge 0.704) * (vmiddle le 0.896) * (vend ge 0.704) * (vend le 0.896)
let loops_ok = 0
let loops_ok = (r1before ge 0.020) * (r1end ge 0.020) * (r2before ge 0.5) * (r2end ge 0.5)
let ended_ok = 0
let ended_ok = time[last] ge finish - 1n
set live = 0
if window_ok * loops_ok * ended_ok = 1
  set live = 1
end
if $wild = 1
  set live = 0
end

* ------------------------------------------------------------------------------
* Peak deviations
* ------------------------------------------------------------------------------
* step_pct holds both steps against the value before the first, so the line
* regulation between the two levels is part of it.
let after_first = time ge first
let first_plateau = after_first * (time lt second)
let second_plateau = time ge second
let step_pct = -1
let first_pct = -1
let second_pct = -1
let step_pct = maximum(abs(v(vref) - vbefore) * after_first) / vbefore * 100
let first_pct = maximum(abs(v(vref) - vbefore) * first_plateau) / vbefore * 100
let second_pct = maximum(abs(v(vref) - vmiddle) * second_plateau) / vmiddle * 100

if $live = 1
  echo "step_pct = $&step_pct"
  echo "first_pct = $&first_pct"
  echo "second_pct = $&second_pct"
else
  echo "no figure: VREF $&vbefore V, R1 $&r1before V, R2 $&r2before V before the first step, VREF $&vend V, R1 $&r1end V, R2 $&r2end V at the end"
end

* ------------------------------------------------------------------------------
* Recovery to 0.1 % and 0.01 %
* ------------------------------------------------------------------------------
* Recovery is the time from a step to the first sample after which VREF stays
* in the band. The first step is read against VREF just before the second,
* the second against VREF before the first. A figure is printed only if VREF
* was in the band over the last quarter of every plateau that it is read
* against, so that the value had settled.
let index = vector(length(time))
let quarter = hold / 4
let tail_before = (time ge first - quarter) * (time le first)
let tail_first = (time ge second - quarter) * (time le second)
let tail_second = time ge finish - quarter

foreach band 1e-3 1e-4
  if $band = 1e-3
    set first_name = recover_first_us
    set second_name = recover_us
  else
    set first_name = recover_first_fine_us
    set second_name = recover_fine_us
  end

  let outside = abs(v(vref) - vmiddle) gt $band * vmiddle
  let held = 0
  let held = maximum(outside * tail_first) eq 0
  if $live = 1
    if held = 1
      let k = maximum(index * outside * first_plateau)
      let recovery = 0
      if k > 0
        let recovery = (time[k + 1] - first) * 1e6
      end
      echo "$first_name = $&recovery"
    else
      echo "no figure: VREF not within $band of its value before the second step, $first_name"
    end
  end

  let outside = abs(v(vref) - vbefore) gt $band * vbefore
  let held = 0
  let held = (maximum(outside * tail_second) eq 0) * (maximum(outside * tail_before) eq 0)
  if $live = 1
    if held = 1
      let k = maximum(index * outside * second_plateau)
      let recovery = 0
      if k > 0
        let recovery = (time[k + 1] - second) * 1e6
      end
      echo "$second_name = $&recovery"
    else
      echo "no figure: VREF not within $band of its value before the first step, $second_name"
    end
  end
end
.endc
.end
