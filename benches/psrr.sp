psrr: supply rejection by AC sweep, output filter included
* ==============================================================================
* psrr.sp    ripple rejection, AC
* ==============================================================================

.param code = 16
* While ramp is 1 the supply's DC value is 0 V, so the ramp starts from an
* operating point with every node at 0 V. With uic the nodesets would set
* the loops' nodes to their running values at t = 0.
.param ramp = 1
vsup    supply 0 dc {vdd * (1 - ramp)} ac 1 pwl (0 0 10u {vdd})
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice
.include benches/nodeset.spice
.include benches/nodeset_comparator.spice

.control
set num_threads=1
save vref vdd code xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31

* ------------------------------------------------------------------------------
* Start-up from the dead state, within the physical range
* ------------------------------------------------------------------------------
* The nodesets would find the running state even where the start-up fails, so
* the AC sweep only counts if a ramp from 0 V reaches the same state. A run in
* which VREF, src1, g5, the tap or the ladder top leaves the rails by more
* than 0.5 V has hit the runaway of the kit's res_xhigh_po model
* (doc/failures.rst, section 5), and is repeated once on a finer grid, held to
* the same test. A run is stopped once one of these nodes passes 6 V or
* -0.5 V.
option method=gear
set wild = 1
set repeated = -1
foreach step 0.5u 0.2u
  if $wild = 1
    let count = $repeated + 1
    set repeated = "$&count"
    delete all
    foreach node vref xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
      stop when v($node) > 6
      stop when v($node) < -0.5
    end
    tran 0.1u 300u 0 $step
    let top = v(vdd) + 0.5
    set wild = 0
    foreach node vref xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
      if maximum(v($node) - top) > 0
        set wild = 1
      end
      if minimum(v($node)) < -0.5
        set wild = 1
      end
    end
  end
end
echo "repeated_runs = $repeated"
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
alterparam ramp = 0
reset
destroy all

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The tight tolerance is set only here: on the ramp from 0 V it stopped the
* extracted core's transient at 1 ns with a timestep too small.
option reltol=1e-5
* With the brown-out block attached the operating point takes more Newton
* steps from the nodesets than the default limit, and the fallback to gmin
* stepping can end in the dead state (design failures, note 35).
option itl1=1000 gminsteps=20
op
let vop = v(vref)
set vopval = "$&vop"
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
set live = 1
if $wild = 1
  set live = 0
end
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

* curve file
wrdata psrr_curve.txt rej

* 20 points a decade from 1 Hz put 1 MHz at point 120 and 10 MHz at 140
let f = frequency
let rej1 = rej[120]
let rej10 = rej[140]
* worst point of the whole sweep, 1 Hz to 100 MHz
let rejmin = vecmin(rej)
if abs(f[120] - 1e6) > 1
  set live = 0
end
if abs(f[140] - 1e7) > 10
  set live = 0
end

if $live = 1
  echo "rej_1meg_db = $&rej1"
  echo "rej_10meg_db = $&rej10"
  echo "rej_min_db = $&rejmin"
else
  echo "no figure: VREF $vstart V after the ramp and $vopval V at the operating point"
end
.endc
.end
