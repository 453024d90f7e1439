line: VREF against supply, 3.0 to 5.5 V
* ==============================================================================
* line.sp    DC line regulation, end to end and local
* ==============================================================================

.param code = 16
* With stair = 1 the supply climbs from {vdd} in 0.1 V steps every 200 us,
* for the second solution of each point; with stair = 0 it stays at {vdd}.
.param stair = 0
vsup    base 0 dc {vdd}
vstair  supply base pwl (0 0 199u 0 200u {0.1*stair} 399u {0.1*stair} 
+ 400u {0.2*stair} 599u {0.2*stair} 600u {0.3*stair} 799u {0.3*stair} 
+ 800u {0.4*stair} 999u {0.4*stair} 1000u {0.5*stair} 1199u {0.5*stair} 
+ 1200u {0.6*stair} 1399u {0.6*stair} 1400u {0.7*stair} 1599u {0.7*stair} 
+ 1600u {0.8*stair} 1799u {0.8*stair} 1800u {0.9*stair} 1999u {0.9*stair} 
+ 2000u {1.0*stair} 2199u {1.0*stair} 2200u {1.1*stair} 2399u {1.1*stair} 
+ 2400u {1.2*stair} 2599u {1.2*stair} 2600u {1.3*stair} 2799u {1.3*stair} 
+ 2800u {1.4*stair} 2999u {1.4*stair} 3000u {1.5*stair} 3199u {1.5*stair} 
+ 3200u {1.6*stair} 3399u {1.6*stair} 3400u {1.7*stair} 3599u {1.7*stair} 
+ 3600u {1.8*stair} 3799u {1.8*stair} 3800u {1.9*stair} 3999u {1.9*stair} 
+ 4000u {2.0*stair} 4199u {2.0*stair} 4200u {2.1*stair} 4399u {2.1*stair} 
+ 4400u {2.2*stair} 4599u {2.2*stair} 4600u {2.3*stair} 4799u {2.3*stair} 
+ 4800u {2.4*stair} 4999u {2.4*stair} 5000u {2.5*stair} 5199u {2.5*stair})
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
* The operating point from the nodesets can converge up to 0.35 mV off, on a
* state that a transient leaves within 200 us, so each point is held for
* 300 us from its operating point and read at the end.
option method=gear
set live = 1
set vmax = -1
set vmin = 10
set v36 = 1
set previous = 0
set slopemax = 0
set solved = ( )
* curve file
echo "# supply_v vref_v" > line_curve.txt
foreach s 3.0 3.1 3.2 3.3 3.4 3.5 3.6 3.7 3.8 3.9 4.0 4.1 4.2 4.3 4.4 4.5 4.6 4.7 4.8 4.9 5.0 5.1 5.2 5.3 5.4 5.5
  alterparam vdd = $s
  reset
  tran 1u 300u 0 2u
  let end = length(v(vref)) - 1
  let vr = v(vref)[end]
  let vr1 = v(vdd)[end] - v(xdut.xptat.src1)[end]
  let vr2 = v(vdd)[end] - v(xdut.xvtp.g5)[end]
  * curve point
  echo "$s $&vr" >> line_curve.txt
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
alterparam stair = 1
reset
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
