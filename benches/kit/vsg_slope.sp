vsg_slope: M5 VSG in the loop configuration and PTAT pair slope factor
* ==============================================================================
* vsg_slope.sp    kit bench for the VTP and PTAT weights
* ==============================================================================

.param w5   = 240
.param l5   = 2
.param nf5  = 12
.param r2   = 1.25e6
.param wu   = 64
.param lu   = 2
.param nfu  = 4
.param iu   = 1u

* ------------------------------------------------------------------------------
* M5 in the loop, I = VSG5 / R2
* ------------------------------------------------------------------------------
* The B source copies the loop's rule I5 = VSG5 / R2 without its mirror, so
* the slope includes the 1 / (1 - 1 / (gm5 R2)) enhancement of the real loop.
vsup  vdd 0 {vdd}
xm5   g5 g5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w5} l={l5} nf={nf5}
+     ad={w5*0.29} as={w5*0.29} pd={2*w5+2*nf5*0.29} ps={2*w5+2*nf5*0.29}
* The floor of 0.6 V removes the loop's zero-current solution. It never acts
* at the operating point, where VSG5 is above 0.8 V at every corner.
bloop g5 0 i = max(v(vdd, g5), 0.6) / {r2}

* same device at a fixed 1 uA
xm5f  g5f g5f vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w5} l={l5} nf={nf5}
+     ad={w5*0.29} as={w5*0.29} pd={2*w5+2*nf5*0.29} ps={2*w5+2*nf5*0.29}
ifix  g5f 0 1u

* ------------------------------------------------------------------------------
* PTAT unit at 1 uA and at 1/8 uA
* ------------------------------------------------------------------------------
xmu1  gu1 gu1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wu} l={lu} nf={nfu}
+     ad={wu*0.29} as={wu*0.29} pd={2*wu+2*nfu*0.29} ps={2*wu+2*nfu*0.29}
iu1   gu1 0 {iu}
xmu8  gu8 gu8 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wu} l={lu} nf={nfu}
+     ad={wu*0.29} as={wu*0.29} pd={2*wu+2*nfu*0.29} ps={2*wu+2*nfu*0.29}
iu8   gu8 0 {iu/8}

.control
set num_threads=1
let r2 = 1.25e6
save vdd g5 g5f gu1 gu8
dc temp -40 125 5

let vsg5  = v(vdd) - v(g5)
let vsgf  = v(vdd) - v(g5f)
let dptat = v(gu8) - v(gu1)

meas dc vsg5_cold  find vsg5  at=-40
meas dc vsg5_room  find vsg5  at=27
meas dc vsg5_hot   find vsg5  at=125
meas dc vsgf_cold  find vsgf  at=-40
meas dc vsgf_hot   find vsgf  at=125
meas dc dptat_cold find dptat at=-40
meas dc dptat_room find dptat at=27
meas dc dptat_hot  find dptat at=125

* slopes over the full range
let slope_loop  = (vsg5_hot - vsg5_cold) / 165
let slope_fixed = (vsgf_hot - vsgf_cold) / 165
let slope_ptat  = (dptat_hot - dptat_cold) / 165

* PTAT share of VREF for a zero temperature coefficient at 27 C
let rel_vtp  = -slope_loop / vsg5_room
let rel_ptat = slope_ptat / dptat_room
let share    = rel_vtp / (rel_vtp + rel_ptat)

let i5_room     = vsg5_room / r2 * 1e6
let slope_loop_mv  = slope_loop * 1000
let slope_fixed_mv = slope_fixed * 1000
let dptat_room_mv  = dptat_room * 1000
let slope_ptat_uv  = slope_ptat * 1e6
let ptat_ratio     = dptat_hot / dptat_cold
let n_room         = dptat_room / (8.617333e-5 * 300.15 * ln(8))
echo "vsg5_room_v           = $&vsg5_room"
echo "i5_room_ua            = $&i5_room"
echo "vsg5_slope_loop_mv_c  = $&slope_loop_mv"
echo "vsg5_slope_fixed_mv_c = $&slope_fixed_mv"
echo "dptat_room_mv         = $&dptat_room_mv"
echo "ptat_slope_uv_c       = $&slope_ptat_uv"
echo "ptat_ratio_hot_cold   = $&ptat_ratio"
echo "n_room                = $&n_room"
echo "ptat_share            = $&share"
.endc
.end
