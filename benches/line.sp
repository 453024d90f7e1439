line: VREF against supply, 3.0 to 5.5 V
* ==============================================================================
* line.sp    DC line regulation, end to end and local
* ==============================================================================

.param code = 16
* The staircase steps the supply by 0.1 V every 200 us for the second
* solution of each point.
vsup    supply 0 dc {vdd} pwl (0 3.0 199u 3.0 200u 3.1 399u 3.1 400u 3.2 
+ 599u 3.2 600u 3.3 799u 3.3 800u 3.4 999u 3.4 1000u 3.5 1199u 3.5 1200u 3.6 
+ 1399u 3.6 1400u 3.7 1599u 3.7 1600u 3.8 1799u 3.8 1800u 3.9 1999u 3.9 
+ 2000u 4.0 2199u 4.0 2200u 4.1 2399u 4.1 2400u 4.2 2599u 4.2 2600u 4.3 
+ 2799u 4.3 2800u 4.4 2999u 4.4 3000u 4.5 3199u 4.5 3200u 4.6 3399u 4.6 
+ 3400u 4.7 3599u 4.7 3600u 4.8 3799u 4.8 3800u 4.9 3999u 4.9 4000u 5.0 
+ 4199u 5.0 4200u 5.1 4399u 5.1 4400u 5.2 4599u 5.2 4600u 5.3 4799u 5.3 
+ 4800u 5.4 4999u 5.4 5000u 5.5 5199u 5.5)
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
* An instance reports the circuit temperature only after an analysis.
op
let tcircuit = @rsup[temp]
alterparam tnode = $&tcircuit
reset
destroy all

* ------------------------------------------------------------------------------
* First solution, each point afresh from the nodesets
* ------------------------------------------------------------------------------
* The supply is stepped through the parameter vdd, so the nodesets follow it.
set live = 1
set vmax = -1
set vmin = 10
set v36 = 1
set previous = 0
set slopemax = 0
set solved = ( )
foreach s 3.0 3.1 3.2 3.3 3.4 3.5 3.6 3.7 3.8 3.9 4.0 4.1 4.2 4.3 4.4 4.5 4.6 4.7 4.8 4.9 5.0 5.1 5.2 5.3 5.4 5.5
  alterparam vdd = $s
  reset
  op
  let vr = v(vref)
  let vr1 = v(vdd) - v(xdut.xptat.src1)
  let vr2 = v(vdd) - v(xdut.xvtp.g5)
  if vr < 0.704
    set live = 0
  end
  if vr > 0.896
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
  if $s = 3.6
    set v36 = "$&vr"
  end
  if $s > 3.05
    let slope = abs(vr - $previous)
    if slope > $slopemax
      set slopemax = "$&slope"
    end
  end
  set previous = "$&vr"
  set solved = ( $solved "$&vr" )
  destroy
end

* ------------------------------------------------------------------------------
* Second solution, each point carried from its neighbour
* ------------------------------------------------------------------------------
* A transient climbs the supply in 0.1 V steps from the running state at
* 3.0 V and holds each step for 200 us, about seven filter time constants.
* A point counts only if both solutions agree within 50 uV, so a single
* mis-solved point can neither pass nor fail the local slope. An operating
* point started from the neighbour's guess was tried first, and converged
* 0.35 mV off on a state that a transient leaves.
alterparam vdd = 3.0
reset
option method=gear
tran 0.5u 5.2m 0 2u
let across_r1 = v(vdd) - v(xdut.xptat.src1)
let across_r2 = v(vdd) - v(xdut.xvtp.g5)
set agree = 1
set index = 1
while $index <= 26
  let at = $index * 200e-6 - 1e-6
  let held = 0
  let held_r1 = 0
  let held_r2 = 0
  meas tran held find v(vref) at=$&at
  meas tran held_r1 find across_r1 at=$&at
  meas tran held_r2 find across_r2 at=$&at
  let differ = abs(held - $solved[$index])
  if differ > 50e-6
    echo "# point $index: $solved[$index] V from the nodesets, $&held V carried"
    set agree = 0
  end
  if held_r1 < 0.020
    set live = 0
  end
  if held_r2 < 0.5
    set live = 0
  end
  let next = $index + 1
  set index = "$&next"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let reg = ($vmax - $vmin) / ($v36 * 2.5) * 100
let reg_local = $slopemax / ($v36 * 0.1) * 100
if $live = 0
  echo "no figure: a loop is outside its operating window"
else
  if $agree = 0
    echo "no figure: a point solved from the nodesets and carried from its neighbour differs by more than 50 uV"
  else
    echo "reg_pct_v = $&reg"
    echo "reg_local_pct_v = $&reg_local"
  end
end
.endc
.end
