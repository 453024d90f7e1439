Sum mirror and output filter block bench
* ==============================================================================
* sum_mirror.sp    Block bench for sum_mirror and output_filter
* ==============================================================================
.include cells/sum_mirror.spice
.include cells/output_filter.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vsupply  supply 0    {vdd}
Rsupply  supply vdd  1

* ------------------------------------------------------------------------------
* PTAT loop stand-in, 3 units at 1.1 uA
* ------------------------------------------------------------------------------
Iptat    vdd       ptat_gate  dc 1.1u ac 1
XP1      ptat_x    ptat_gate  0       0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2      ptat_x    ptat_gate  0       0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP3      ptat_x    ptat_gate  0       0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1a     ptat_gate ptat_cas   ptat_x  0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2a     ptat_gate ptat_cas   ptat_x  0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
XP3a     ptat_gate ptat_cas   ptat_x  0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
Eptat    ptat_cas  ptat_shift ptat_gate 0 1
Vptat    ptat_shift 0         0.3

* ------------------------------------------------------------------------------
* VTP loop stand-in, 3 units at 0.9 uA
* ------------------------------------------------------------------------------
Ivtp     vdd       vtp_gate   0.9u
XV1      vtp_x     vtp_gate   0       0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=17 ad=2.32 as=2.32 pd=16.58 ps=16.58
XV2      vtp_x     vtp_gate   0       0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=17 ad=2.32 as=2.32 pd=16.58 ps=16.58
XV3      vtp_x     vtp_gate   0       0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=17 ad=2.32 as=2.32 pd=16.58 ps=16.58
XV1a     vtp_gate  vtp_cas    vtp_x   0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
XV2a     vtp_gate  vtp_cas    vtp_x   0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
XV3a     vtp_gate  vtp_cas    vtp_x   0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
Evtp     vtp_cas   vtp_shift  vtp_gate 0 1
Vvtp     vtp_shift 0          0.3

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
* The code is an analog level so that one dc sweep steps through all 32 codes.
Vcode    code      0    16
Bbit4    drive4    0    v = v(supply) * (floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
Bbit3    drive3    0    v = v(supply) * (floor(floor(v(code)+0.5)/8)  - 2*floor(floor(v(code)+0.5)/16))
Bbit2    drive2    0    v = v(supply) * (floor(floor(v(code)+0.5)/4)  - 2*floor(floor(v(code)+0.5)/8))
Bbit1    drive1    0    v = v(supply) * (floor(floor(v(code)+0.5)/2)  - 2*floor(floor(v(code)+0.5)/4))
Bbit0    drive0    0    v = v(supply) * (floor(v(code)+0.5)           - 2*floor(floor(v(code)+0.5)/2))
Rtrim4   drive4    trim4  1k
Rtrim3   drive3    trim3  1k
Rtrim2   drive2    trim2  1k
Rtrim1   drive1    trim1  1k
Rtrim0   drive0    trim0  1k

* ------------------------------------------------------------------------------
* Blocks and load
* ------------------------------------------------------------------------------
Xsum     vdd 0 ptat_gate ptat_cas vtp_gate vtp_cas trim4 trim3 trim2 trim1 trim0 vtap sum_mirror
Xfilter  vtap vref 0 output_filter
Cload    vref 0    5p
Itest    0    vref dc 0 ac 0

.control
set num_threads=1
set pfet = msky130_fd_pr__pfet_g5v0d10v5
set nfet = msky130_fd_pr__nfet_g5v0d10v5

* operating point at code 10000
op
let iout   = @m.xsum.xm12a.$pfet[id]
let ideal  = 1.1u/3 + 0.9u*2/3
let idd    = -i(vsupply) - 2.0u
let ready  = (iout > 0.7u) & (iout < 1.3u) & (v(vtap) > 0.6) & (v(vtap) < 1.0) & (abs(v(vref) - v(vtap)) < 1m)
if ready = 0
  echo "error: block not in its operating state"
  print iout v(vtap) v(vref) v(xsum.sum) v(xsum.pcas)
  quit 1
end
echo "i_r3_ua = $&{iout*1e6}"
echo "i_sum_ideal_ua = $&{ideal*1e6}"
echo "copy_error_pct = $&{(iout/ideal - 1)*100}"
echo "idd_block_ua = $&{idd*1e6}"
echo "vtap_10000 = $&v(vtap)"
echo "vref_10000 = $&v(vref)"
echo "pcas = $&v(xsum.pcas)"

* headroom, vds - vdsat
let worst = 10
foreach device xm9 xm9a xm10_1 xm10_2 xm10a1 xm10a2 xm13 xm13a
  let margin = abs(@m.xsum.$device.$nfet[vds]) - abs(@m.xsum.$device.$nfet[vdsat])
  echo "headroom_$device = $&margin"
  if margin < worst
    let worst = margin
  end
end
foreach device xm11 xm11a xm12 xm12a xm14
  let margin = abs(@m.xsum.$device.$pfet[vds]) - abs(@m.xsum.$device.$pfet[vdsat])
  echo "headroom_$device = $&margin"
  if margin < worst
    let worst = margin
  end
end
echo "headroom_min = $&worst"

* all 32 codes
dc vcode 0 31 1
let tap    = v(vtap)
let filter = v(vref)
let middle = (tap[15] + tap[16]) / 2
let step   = (tap[1,31] - tap[0,30]) / middle * 100
echo "vtap_00000 = $&tap[0]"
echo "vref_00000 = $&filter[0]"
echo "vtap_11111 = $&tap[31]"
echo "vref_11111 = $&filter[31]"
echo "reach_above_pct = $&{(tap[31]/tap[16] - 1)*100}"
echo "reach_below_pct = $&{(1 - tap[0]/tap[16])*100}"
echo "step_max_pct = $&{vecmax(step)}"
echo "step_min_pct = $&{vecmin(step)}"
let index = 0
while index < 32
  echo "vtap_code$&index = $&tap[$&index]"
  let index = index + 1
end

* temperature at code 10000
save v(vtap) @m.xsum.xm12a.$pfet[id]
dc temp -40 125 5
let drift = v(vtap)
let copy  = (@m.xsum.xm12a.$pfet[id] / ideal - 1) * 100
echo "vtap_temp_min = $&{vecmin(drift)}"
echo "vtap_temp_max = $&{vecmax(drift)}"
echo "copy_error_temp_min_pct = $&{vecmin(copy)}"
echo "copy_error_temp_max_pct = $&{vecmax(copy)}"

* filter corner, signal current into R3
save v(vref) v(vtap)
ac dec 50 10 1meg
let gain = mag(v(vref)) / mag(v(vref)[0])
meas ac f3db when gain = 0.70711
echo "filter_f3db_hz = $&f3db"

* total resistance seen from vref
alter iptat acmag = 0
alter itest acmag = 1
ac lin 1 0.1 0.1
let resistance = mag(v(vref))
echo "filter_r_total_mohm = $&{resistance/1e6}"
.endc
.end
