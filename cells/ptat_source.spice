* ==============================================================================
* ptat_source.spice    PTAT current source with start-up
* ==============================================================================
.subckt ptat_source vdd vss ptat_gate ptat_cas

* ------------------------------------------------------------------------------
* PMOS pair
* ------------------------------------------------------------------------------
* M1 sits in its own n-well tied to src1, so R1 adds no body effect.
XM2    pg        pg        vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_1  ptat_gate pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_2  ptat_gate pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_3  ptat_gate pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_4  ptat_gate pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_5  ptat_gate pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_6  ptat_gate pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_7  ptat_gate pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_8  ptat_gate pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* ------------------------------------------------------------------------------
* R1
* ------------------------------------------------------------------------------
* Seven units of 1p41, l=10 (14.8 kohm each), 103.7 kohm in all. Change the
* count or l here to tune the PTAT current.
XR1_1  vdd       r1_1      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10
XR1_2  r1_1      r1_2      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10
XR1_3  r1_2      r1_3      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10
XR1_4  r1_3      r1_4      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10
XR1_5  r1_4      r1_5      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10
XR1_6  r1_5      r1_6      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10
XR1_7  r1_6      src1      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10

* ------------------------------------------------------------------------------
* NMOS cascode mirror
* ------------------------------------------------------------------------------
XM3a_1 ptat_gate ptat_cas  n3        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XM3a_2 ptat_gate ptat_cas  n3        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XM3a_3 ptat_gate ptat_cas  n3        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XM3_1  n3        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58
XM3_2  n3        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58
XM3_3  n3        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58

XM4a_1 pg        ptat_cas  n4        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XM4a_2 pg        ptat_cas  n4        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XM4a_3 pg        ptat_cas  n4        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XM4_1  n4        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58
XM4_2  n4        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58
XM4_3  n4        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
XMB    ptat_cas  pg        vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=32  l=2  nf=2 ad=4.64 as=9.28  pd=32.58 ps=65.16
XMC1   ptat_cas  ptat_cas  cas_mid   vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XMC2   cas_mid   ptat_cas  vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w={wc2} l={lc2} ad=1.74 as=1.74  pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
XMS    su_gate   pg        vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=8   l=2       ad=2.32 as=2.32  pd=16.58 ps=16.58
XML    su_gate   vss       vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=10  l=1       ad=2.90 as=2.90  pd=20.58 ps=20.58
XCS    su_gate   vss                           sky130_fd_pr__cap_mim_m3_1   w=10  l=10
XMI1   ptat_gate su_gate   vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10     ad=0.12 as=0.12  pd=1.42  ps=1.42
XMI2   ptat_cas  su_gate   vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10     ad=0.12 as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CW1    ptat_gate vss 20f
CW2    ptat_cas  vss 20f
CW3    pg        vss 10f

.ends ptat_source
