psrr: supply rejection by AC sweep, output filter included
* ==============================================================================
* psrr.sp    ripple rejection, AC
* ==============================================================================

.param code = 16
vsup    supply 0 dc {vdd} ac 1 pwl (0 0 10u {vdd})
.include benches/fixture.spice
.include cells/bravtr.spice
.include benches/nodeset.spice

.control
set num_threads=1
option reltol=1e-5
save vref vdd code xdut.xptat.src1 xdut.xvtp.g5

* ------------------------------------------------------------------------------
* Start-up from the dead state
* ------------------------------------------------------------------------------
* The nodesets would find the running state even where the start-up fails,
* so the AC sweep only counts if a ramp from 0 V reaches the same state.
option method=gear
tran 0.1u 300u 0 0.5u uic
let last = length(v(vref)) - 1
let vend = v(vref)[last]
let r1end = v(vdd)[last] - v(xdut.xptat.src1)[last]
let r2end = v(vdd)[last] - v(xdut.xvtp.g5)[last]
* The window follows the code's nominal tap ratio (111.9 + code units against
* 127.9 at code 10000). Plain variables survive the reset, vectors do not.
let ratio = (111.9 + v(code)[0]) / 127.9
set window = "$&ratio"
set vstart = "$&vend"
set r1start = "$&r1end"
set r2start = "$&r2end"
let tcircuit = @rsup[temp]
alterparam tnode = $&tcircuit
reset
destroy all

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let vop = v(vref)
set vopval = "$&vop"
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
set live = 1
if $vstart < 0.704 * $window
  set live = 0
end
if $vstart > 0.896 * $window
  set live = 0
end
if $r1start < 0.020
  set live = 0
end
if $r2start < 0.5
  set live = 0
end
if abs(vop - $vstart) > 0.01 * $vstart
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
  echo "no figure: VREF $vstart V after the ramp and $vopval V at the operating point"
end
.endc
.end
