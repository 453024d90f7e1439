ripple_square: 200 mV, 1 MHz square ripple with 10 ns edges on VDD through 1 ohm from the operating point
* ==============================================================================
* ripple_square.sp    VREF mean shift under square supply ripple
* ==============================================================================

.param code         = 16
.param ripple_freq  = 1meg
.param ripple_pp    = 0.2
.param ripple_edge  = 10n

* One period runs from the middle of a rising edge to the middle of the next,
* so the ripple enters at 0 V and leaves the mean supply unchanged. It starts
* at 50 us, 30 us after the first window. A start-up from 0 V would need
* 400 us before VREF settled to within 0.003 % at slow_cold.
vsup    ramp 0 dc {vdd}
vsquare supply ramp pwl (0                                     0
+                        {ripple_edge / 2}                     {ripple_pp / 2}
+                        {0.5 / ripple_freq - ripple_edge / 2} {ripple_pp / 2}
+                        {0.5 / ripple_freq + ripple_edge / 2} {-ripple_pp / 2}
+                        {1 / ripple_freq - ripple_edge / 2}   {-ripple_pp / 2}
+                        {1 / ripple_freq}                     0) r=0 td=50u
vlevel  level 0 dc {ripple_pp}
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice
.include benches/nodeset.spice
.include benches/nodeset_comparator.spice

.control
set num_threads=1
save vref vdd level xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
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
* Ripple, within the physical range
* ------------------------------------------------------------------------------
* A run in which VREF, src1, g5, the tap or the ladder top leaves the rails by
* more than 0.5 V has hit the runaway of the kit's res_xhigh_po model
* (doc/failures.rst, section 5), and is repeated once on a finer grid, held to
* the same test. A run is stopped once one of these nodes passes 6 V or
* -0.5 V.
*
* Each edge kicks the PTAT pair, and VREF's mean depends on how finely the
* recovery after it is stepped, so the grid is 20 ns throughout. At
* slow_cold a 0.2 us grid read the shift about 0.5 % larger than 20 ns did.
set wild = 1
set repeated = -1
foreach step 20n 10n
  if $wild = 1
    let count = $repeated + 1
    set repeated = "$&count"
    delete all
    foreach node vref xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
      stop when v($node) > 6
      stop when v($node) < -0.5
    end
    option itl1=1000
    tran 0.1u 250u 0 $step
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
* Means before the ripple and late in it
* ------------------------------------------------------------------------------
* Both windows hold whole cycles at 300 kHz, 1 MHz and 3 MHz. Every preset
* fails a test below, so a measure that failed prints no figure.
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
let vearly    = 0
let vbefore   = 0
let vlate     = 0
let r1before  = 0
let r1late    = 0
let r2before  = 0
let r2late    = 0
let vddbefore = 0
let vddlate   = -1
let vref_pp   = -1
let vdd_pp    = -1
meas tran vearly    avg v(vref) from=10u to=30u
meas tran vbefore   avg v(vref) from=30u to=50u
meas tran vlate     avg v(vref) from=200u to=250u
meas tran r1before  avg vr1     from=30u to=50u
meas tran r1late    avg vr1     from=200u to=250u
meas tran r2before  avg vr2     from=30u to=50u
meas tran r2late    avg vr2     from=200u to=250u
meas tran vddbefore avg v(vdd)  from=30u to=50u
meas tran vddlate   avg v(vdd)  from=200u to=250u
meas tran vref_pp   pp  v(vref) from=200u to=250u
meas tran vdd_pp    pp  v(vdd)  from=200u to=250u
let amplitude = v(level)[0]

* ------------------------------------------------------------------------------
* Operating window before the ripple and at the end
* ------------------------------------------------------------------------------
set live = 1
if $wild = 1
  set live = 0
end
if vbefore < 0.704
  set live = 0
end
if vbefore > 0.896
  set live = 0
end
if vlate < 0.704
  set live = 0
end
if vlate > 0.896
  set live = 0
end
if r1before < 0.020
  set live = 0
end
if r1late < 0.020
  set live = 0
end
if r2before < 0.5
  set live = 0
end
if r2late < 0.5
  set live = 0
end
if vref_pp < 0
  set live = 0
end

* The operating point must be the settled state: VREF may not move by more
* than 0.005 %, a twentieth of the row's limit, between the two windows
* before the ripple.
let drift = 100 * (vbefore - vearly) / vbefore
echo "drift_pct = $&drift"
if abs(drift) > 0.005
  set live = 0
end

* A missing or lopsided ripple source would read as a small shift.
if vdd_pp < 0.9 * amplitude
  set live = 0
end
if abs(vddlate - vddbefore) > 1e-3
  set live = 0
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $live = 1
  let shift = 100 * (vlate - vbefore) / vbefore
  let shift_abs = abs(shift)
  let ripple = 1000 * vref_pp
  let r1shift = 100 * (r1late - r1before) / r1before
  let r2shift = 100 * (r2late - r2before) / r2before
  echo "shift_abs_pct = $&shift_abs"
  echo "shift_pct = $&shift"
  echo "ripple_mv = $&ripple"
  echo "r1_shift_pct = $&r1shift"
  echo "r2_shift_pct = $&r2shift"
else
  echo "no figure: VREF $&vbefore V before the ripple and $&vlate V at the end, R1 $&r1before and $&r1late V, R2 $&r2before and $&r2late V, vdd $&vdd_pp V peak to peak"
end
.endc
.end
