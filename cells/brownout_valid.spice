* ==============================================================================
* brownout_valid.spice    Reference-valid detector, power-up hold and output
* ==============================================================================
.subckt bor_valid vdd vss ptat_gate ptat_cas good bor_n

* ------------------------------------------------------------------------------
* Replica of the VTP stack
* ------------------------------------------------------------------------------
* Two PMOS diodes, a resistor and a cascoded NMOS sink, so the stack can carry
* its sink current only above about two VSG plus the resistor drop. The drop
* is a PTAT current in a res_xhigh_po. It rises towards fast_hot, where the
* VSGs fall, and so narrows the threshold's spread over the corners.
XP1    a         a         vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=12   l=12  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ M5 replica, W/L 1, 144 um2 for the mirror to XP3
XP2    b         b         a         a    sky130_fd_pr__pfet_g5v0d10v5 w=5    l=20  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ M6 replica in its own well, 100 um2
XRX_1  b         r1        vss  sky130_fd_pr__res_xhigh_po_0p35 l=105                                                  $ 5 x 0.6 Mohm, about 0.16 V at the trip, tt
XRX_2  r1        r2        vss  sky130_fd_pr__res_xhigh_po_0p35 l=105
XRX_3  r2        r3        vss  sky130_fd_pr__res_xhigh_po_0p35 l=105
XRX_4  r3        r4        vss  sky130_fd_pr__res_xhigh_po_0p35 l=105
XRX_5  r4        x         vss  sky130_fd_pr__res_xhigh_po_0p35 l=105
XNXa   x         ptat_cas  nx        vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=2   ad=0.44 as=0.44 pd=3.58  ps=3.58   $ cascode like M7a, adds its VDS as in the core
XNX_1  nx        ptat_gate nx1       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=20  ad=0.44 as=0.44 pd=3.58  ps=3.58   $ two pairs in series, 110 nA at tt
XNX_2  nx1       ptat_gate vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=20  ad=0.44 as=0.44 pd=3.58  ps=3.58
XNX_3  nx        ptat_gate nx2       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=20  ad=0.44 as=0.44 pd=3.58  ps=3.58
XNX_4  nx2       ptat_gate vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=20  ad=0.44 as=0.44 pd=3.58  ps=3.58

* ------------------------------------------------------------------------------
* Stack current against half of its sink
* ------------------------------------------------------------------------------
* z rises once the stack carries half of its sink's current. z has a soft knee
* above about 1.4 V while XP3 leaves saturation and snaps only below it.
XP3    p3        a         vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=12   l=12  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ copy of XP1, 1:1
XP3c   z         b         p3        p3   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58   $ cascode, small gate so z has little capacitance
XNZa   z         ptat_cas  nz        vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=2   ad=0.44 as=0.44 pd=3.58  ps=3.58   $ as XNXa
XNZ_1  nz        ptat_gate nz1       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=20  ad=0.44 as=0.44 pd=3.58  ps=3.58   $ one pair, 55 nA at tt
XNZ_2  nz1       ptat_gate vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=20  ad=0.44 as=0.44 pd=3.58  ps=3.58

* Switches at about 1 V, below z's knee, so the thresholds rising and falling
* stay close together.
XSP    zb        z         vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ weak, limits the current while z is mid-rail
XSN    zb        z         vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ strong, sets the low threshold

* ------------------------------------------------------------------------------
* Deglitch
* ------------------------------------------------------------------------------
* g is charged and discharged by bias currents only, so with the loops dead it
* stays low and valid reads low, whatever z does.
XGP1_1 gp        pb        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=20  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ two timer units, 36 nA up
XGP1_2 gp        pb        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=20  ad=0.58 as=0.58 pd=4.58  ps=4.58
XGP2   g         zb        gp        vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58   $ switch
XGN2   g         zb        gn        vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58   $ switch
XGN1   gn        ptat_gate vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20  ad=0.22 as=0.22 pd=2.08  ps=2.08   $ 55 nA down
XCG    g         vss            sky130_fd_pr__cap_mim_m3_1 w=11  l=11                                                  $ 0.24 pF, a 1 us dip to 1.8 V passes

