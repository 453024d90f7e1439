transfer: supply transfer to the trim tap and to VREF, AC
* ==============================================================================
* transfer.sp    supply transfer at the tap, AC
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
let tap = db(v(xdut.vtap) / v(vdd))
let out = db(v(vref) / v(vdd))

* 20 points a decade from 1 Hz put 1 kHz at point 60, 10 kHz at 80, 100 kHz
* at 100, 500 kHz at 114 and 1 MHz at 120
let f = frequency
if abs(f[60] - 1e3) > 0.01
  set live = 0
end
if abs(f[120] - 1e6) > 1
  set live = 0
end

if $live = 1
  let tap_1k = tap[60]
  let tap_10k = tap[80]
  let tap_100k = tap[100]
  let tap_500k = tap[114]
  let tap_1meg = tap[120]
  let vref_10k = out[80]
  let vref_500k = out[114]
  echo "tap_1k_db = $&tap_1k"
  echo "tap_10k_db = $&tap_10k"
  echo "tap_100k_db = $&tap_100k"
  echo "tap_500k_db = $&tap_500k"
  echo "tap_1meg_db = $&tap_1meg"
  echo "vref_10k_db = $&vref_10k"
  echo "vref_500k_db = $&vref_500k"
else
  echo "no figure: VREF $vstart V after the ramp and $vopval V at the operating point"
end
.endc
.end
