model_supply: supply transfer to the open trim tap
* ==============================================================================
* model_supply.sp    supply to tap transfer for the model's pole set
* ==============================================================================

.param code = 16
vsup    vdd 0 dc {vdd} ac 1
xdut    vdd 0 vdd 0 0 0 0 vtap model_blocks
.include benches/model_blocks.spice
.include benches/nodeset.spice

.control
set num_threads=1
option reltol=1e-5
op
let tcircuit = @r.xdut.xptat.xr1_1.x0.rend1[temp]
alterparam tnode = $&tcircuit
reset
destroy all
op
let tap = v(vtap)
echo "supply_op $&tap"
ac dec 20 1 100meg
wrdata supply_transfer.txt v(vtap)
.endc
.end
