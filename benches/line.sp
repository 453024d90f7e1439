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
dc vsup 3.0 5.5 0.05

* ------------------------------------------------------------------------------
* Operating window
* ------------------------------------------------------------------------------
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
set live = 1
if vecmin(v(vref)) < 0.704
  set live = 0
end
if vecmax(v(vref)) > 0.896
  set live = 0
end
if vecmin(vr1) < 0.020
  set live = 0
end
if vecmin(vr2) < 0.5
  set live = 0
end

let v36 = 0
meas dc v36 find v(vref) at=3.6
if v36 < 0.5
  set live = 0
  let v36 = 1
end
let reg = (vecmax(v(vref)) - vecmin(v(vref))) / (v36 * 2.5) * 100

if $live = 1
  echo "reg_pct_v = $&reg"
else
  echo "no figure: a loop is outside its operating window"
end
.endc
.end
