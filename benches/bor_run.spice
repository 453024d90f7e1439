* ==============================================================================
* bor_run.spice    Guarded transient, inside a brown-out deck
* ==============================================================================
* Included in the .control section of a brown-out deck, which first sets
* tend (the stop time), grid and finer (the largest step of the run and of
* its repeat) and steady: 1 where the run starts from the running state and
* holds the supply until the source vfrom's time, 0 for a power-up. The run
* starts from the operating point of the supply's value at t = 0: the
* running state, from the nodesets, where that is {vdd}, and 0 V on every
* node in a power-up from 0 V.
*
* A run in which VREF, src1, g5, the tap or the ladder top leaves the rails by
* more than 0.5 V has hit the runaway of the kit's res_xhigh_po model
* (doc/failures.rst, section 5), as in the reference's transient benches. The
* kit model of the divider can fall into a false state when the tap select
* switches, with the taps below vss (design failures, note 37), and that of
* the detector's chain likewise. Either run is repeated once on the finer
* grid, and gives no figure if it leaves the rails again. The deck saves
* those nodes; a save here would replace its list after a reset. Prints
* repeated_runs and code_used.
set wild = 1
set repeated = -1
foreach step $grid $finer
  if $wild = 1
    let count = $repeated + 1
    set repeated = "$&count"
    option itl1=1000
    tran 0.5u $tend 0 $step
    let tap_low = min(minimum(v(xbor.tap_rise)), minimum(v(xbor.b)))
    let tap_high = max(maximum(v(xbor.tap_rise) - v(vdd)), maximum(v(xbor.b) - v(vdd)))
    set wild = 0
    if tap_low lt -0.3
      set wild = 1
    end
    if tap_high gt 0.5
      set wild = 1
    end
    let top = v(vdd) + 0.5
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
if $wild = 1
  echo "no figure: a node of the core or a resistor chain of the block left the rails in both runs"
  quit
end
echo "repeated_runs = $repeated"
let used = @vcode[dc]
echo "code_used = $&used"

* A run from the operating point counts only if that was the settled state:
* VREF may not move by more than 0.005 % between the two 20 us windows
* before the disturbance, as in the ripple_square bench.
if $steady = 1
  let settled_at = @vfrom[dc]
  let settle_mid = settled_at - 20e-6
  let settle_start = settled_at - 40e-6
  let vsettle1 = 0
  let vsettle2 = -1
  meas tran vsettle1 avg v(vref) from=$&settle_start to=$&settle_mid
  meas tran vsettle2 avg v(vref) from=$&settle_mid to=$&settled_at
  let drift = 100 * (vsettle2 - vsettle1) / vsettle2
  echo "drift_pct = $&drift"
  if abs(drift) > 0.005
    echo "no figure: VREF moved $&drift % after the operating point"
    quit
  end
end
