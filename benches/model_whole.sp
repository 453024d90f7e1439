model_whole: VREF of the whole reference on a 1 C grid, code 10000
* ==============================================================================
* model_whole.sp    transistor VREF against temperature for the model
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
* Supply transfer at the corner's temperature
* ------------------------------------------------------------------------------
* The model's pole set is fitted to this sweep, the one that the psrr bench
* reads, because the layout's coupling capacitances are not in the blocks.
op
let tcircuit = @rsup[temp]
alterparam tnode = $&tcircuit
reset
destroy all
op
let vac = v(vref)
let vacr1 = v(vdd) - v(xdut.xptat.src1)
let vacr2 = v(vdd) - v(xdut.xvtp.g5)
echo "ac_point $&vac $&vacr1 $&vacr2"
ac dec 20 1 100meg
let transfer = v(vref) / v(vdd)
wrdata supply_transfer.txt transfer
destroy all

* ------------------------------------------------------------------------------
* One operating point per degree
* ------------------------------------------------------------------------------
* Solved afresh from the nodesets at each temperature, as in the tc bench.
* A point outside the operating window voids the whole run.
set live = 1
let t = -40
while t <= 125
  set temperature = "$&t"
  alterparam tnode = $temperature
  reset
  option temp = $temperature
  op
  let vr = v(vref)
  let vr1 = v(vdd) - v(xdut.xptat.src1)
  let vr2 = v(vdd) - v(xdut.xvtp.g5)
  if vr < 0.704
    set live = 0
  end
  if vr > 0.896
    set live = 0
  end
  if vr1 < 0.020
    set live = 0
  end
  if vr2 < 0.5
    set live = 0
  end
  echo "whole $temperature $&vr"
  destroy
  let t = t + 1
end

if $live = 0
  echo "no figure: a loop is outside its operating window"
end
.endc
.end
