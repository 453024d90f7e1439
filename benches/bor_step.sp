bor_step: brown-out response to a supply step, VREF kick and quiescent current
* ==============================================================================
* bor_step.sp    response, VREF kick and current against a bare core
* ==============================================================================

.param search   = 0
.param code      = 16
* The run starts from the operating point, the code on the pins and bor_n
* released; the supply holds {vdd} for {released} first.
.param released  = 60u
.param step_low  = 2.6
.param step_time = 1u
.param step_crossing = 2.6

* ------------------------------------------------------------------------------
* Supply step after release
* ------------------------------------------------------------------------------
vsup    supply 0 dc {vdd} pwl (0 {vdd}  {released} {vdd}  {released + step_time} {step_low})
vlow    low    0 dc {step_crossing}
vsearch search 0 dc {search}
vfrom   from   0 dc {released}
vend    end    0 dc {released + 100u}
.include benches/fixture.spice
.include benches/comparator.spice
.include cells/bravtr.spice
.include benches/nodeset.spice
.include benches/nodeset_comparator.spice

* ------------------------------------------------------------------------------
* Bare core on the same supply
* ------------------------------------------------------------------------------
* Its own 0 V source reads its supply current. The trim pins are driven as
* the comparator's reference is, so the two cores differ only in their load.
vbare   vdd vdd_bare dc 0
rbare4  bit4 bare4 1k
rbare3  bit3 bare3 1k
rbare2  bit2 bare2 1k
rbare1  bit1 bare1 1k
rbare0  bit0 bare0 1k
xbare   vdd_bare 0 bare4 bare3 bare2 bare1 bare0 vref_bare bare_gate bare_cas bravtr
cbare   vref_bare 0 5p
.include benches/nodeset_bare.spice

.control
set num_threads=1
save vdd vref bor_n vref_bare vsup#branch vbare#branch low xbor.tap_rise xbor.b xdut.xptat.src1 xdut.xvtp.g5 xdut.vtap xdut.xsum.tap31
option method=gear

* ------------------------------------------------------------------------------
* Temperature for the nodesets
* ------------------------------------------------------------------------------
.include benches/bor_start.spice

let stop = @vend[dc]
set tend = "$&stop"
set grid = 0.5u
set finer = 0.2u
set steady = 1
.include benches/bor_run.spice
let t0 = @vfrom[dc]
let tb = t0 - 50e-6
let crossing = v(low)[0]
let margin = v(bor_n) - 0.5 * v(vdd)

* ------------------------------------------------------------------------------
* State before the step
* ------------------------------------------------------------------------------
let vbefore = -1
let vbare   = -1
let hbefore = -1
meas tran vbefore avg v(vref)      from=$&tb to=$&t0
meas tran vbare   avg v(vref_bare) from=$&tb to=$&t0
meas tran hbefore min margin       from=$&tb to=$&t0

* ------------------------------------------------------------------------------
* Quiescent current
* ------------------------------------------------------------------------------
* vsup carries both cores, so the comparator's own current is the total less
* twice the bare core's. vsup sources current, so it reads negative.
let itotal = 1
let ibare  = -1
meas tran itotal avg i(vsup)  from=$&tb to=$&t0
meas tran ibare  avg i(vbare) from=$&tb to=$&t0
let iq = (-itotal - 2 * ibare) * 1e6

* ------------------------------------------------------------------------------
* Response and kick
* ------------------------------------------------------------------------------
let tcross = -1
let tdrop  = -1
meas tran tcross when v(vdd)=$&crossing fall=1 from=$&t0
meas tran tdrop  when margin=0 fall=1 from=$&t0
let kick = abs(v(vref) - v(vref_bare))
let kick_max = -1
let tstop = @vend[dc]
meas tran kick_max max kick from=$&tb to=$&tstop

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
set reason = "none"
let ok = 1
if vbefore lt 0.704
  set reason = "VREF $&vbefore V before the step"
  let ok = 0
end
if vbefore gt 0.896
  set reason = "VREF $&vbefore V before the step"
  let ok = 0
end
if ok eq 1
  if vbare lt 0.704
    set reason = "bare VREF $&vbare V before the step"
    let ok = 0
  end
end
if ok eq 1
  if vbare gt 0.896
    set reason = "bare VREF $&vbare V before the step"
    let ok = 0
  end
end
if ok eq 1
  if hbefore le 0
    set reason = "bor_n not high before the step"
    let ok = 0
  end
end
set why = "$reason"
let iq_ok = ok
if iq_ok eq 1
  if itotal ge 0
    set why = "no supply current before the step"
    let iq_ok = 0
  end
  if ibare le 0
    set why = "no current in the bare core before the step"
    let iq_ok = 0
  end
end
if iq_ok eq 1
  echo "iq_ua = $&iq"
else
  echo "no figure: $why"
end

set why = "$reason"
let kick_ok = ok
if kick_ok eq 1
  if kick_max lt 0
    set why = "no reading of either VREF through the step"
    let kick_ok = 0
  end
end
if kick_ok eq 1
  let kick_mv = 1000 * kick_max
  echo "kick_mv = $&kick_mv"
else
  echo "no figure: $why"
end

* bor_n falling before vdd reaches the crossing counts as no delay.
if ok eq 1
  if tcross le 0
    set reason = "vdd did not cross $&crossing V"
    let ok = 0
  end
end
if ok eq 1
  if tdrop le 0
    set reason = "bor_n did not fall after the step"
    let ok = 0
  end
end
if ok eq 1
  let delay = 1e6 * (tdrop - tcross)
  if delay lt 0
    let delay = 0
  end
  echo "response_us = $&delay"
else
  echo "no figure: $reason"
end
.endc
.end
