ripple: 100 mV, 1 MHz sine on VDD through 1 ohm from the operating point
* ==============================================================================
* ripple.sp    ripple rejection, transient
* ==============================================================================

.param code = 16
vsup    ramp 0 dc {vdd}
vsine   supply ramp sin (0 0.1 1meg 20u)
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice
.include benches/nodeset.spice
.include benches/nodeset_comparator.spice

.control
set num_threads=1
save vref vdd xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
option method=gear

* ------------------------------------------------------------------------------
* Temperature for the nodesets
* ------------------------------------------------------------------------------
* An operating point gives the run's temperature, which an instance reports
* only after an analysis. The run then starts from the operating point that
* the nodesets seed at that temperature, and the checks below hold it to the
* running state. With the brown-out block attached the operating point takes
* more Newton steps from the nodesets than the default limit (design
* failures, note 35).
option itl1=1000
op
let tcircuit = @rsup[temp]
alterparam tnode = $&tcircuit
reset

* ------------------------------------------------------------------------------
* Sine, within the physical range
* ------------------------------------------------------------------------------
* A run in which VREF, src1, g5, the tap or the ladder top leaves the rails by
* more than 0.5 V has hit the runaway of the kit's res_xhigh_po model
* (doc/failures.rst, section 5), and is repeated once on a finer grid, held to
* the same test. A run is stopped once one of these nodes passes 6 V or
* -0.5 V.
set wild = 1
set repeated = -1
foreach step 25n 10n
  if $wild = 1
    let count = $repeated + 1
    set repeated = "$&count"
    delete all
    foreach node vref xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
      stop when v($node) > 6
      stop when v($node) < -0.5
    end
    option itl1=1000
    tran 5n 60u 0 $step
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

* ------------------------------------------------------------------------------
* Operating window before the sine starts
* ------------------------------------------------------------------------------
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
let vstart = 0
let r1start = 0
let r2start = 0
meas tran vstart  find v(vref) at=19u
meas tran r1start find vr1 at=19u
meas tran r2start find vr2 at=19u
set live = 1
if $wild = 1
  set live = 0
end
if vstart < 0.704
  set live = 0
end
if vstart > 0.896
  set live = 0
end
if r1start < 0.020
  set live = 0
end
if r2start < 0.5
  set live = 0
end

* ------------------------------------------------------------------------------
* Trend over the window
* ------------------------------------------------------------------------------
* The run starts settled, from the operating point, and the sine starts at
* 20 us; a start-up from 0 V would need 300 us first at slow_cold, where the
* two-stage quiet level slows the tap tree's rise. The line fitted over the
* window is still taken out of VREF and vdd before the lock-in, because a
* ramp over whole cycles leaks into the sine component. Taking out the mean
* also keeps the integration error of 0.8 V times the sine, on an uneven time
* grid, out of the figure.
let span = 20u
let middle = 50u
let lever_square = span^3 / 12
let unset = 1e30
let vref_area = unset
let vref_moment = unset
let vdd_area = unset
let vdd_moment = unset
let vref_lever = v(vref) * (time - middle)
let vdd_lever = v(vdd) * (time - middle)
meas tran vref_area   integ v(vref)    from=40u to=60u
meas tran vref_moment integ vref_lever from=40u to=60u
meas tran vdd_area    integ v(vdd)     from=40u to=60u
meas tran vdd_moment  integ vdd_lever  from=40u to=60u
let vref_rest = v(vref) - vref_area / span - vref_moment / lever_square * (time - middle)
let vdd_rest = v(vdd) - vdd_area / span - vdd_moment / lever_square * (time - middle)

* ------------------------------------------------------------------------------
* 1 MHz component over 20 whole cycles
* ------------------------------------------------------------------------------
let phase = 2 * pi * 1e6 * (time - 20u)
let out_sin = vref_rest * sin(phase)
let out_cos = vref_rest * cos(phase)
let in_sin  = vdd_rest * sin(phase)
let in_cos  = vdd_rest * cos(phase)
let osin = unset
let ocos = unset
let isin = unset
let icos = unset
meas tran osin integ out_sin from=40u to=60u
meas tran ocos integ out_cos from=40u to=60u
meas tran isin integ in_sin  from=40u to=60u
meas tran icos integ in_cos  from=40u to=60u

* A measure that failed keeps its preset value.
foreach measured vref_area vref_moment vdd_area vdd_moment osin ocos isin icos
  if abs($measured) > 1
    set live = 0
  end
end
let out_amp = 2 / span * sqrt(osin^2 + ocos^2)
let in_amp  = 2 / span * sqrt(isin^2 + icos^2)
if in_amp < 0.05
  set live = 0
  let in_amp = 1
end
if out_amp <= 0
  set live = 0
  let out_amp = 1
end
let rej = 20 * log10(in_amp / out_amp)

if $live = 1
  echo "rej_1meg_db = $&rej"
else
  echo "no figure: VREF $&vstart V before the sine, no sine at vdd, or a failed measure"
end
.endc
.end
