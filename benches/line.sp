line: VREF against supply, 3.0 to 5.5 V
* ==============================================================================
* line.sp    DC line regulation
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
* An instance reports the circuit temperature only after an analysis.
op
let tcircuit = @rsup[temp]
alterparam tnode = $&tcircuit
reset
destroy all

* ------------------------------------------------------------------------------
* One operating point per supply
* ------------------------------------------------------------------------------
* The supply is stepped through the parameter vdd, so the nodesets follow it
* and each point is solved afresh. A DC sweep of vsup steps too far for Newton
* and falls back on gmin stepping, which can land on a false solution.
set live = 1
set vmax = -1
set vmin = 10
set v36 = 1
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
  destroy
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
let reg = ($vmax - $vmin) / ($v36 * 2.5) * 100
if $live = 1
  echo "reg_pct_v = $&reg"
else
  echo "no figure: a loop is outside its operating window"
end
.endc
.end