XDP1   dp        g         vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58   $ Schmitt trigger, L=4 limits the
XDP2   gb        g         dp        vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58   $ current while g ramps
XDP3   vss       gb        dp        vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58
XDN1   dn        g         vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58
XDN2   gb        g         dn        vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58
XDN3   vdd       gb        dn        vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58
XVP    valid     gb        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ minimum inverter
XVN    valid     gb        vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Hold timer
* ------------------------------------------------------------------------------
* A PTAT current charges c from 0 V while valid is high and an inverter reads
* it. The inverter's threshold sits near vdd / 2 at every corner, where an
* NMOS threshold would add its own spread to that of the current and the MIM.
XNBa   pb        ptat_cas  nb        vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=2   ad=0.44 as=0.44 pd=3.58  ps=3.58   $ as XNXa
XNB_1  nb        ptat_gate nb1       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=20  ad=0.44 as=0.44 pd=3.58  ps=3.58   $ one pair, 55 nA at tt
XNB_2  nb1       ptat_gate vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5  l=20  ad=0.44 as=0.44 pd=3.58  ps=3.58
XPB_1  pb        pb        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=20  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ three units, 40 um2 each for
XPB_2  pb        pb        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=20  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matching
XPB_3  pb        pb        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=20  ad=0.58 as=0.58 pd=4.58  ps=4.58
XPT    c         pb        vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=20  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ one unit, 18 nA at tt
XCT_1  c         vss            sky130_fd_pr__cap_mim_m3_1 w=29  l=29                                                  $ 2.3 pF together, 215 us hold at tt
XCT_2  c         vss            sky130_fd_pr__cap_mim_m3_1 w=18  l=18
XNR    c         gb        vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ reset, empties c within 0.1 us

XTP    t         c         vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   ad=0.12 as=0.12 pd=1.68  ps=1.68   $ narrow and long, c crosses slowly
XTN    t         c         vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8   ad=0.12 as=0.12 pd=1.68  ps=1.68
XCU    t         vdd            sky130_fd_pr__cap_mim_m3_1 w=5   l=5                                                    $ 50 fF, t follows vdd up the ramp
XRP    ready     t         vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ minimum inverter
XRN    ready     t         vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* AND and output
* ------------------------------------------------------------------------------
* Skewed towards reset, so that near the logic's own threshold at low vdd any
* low input wins and bor_n stays low.
XAP1   nand      good      vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ strong pull-up
XAP2   nand      valid     vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XAP3   nand      ready     vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XAN1   nand      good      n1        vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ weak series stack
XAN2   n1        valid     n2        vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XAN3   n2        ready     vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XOP    bor_n     nand      vdd       vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ drives the 0.1 pF load
XON    bor_n     nand      vss       vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ twice the pull-up

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CW1    a         vss 3f
CW2    b         vss 3f
CW3    x         vss 3f
CW4    nx        vss 2f
CW5    nx1       vss 2f
CW6    nx2       vss 2f
CW7    p3        vss 2f
CW8    z         vss 3f
CW9    nz        vss 2f
CW10   nz1       vss 2f
CW11   zb        vss 3f
CW12   gp        vss 2f
CW13   gn        vss 2f
CW14   g         vss 3f
CW15   dp        vss 2f
CW16   dn        vss 2f
CW17   gb        vss 5f
CW18   valid     vss 20f
CW19   pb        vss 5f
CW20   nb        vss 2f
CW21   nb1       vss 2f
CW22   c         vss 3f
CW23   t         vss 3f
CW24   ready     vss 20f
CW25   nand      vss 3f
CW26   n1        vss 2f
CW27   n2        vss 2f

.ends bor_valid
