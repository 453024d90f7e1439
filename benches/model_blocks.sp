model_blocks: block currents, mirror weights and ladder over temperature
* ==============================================================================
* model_blocks.sp    block runs that feed the model
* ==============================================================================

.param code = 16
vsup    vdd 0 dc {vdd}
itap    0 vtap dc 0
xdut    vdd 0 vdd 0 0 0 0 vtap ptat_gate ptat_cas model_blocks
.include benches/model_blocks.spice
.include benches/nodeset.spice

.control
set num_threads=1
option reltol=1e-5

* ------------------------------------------------------------------------------
* Currents and tap voltages against temperature
* ------------------------------------------------------------------------------
* One operating point per temperature, seeded by the nodesets at that
* temperature. Each line: temperature, I(R1), V(R1), I(R2), VSG5, I(M9),
* I(M10), I(M11), current into the ladder, tap0, tap31 and vtap.
set retries = 0
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  alterparam tnode = $t
  reset
  option temp = $t
  op

  * A false solution of the poly resistor model (VSG5 far outside 0.3 to
  * 2 V) is solved once more from the nodesets of a point 10 C warmer.
  let vsg = v(vdd) - v(xdut.xvtp.g5)
  if vsg < 0.3 or vsg > 2
    let count = $retries + 1
    set retries = "$&count"
    let shifted = $t + 10
    set warmer = "$&shifted"
    destroy
    alterparam tnode = $warmer
    reset
    op
  end

  let ir1 = @r.xdut.xptat.xr1_1.x0.rend1[i]
  let vr1 = v(vdd) - v(xdut.xptat.src1)
  let ir2 = @r.xdut.xvtp.xr2_1.x0.rend1[i]
  let vsg = v(vdd) - v(xdut.xvtp.g5)
  let im9 = @m.xdut.xsum.xm9.msky130_fd_pr__nfet_g5v0d10v5[id]
  let im10 = @m.xdut.xsum.xm10_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xsum.xm10_2.msky130_fd_pr__nfet_g5v0d10v5[id]
  let im11 = @m.xdut.xsum.xm11.msky130_fd_pr__pfet_g5v0d10v5[id]
  let iout = @r.xdut.xsum.xrb16.x0.rend1[i]
  let tap0 = v(xdut.xsum.tap0)
  let tap31 = v(xdut.xsum.tap31)
  let tap = v(vtap)
  echo "block $t $&ir1 $&vr1 $&ir2 $&vsg $&im9 $&im10 $&im11 $&iout $&tap0 $&tap31 $&tap"
  destroy
end

* ------------------------------------------------------------------------------
* Tap resistance at 27 C
* ------------------------------------------------------------------------------
* 10 nA drawn out of the tap gives its Thevenin resistance, tree included.
alterparam tnode = 27
reset
option temp = 27
op
let tap = v(vtap)
set unloaded = "$&tap"
alter itap dc = -10n
op
let loaded = v(vtap)
echo "tap $unloaded $&loaded 10e-9"
alter itap dc = 0

* ------------------------------------------------------------------------------
* Supply ends at 27 C
* ------------------------------------------------------------------------------
* reset returns the circuit to the corner's temperature, so it is set after
foreach s 3.0 5.5
  alterparam vdd = $s
  reset
  option temp = 27
  op
  let tap = v(vtap)
  let vsg = v(vdd) - v(xdut.xvtp.g5)
  let vr1 = v(vdd) - v(xdut.xptat.src1)
  echo "supply $s $&tap $&vsg $&vr1"
  destroy
end
echo "retries $retries"
.endc
.end
