* ==============================================================================
* bor_run.spice    Guarded transient, inside a brown-out deck
* ==============================================================================
* Included in the .control section of a brown-out deck, which first sets
* tend (the stop time) and grid and finer (the largest step of the run and
* of its repeat). The run starts from the operating point of the supply's
* value at t = 0: the running state, from the nodesets, where that is {vdd},
* and 0 V on every node in a power-up from 0 V.
* The kit model of the divider can fall into a false state when the tap
* select switches, with the taps below vss (design failures, note 37), and
* that of the detector's chain likewise. Such a run is repeated once on the
* finer grid, and gives no figure if a chain leaves the rails again. Prints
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
  end
end
if $wild = 1
  echo "no figure: a resistor chain of the block left the rails in both runs"
  quit
end
echo "repeated_runs = $repeated"
let used = @vcode[dc]
echo "code_used = $&used"
