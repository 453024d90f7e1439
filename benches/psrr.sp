psrr: supply rejection by AC sweep, output filter included
* ==============================================================================
* psrr.sp    ripple rejection, AC
* ==============================================================================

.param code = 16
vsup    supply 0 dc {vdd} ac 1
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
* Operating point first
* ------------------------------------------------------------------------------
op
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
let vop = v(vref)
set live = 1
if vop < 0.704
  set live = 0
end
if vop > 0.896
  set live = 0
end
if vr1 < 0.020
  set live = 0
end
if vr2 < 0.5
  set live = 0
end

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
ac dec 20 1 100meg
let gain = v(vref) / v(vdd)
let rej = -db(gain)
* 20 points a decade from 1 Hz put 1 MHz at point 120 and 10 MHz at 140
let f = frequency
let rej1 = rej[120]
let rej10 = rej[140]
if abs(f[120] - 1e6) > 1
  set live = 0
end
if abs(f[140] - 1e7) > 10
  set live = 0
end

if $live = 1
  echo "rej_1meg_db = $&rej1"
  echo "rej_10meg_db = $&rej10"
else
  echo "no figure: VREF $&vop V at the operating point, or a sweep point missing"
end
.endc
.end
