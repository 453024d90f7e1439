model_startup: start-up delay of the blocks, supply ramped 0 to VDD in 10 us
* ==============================================================================
* model_startup.sp    start-up delay of the blocks for the model
* ==============================================================================

.param code = 16
vsup    vdd 0 pwl (0 0 10u {vdd})
xdut    vdd 0 vdd 0 0 0 0 vtap ptat_gate ptat_cas model_blocks
.include benches/model_blocks.spice

.control
set num_threads=1
save vdd vtap xdut.xptat.src1 xdut.xvtp.g5 xdut.xsum.tap31

* ------------------------------------------------------------------------------
* Ramp from the dead state
* ------------------------------------------------------------------------------
* As in the start-up bench, a run that leaves the rails by more than 0.5 V is
* repeated once on a finer grid (the kit's models can run away there).
option method=gear
set wild = 1
set repeated = -1
foreach step 0.5u 0.2u
  if $wild = 1
    let count = $repeated + 1
    set repeated = "$&count"
    delete all
    foreach node vtap xdut.xptat.src1 xdut.xvtp.g5 xdut.xsum.tap31
      stop when v($node) > 6
      stop when v($node) < -0.5
    end
    tran 0.1u 300u 0 $step uic
    let top = v(vdd) + 0.5
    set wild = 0
    foreach node vtap xdut.xptat.src1 xdut.xvtp.g5 xdut.xsum.tap31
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
* Half-way time of the tap
* ------------------------------------------------------------------------------
let last = length(v(vtap)) - 1
let final = v(vtap)[last]
let half = final / 2
meas tran thalf when v(vtap) = half rise = 1
if $wild = 0
  echo "startup $&thalf $&final 10e-6"
else
  echo "no figure: the ramp left the rails in both runs"
end
.endc
.end
