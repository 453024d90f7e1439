* ==============================================================================
* ptat_source.spice    PTAT current source with start-up
* ==============================================================================
.subckt ptat_source vdd vss ptat_gate ptat_cas

* ------------------------------------------------------------------------------
* PMOS pair
* ------------------------------------------------------------------------------
* Unit W64 L2, 128 um2, in weak inversion at 1 uA. M2 is one unit and M1 eight
* (K = 8). M1 sits in its own n-well tied to src1, so R1 adds no body effect.
XM2    p2        pg        vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_1  p1        pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_2  p1        pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_3  p1        pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_4  p1        pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_5  p1        pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_6  p1        pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_7  p1        pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM1_8  p1        pg        src1      src1      sky130_fd_pr__pfet_g5v0d10v5 w=64  l=2  nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* ------------------------------------------------------------------------------
* PMOS cascodes
* ------------------------------------------------------------------------------
* Both drains of the pair sit one VSG above pcp, so M1 and M2 see the same
* VSD at every supply. Without them DIBL in M1 moves the PTAT current by
* about 5 %/V. L=4, because at L=2 the kit's ss model gives 0.3 uA of impact
* ionisation current at -40 C and 4 V.
XM2c   pg        pcp       p2        p2        sky130_fd_pr__pfet_g5v0d10v5 w=32  l=4       ad=9.28 as=9.28  pd=64.58 ps=64.58
XM1c   ptat_gate pcp       p1        p1        sky130_fd_pr__pfet_g5v0d10v5 w=32  l=4       ad=9.28 as=9.28  pd=64.58 ps=64.58

* pcp sits one weak-PMOS VSG below vdd, about 0.4 V below the pair's drains
XMP    pcp       pcp       vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=2   l=10      ad=0.58 as=0.58  pd=4.58  ps=4.58
XMDa   pcp       ptat_cas  nd        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XMD    nd        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* R1
* ------------------------------------------------------------------------------
* Seven units of 1p41, l=10.8 (about 16 kohm each), 112 kohm in all. The
* length sets the PTAT share and was trimmed for the temperature coefficient.
XR1_1  vdd       r1_1      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10.8
XR1_2  r1_1      r1_2      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10.8
XR1_3  r1_2      r1_3      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10.8
XR1_4  r1_3      r1_4      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10.8
XR1_5  r1_4      r1_5      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10.8
XR1_6  r1_5      r1_6      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10.8
XR1_7  r1_6      src1      vss       sky130_fd_pr__res_xhigh_po_1p41 l=10.8

* ------------------------------------------------------------------------------
* NMOS cascode mirror
* ------------------------------------------------------------------------------
* Unit W6 L20 at 0.5 uA, 120 um2, two on each side. M9 in the sum mirror is
* one of these units, so a = 1/2.
XM3a_1 ptat_gate ptat_cas  n3        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XM3a_2 ptat_gate ptat_cas  n3        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XM3_1  n3        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58
XM3_2  n3        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58

XM4a_1 x4        ptat_cas  n4        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
XM4a_2 x4        ptat_cas  n4        vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=2       ad=1.74 as=1.74  pd=12.58 ps=12.58
* XM4b drops about 1 V, so M4a never sees more than about 3 V at 5.5 V and its
* impact-ionisation current stays out of M2.
XM4b   pg        pg        x4        vss       sky130_fd_pr__nfet_g5v0d10v5 w=12  l=2       ad=3.48 as=3.48  pd=24.58 ps=24.58
XM4_1  n4        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58
XM4_2  n4        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=6   l=20      ad=1.74 as=1.74  pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
XMB    ptat_cas  pg        vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=32  l=2  nf=2 ad=4.64 as=9.28  pd=32.58 ps=65.16  $ half a unit, 0.5 uA
XMC    ptat_cas  ptat_cas  vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20      ad=0.29 as=0.29  pd=2.58  ps=2.58   $ weak diode, ptat_cas near 1.33 V
XMI2   ptat_cas  su        vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4     ad=0.12 as=0.12  pd=1.42  ps=1.42   $ narrow, leaks under 0.1 pA when off

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* XMS copies M2's current and XMN a fraction of the mirror's. While the loop is
* dead both are off and XCS holds su low, so XMI1 and XMI2 feed the diode and
* the cascode gate. Once the loop runs XMS wins, su rises to vdd and the
* injectors are off.
XMS    su        pg        vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=8   l=2        ad=2.32 as=2.32  pd=16.58 ps=16.58  $ M2 / 8, outdrives XMN once the loop runs
XMN    su        ptat_gate vss       vss       sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20       ad=0.15 as=0.15  pd=1.58  ps=1.58   $ sinks 35 nA at tt, su 12 mV below vdd
XCS    su        vss                           sky130_fd_pr__cap_mim_m3_1   w=10  l=10                                      $ 0.2 pF, holds su low through the ramp
XMI1   ptat_gate su        vdd       vdd       sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4     ad=0.12 as=0.12  pd=1.42  ps=1.42   $ narrow, leaks under 0.1 pA when off

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CW1    ptat_gate vss 20f
CW2    ptat_cas  vss 20f
CW3    pg        vss 10f

.ends ptat_source
