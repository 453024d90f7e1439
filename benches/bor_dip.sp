bor_dip: edges of bor_n for a 1 us supply dip and for square ripple at 3.0 V
* ==============================================================================
* bor_dip.sp    bor_n edges for a short dip and for square ripple
* ==============================================================================

.param code        = 16
.param search      = 1
* The run starts from the operating point, the code on the pins and bor_n
* released; the supply holds {vdd} for {released} first.
.param released    = 60u
.param dip_low     = 2.6
.param dip_width   = 1u
.param dip_edge    = 100n
.param ripple_mean = 3.0
.param ripple_freq = 1meg
.param ripple_pp   = 0.2
.param ripple_edge = 10n

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* The dip holds dip_low for dip_width between its edges. 100 us later the
* supply moves to the ripple's mean, and the ripple starts 20 us after that.
.param dip_end      = {released + 2 * dip_edge + dip_width}
.param move_end     = {dip_end + 110u}
.param ripple_start = {move_end + 20u}
vsup    ramp 0 dc {vdd} pwl (0 {vdd}  {released} {vdd}  {released + dip_edge} {dip_low}
+                   {dip_end - dip_edge} {dip_low}  {dip_end} {vdd}
+                   {dip_end + 100u} {vdd}  {move_end} {ripple_mean})
vsquare supply ramp pwl (0                                     0
+                        {ripple_edge / 2}                     {ripple_pp / 2}
+                        {0.5 / ripple_freq - ripple_edge / 2} {ripple_pp / 2}
+                        {0.5 / ripple_freq + ripple_edge / 2} {-ripple_pp / 2}
+                        {1 / ripple_freq - ripple_edge / 2}   {-ripple_pp / 2}
+                        {1 / ripple_freq}                     0) r=0 td={ripple_start}
vlevel  level  0 dc {ripple_pp}
vstart  start  0 dc {ripple_start}
vend    end    0 dc {ripple_start + 100u}
vsearch search 0 dc {search}
vfrom   from   0 dc {released}
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice
.include benches/nodeset.spice
.include benches/nodeset_comparator.spice

.control
set num_threads=1
save vdd vref bor_n level xbor.tap_rise xbor.b xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
option method=gear

* ------------------------------------------------------------------------------
* Trim code from the untrimmed VREF
* ------------------------------------------------------------------------------
.include benches/bor_start.spice

* ------------------------------------------------------------------------------
* Dip and ripple from the operating point
* ------------------------------------------------------------------------------
let stop = @vend[dc]
set tend = "$&stop"
set grid = 0.1u
set finer = 0.05u
set steady = 1
.include benches/bor_run.spice
let t0 = @vfrom[dc]
let tb = t0 - 20e-6
let tstart = @vstart[dc]
let tend = @vend[dc]
let margin = v(bor_n) - 0.5 * v(vdd)

let vbefore = -1
let hbefore = -1
let vdd_pp  = -1
meas tran vbefore avg v(vref) from=$&tb to=$&t0
meas tran hbefore min margin  from=$&tb to=$&t0
meas tran vdd_pp  pp  v(vdd)  from=$&tstart to=$&tend
let amplitude = v(level)[0]

* edges of bor_n from the dip to the end, as changes of side of vdd/2
let above = margin gt 0
let count = length(above)
let change = above[1, count - 1] - above[0, count - 2]
let after = time gt t0
let counted = abs(change) * after[1, count - 1]
let edges = floor(mean(counted) * length(counted) + 0.5)

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
let ok = 1
if @vsearch[dc] = 1
  if $searched = 0
    set reason = "no untrimmed VREF at code 16"
    let ok = 0
  end
end
if ok eq 1
  if vbefore lt 0.704
    set reason = "VREF $&vbefore V before the dip"
    let ok = 0
  end
end
if ok eq 1
  if vbefore gt 0.896
    set reason = "VREF $&vbefore V before the dip"
    let ok = 0
  end
end
if ok eq 1
  if hbefore le 0
    set reason = "bor_n not high before the dip"
    let ok = 0
  end
end

* A missing ripple source would pass too easily.
if ok eq 1
  if vdd_pp lt 0.9 * amplitude
    set reason = "only $&vdd_pp V of ripple on vdd"
    let ok = 0
  end
end

if ok eq 1
  echo "edges = $&edges"
else
  echo "no figure: $reason"
end
.endc
.end
