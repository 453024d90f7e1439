* ==============================================================================
* vtp_source.spice    |VTP|-referenced self-biased current with start-up
* ==============================================================================
.subckt vtp_source vdd vss vtp_gate vtp_cas

* ------------------------------------------------------------------------------
* M5 and R2, I = VSG5 / R2
* ------------------------------------------------------------------------------
* M5 is wide so that VSG5 stays near |VTP| and gm5 R2 is large. Own n-well on
* its source.
XM5    d5        g5        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=240 l=2  nf=12 ad=34.8 as=41.76 pd=261.2 ps=290.3

* 20 units of 1p41, about 62 kohm each, 1.25 Mohm in all
XR2_1  vdd       r2_1      vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_2  r2_1      r2_2      vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_3  r2_2      r2_3      vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_4  r2_3      r2_4      vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_5  r2_4      r2_5      vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_6  r2_5      r2_6      vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_7  r2_6      r2_7      vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_8  r2_7      r2_8      vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_9  r2_8      r2_9      vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_10 r2_9      r2_10     vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_11 r2_10     r2_11     vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_12 r2_11     r2_12     vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_13 r2_12     r2_13     vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_14 r2_13     r2_14     vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_15 r2_14     r2_15     vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_16 r2_15     r2_16     vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_17 r2_16     r2_17     vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_18 r2_17     r2_18     vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_19 r2_18     r2_19     vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3
XR2_20 r2_19     g5        vss  sky130_fd_pr__res_xhigh_po_1p41 l=42.3

* ------------------------------------------------------------------------------
* Follower M6
* ------------------------------------------------------------------------------
* Own n-well tied to g5, so no body effect eats the headroom under M5. L=4,
* because M6 sees up to 3.7 V and the kit's ss model gives L=2 devices 0.3 uA of
* impact ionisation current there at -40 C.
XM6    vtp_gate  d5        g5        g5   sky130_fd_pr__pfet_g5v0d10v5 w=240 l=4  nf=12 ad=34.8 as=41.76 pd=261.2 ps=290.3

* ------------------------------------------------------------------------------
* NMOS mirror, 3 units each side
* ------------------------------------------------------------------------------
* Unit W8 L17 at about 0.25 uA, 0.1 V overdrive, 136 um2. M10 in the sum
* mirror is two of these units.
XM8_1  n8        vtp_gate  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=17       ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8_2  n8        vtp_gate  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=17       ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8_3  n8        vtp_gate  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=17       ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8a_1 vtp_gate  vtp_cas   n8        vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2        ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8a_2 vtp_gate  vtp_cas   n8        vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2        ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8a_3 vtp_gate  vtp_cas   n8        vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2        ad=2.32 as=2.32 pd=16.58 ps=16.58

XM7_1  n7        vtp_gate  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=17       ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7_2  n7        vtp_gate  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=17       ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7_3  n7        vtp_gate  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=17       ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7a_1 d5        vtp_cas   n7        vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2        ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7a_2 d5        vtp_cas   n7        vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2        ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7a_3 d5        vtp_cas   n7        vss  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2        ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* M5's drain is the dominant pole of the M5-M6 loop. The capacitor returns to
* vdd, so d5 follows the supply together with g5 and M6 sees little ripple.
XCC    d5        vdd            sky130_fd_pr__cap_mim_m3_1 w=30  l=30  $ 1.8 pF, 68 deg margin at tt

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
XMB    vtp_cas   g5        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=60  l=2  nf=3  ad=8.7  as=11.6  pd=65.7  ps=87.6  $ quarter of M5, about 0.2 uA
XMC    vtp_cas   vtp_cas   vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20       ad=0.29 as=0.29 pd=2.58  ps=2.58  $ weak diode, vtp_cas near 1.1 V
XMI2   vtp_cas   su        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4      ad=0.12 as=0.12 pd=1.42  ps=1.42  $ narrow, leaks under 0.1 pA when off

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* XMS copies M5's current and XMN a fraction of the mirror's. While the loop is
* dead both are off and XCS holds su low, so XMI1 and XMI2 feed the diode and
* the cascode gate. Once the loop runs XMS wins, su rises to vdd and the
* injectors are off.
XMS    su        g5        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=24  l=2        ad=6.96 as=6.96 pd=48.58 ps=48.58  $ M5 / 10, outdrives XMN once the loop runs
XMN    su        vtp_gate  vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20       ad=0.29 as=0.29 pd=2.58  ps=2.58  $ sinks 20 nA at tt, su 12 mV below vdd
XCS    su        vss            sky130_fd_pr__cap_mim_m3_1 w=10  l=10  $ 0.2 pF, holds su low through the ramp
XMI1   vtp_gate  su        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4      ad=0.12 as=0.12 pd=1.42  ps=1.42  $ narrow, leaks under 0.1 pA when off

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
CW1    g5        vss  30f
CW2    d5        vss  20f
CW3    vtp_gate  vss  40f
CW4    vtp_cas   vss  30f

.ends vtp_source
