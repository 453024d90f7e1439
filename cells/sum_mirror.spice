* ==============================================================================
* sum_mirror.spice    Summing cascode mirror, R3 ladder and trim tree
* ==============================================================================
.subckt sum_mirror vdd vss ptat_gate ptat_cas vtp_gate vtp_cas trim4 trim3 trim2 trim1 trim0 vtap

* ------------------------------------------------------------------------------
* PTAT copy, a = 1/2
* ------------------------------------------------------------------------------
XM9    ptat_x    ptat_gate vss       vss sky130_fd_pr__nfet_g5v0d10v5 w=6  l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one loop unit
XM9a   xs        ptat_cas  ptat_x    vss sky130_fd_pr__nfet_g5v0d10v5 w=6  l=2  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one cascode unit

* ------------------------------------------------------------------------------
* VTP copy, b = 2/3
* ------------------------------------------------------------------------------
XM10_1 vtp_x     vtp_gate  vss       vss sky130_fd_pr__nfet_g5v0d10v5 w=8  l=17 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ loop unit
XM10_2 vtp_x     vtp_gate  vss       vss sky130_fd_pr__nfet_g5v0d10v5 w=8  l=17 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ loop unit
XM10a1 xs        vtp_cas   vtp_x     vss sky130_fd_pr__nfet_g5v0d10v5 w=8  l=2  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XM10a2 xs        vtp_cas   vtp_x     vss sky130_fd_pr__nfet_g5v0d10v5 w=8  l=2  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit

* ------------------------------------------------------------------------------
* High-voltage cascode
* ------------------------------------------------------------------------------
* XM17 shares the drop from sum to the copies with their cascodes, about 2 V
* each at 5.5 V, so that no NMOS in the summing branch adds impact-ionisation
* current to the sum. Its gate hvb is the 0.6 vdd tap of the hvc divider,
* filtered by XCH1, so xs stays still against vss above about 30 kHz and its
* capacitance carries no ripple current into the summing diode.
XM17   sum       hvb       xs        vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2  nf=2 ad=5.8  as=11.6 pd=43.16 ps=86.32 $ wide, VGS near VT
XCH1   hvb       vss           sky130_fd_pr__cap_mim_m3_1   w=30 l=30 $ 1.8 pF, 33 kHz with the divider

* ------------------------------------------------------------------------------
* Summing PMOS mirror
* ------------------------------------------------------------------------------
* XCS1 to XCS3 hold the summing gate to vdd above about 300 kHz, where the
* diode alone no longer follows the supply. Both mirror halves share the gate,
* so fast edges do not rectify between them.
XCS1   sum       vdd           sky130_fd_pr__cap_mim_m3_1   w=30 l=30 $ 3 x 1.8 pF
XCS2   sum       vdd           sky130_fd_pr__cap_mim_m3_1   w=30 l=30
XCS3   sum       vdd           sky130_fd_pr__cap_mim_m3_1   w=30 l=30
XM11   diode_x   sum       vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 256 um2 for matching
XM11a  casc_x    pcas      diode_x   vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4  nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ L=4, the L=2 bin gives 0.3 uA isub at ss, -40 C
XM11b  sum       pcas2     casc_x    vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8  nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches M12b
XM12   out_x     sum       vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches M11
XM12a  out_y     pcas      out_x     vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4  nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches M11a
* XM12b and XM12c share the drop from out_y to the ladder, up to 4 V at 5.5 V,
* so that M12a sees what M11a sees and neither cascode sees more than about
* 2 V. Their substrate current leaves by the drain into R3, and at 4 V across
* one device it was 0.18 % of the output current at ss, -40 C.
XM12b  out_z     pcas2     out_y     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8  nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches M11b
XM12c  tap31     hvc       out_z     out_z sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8  nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ own well, no body effect at 3.0 V

* hvc sits at 0.3 vdd: low enough at 3.0 V to keep XM12b saturated, high
* enough at 5.5 V to split the drop evenly. hvb, the gate of XM17, is the 0.6
* vdd tap. 10 x 1.1 Mohm, 0.33 uA at 3.6 V.
XRD1   vdd       hvc_1     vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRD2   hvc_1     hvc_2     vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRD3   hvc_2     hvc_3     vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRD4   hvc_3     hvb       vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRD5   hvb       hvc_5     vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRD6   hvc_5     hvc_6     vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRD7   hvc_6     hvc       vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRD8   hvc       hvc_8     vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRD9   hvc_8     hvc_9     vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRD10  hvc_9     vss       vss sky130_fd_pr__res_xhigh_po_0p35 l=150

* ------------------------------------------------------------------------------
* PMOS cascode bias
* ------------------------------------------------------------------------------
XM13   bias_x    ptat_gate vss       vss sky130_fd_pr__nfet_g5v0d10v5 w=9  l=20 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1.5 PTAT units, about 0.75 uA
XM13a  pcas2     ptat_cas  bias_x    vss sky130_fd_pr__nfet_g5v0d10v5 w=9  l=2  nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1.5 cascode units
XM14   pcas      pcas      vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 w=2  l=20 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ weak diode, about 0.4 V VSD on M11
XRC    pcas      pcas2     vss sky130_fd_pr__res_xhigh_po_0p35 l=60  $ about 0.4 Mohm, leaves M11a and M12a near 0.2 V VSD

* ------------------------------------------------------------------------------
* Quiet gate level
* ------------------------------------------------------------------------------
* The switch gates are driven from quiet, not vdd, because gates held at vdd
* couple the supply ripple into the tap. The gates draw no DC current, so
* quiet sits at vdd. Two RC stages filter it: alone, the first left the worst
* ripple rejection near 3 to 10 kHz, where the gate coupling still carried
* the ripple into the tap.
XRQ1   vdd       quiet_1   vss sky130_fd_pr__res_xhigh_po_0p35 l=150 $ first stage, 4 x 1.1 Mohm
XRQ2   quiet_1   quiet_2   vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRQ3   quiet_2   quiet_3   vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRQ4   quiet_3   quiet_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XCQ1   quiet_mid vss           sky130_fd_pr__cap_mim_m3_1   w=30 l=30 $ 2 x 1.8 pF, 16 us with RQ1 to RQ4, pole near 10 kHz
XCQ2   quiet_mid vss           sky130_fd_pr__cap_mim_m3_1   w=30 l=30
XRQ5   quiet_mid quiet_5   vss sky130_fd_pr__res_xhigh_po_0p35 l=150 $ second stage, 8 x 1.1 Mohm
XRQ6   quiet_5   quiet_6   vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRQ7   quiet_6   quiet_7   vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRQ8   quiet_7   quiet_8   vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRQ9   quiet_8   quiet_9   vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRQ10  quiet_9   quiet_10  vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRQ11  quiet_10  quiet_11  vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XRQ12  quiet_11  quiet     vss sky130_fd_pr__res_xhigh_po_0p35 l=150
XCQ3   quiet     vss           sky130_fd_pr__cap_mim_m3_1   w=30 l=30 $ 2 x 1.8 pF, 32 us with RQ5 to RQ12; the two stages give poles near 3 and 17 kHz
XCQ4   quiet     vss           sky130_fd_pr__cap_mim_m3_1   w=30 l=30

* ------------------------------------------------------------------------------
* Trim bit buffers
* ------------------------------------------------------------------------------
* Both polarities of each bit come from inverters on quiet, so no switch gate
* sits on a pin. The PMOS bodies share one n-well on quiet. Minimum-size
* logic, since the gates they drive carry no DC current.
XI4p   trim4_bar trim4     quiet     quiet sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4n   trim4_bar trim4     vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4p   trim4_buf trim4_bar quiet     quiet sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4n   trim4_buf trim4_bar vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3p   trim3_bar trim3     quiet     quiet sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3n   trim3_bar trim3     vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3p   trim3_buf trim3_bar quiet     quiet sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3n   trim3_buf trim3_bar vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2p   trim2_bar trim2     quiet     quiet sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n   trim2_bar trim2     vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2p   trim2_buf trim2_bar quiet     quiet sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2n   trim2_buf trim2_bar vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1p   trim1_bar trim1     quiet     quiet sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1n   trim1_bar trim1     vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1p   trim1_buf trim1_bar quiet     quiet sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1n   trim1_buf trim1_bar vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0p   trim0_bar trim0     quiet     quiet sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0n   trim0_bar trim0     vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB0p   trim0_buf trim0_bar quiet     quiet sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB0n   trim0_buf trim0_bar vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- generated by trim_ladder.py, do not edit by hand ----
* ------------------------------------------------------------------------------
* R3 ladder, Rbase plus 31 units
* ------------------------------------------------------------------------------
* Rbase in segments of the unit width, tap0 at its top
XRB1   tap0     base1    vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB2   base1    base2    vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB3   base2    base3    vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB4   base3    base4    vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB5   base4    base5    vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB6   base5    base6    vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB7   base6    base7    vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB8   base7    base8    vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB9   base8    base9    vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB10  base9    base10   vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB11  base10   base11   vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB12  base11   base12   vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB13  base12   base13   vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB14  base13   base14   vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB15  base14   base15   vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21
XRB16  base15   vss      vss sky130_fd_pr__res_xhigh_po_5p73 l=123.21

* trim units, tap k sits k units above tap0
XRU1   tap1     tap0     vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU2   tap2     tap1     vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU3   tap3     tap2     vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU4   tap4     tap3     vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU5   tap5     tap4     vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU6   tap6     tap5     vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU7   tap7     tap6     vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU8   tap8     tap7     vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU9   tap9     tap8     vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU10  tap10    tap9     vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU11  tap11    tap10    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU12  tap12    tap11    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU13  tap13    tap12    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU14  tap14    tap13    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU15  tap15    tap14    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU16  tap16    tap15    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU17  tap17    tap16    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU18  tap18    tap17    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU19  tap19    tap18    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU20  tap20    tap19    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU21  tap21    tap20    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU22  tap22    tap21    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU23  tap23    tap22    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU24  tap24    tap23    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU25  tap25    tap24    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU26  tap26    tap25    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU27  tap27    tap26    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU28  tap28    tap27    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU29  tap29    tap28    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU30  tap30    tap29    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53
XRU31  tap31    tap30    vss sky130_fd_pr__res_xhigh_po_5p73 l=17.53

* ------------------------------------------------------------------------------
* Tap tree, trim0 at the first level
* ------------------------------------------------------------------------------
* minimum switches, since their gate area couples quiet into the tap
* level 1, trim0
XS1_0     level1_0   trim0_bar  tap0       vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_1     level1_0   trim0_buf  tap1       vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_2     level1_1   trim0_bar  tap2       vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_3     level1_1   trim0_buf  tap3       vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_4     level1_2   trim0_bar  tap4       vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_5     level1_2   trim0_buf  tap5       vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_6     level1_3   trim0_bar  tap6       vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_7     level1_3   trim0_buf  tap7       vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_8     level1_4   trim0_bar  tap8       vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_9     level1_4   trim0_buf  tap9       vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_10    level1_5   trim0_bar  tap10      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_11    level1_5   trim0_buf  tap11      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_12    level1_6   trim0_bar  tap12      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_13    level1_6   trim0_buf  tap13      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_14    level1_7   trim0_bar  tap14      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_15    level1_7   trim0_buf  tap15      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_16    level1_8   trim0_bar  tap16      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_17    level1_8   trim0_buf  tap17      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_18    level1_9   trim0_bar  tap18      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_19    level1_9   trim0_buf  tap19      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_20    level1_10  trim0_bar  tap20      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_21    level1_10  trim0_buf  tap21      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_22    level1_11  trim0_bar  tap22      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_23    level1_11  trim0_buf  tap23      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_24    level1_12  trim0_bar  tap24      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_25    level1_12  trim0_buf  tap25      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_26    level1_13  trim0_bar  tap26      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_27    level1_13  trim0_buf  tap27      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_28    level1_14  trim0_bar  tap28      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_29    level1_14  trim0_buf  tap29      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_30    level1_15  trim0_bar  tap30      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_31    level1_15  trim0_buf  tap31      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level 2, trim1
XS2_0     level2_0   trim1_bar  level1_0   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_1     level2_0   trim1_buf  level1_1   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_2     level2_1   trim1_bar  level1_2   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_3     level2_1   trim1_buf  level1_3   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_4     level2_2   trim1_bar  level1_4   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_5     level2_2   trim1_buf  level1_5   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_6     level2_3   trim1_bar  level1_6   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_7     level2_3   trim1_buf  level1_7   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_8     level2_4   trim1_bar  level1_8   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_9     level2_4   trim1_buf  level1_9   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_10    level2_5   trim1_bar  level1_10  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_11    level2_5   trim1_buf  level1_11  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_12    level2_6   trim1_bar  level1_12  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_13    level2_6   trim1_buf  level1_13  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_14    level2_7   trim1_bar  level1_14  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_15    level2_7   trim1_buf  level1_15  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level 3, trim2
XS3_0     level3_0   trim2_bar  level2_0   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_1     level3_0   trim2_buf  level2_1   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_2     level3_1   trim2_bar  level2_2   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_3     level3_1   trim2_buf  level2_3   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_4     level3_2   trim2_bar  level2_4   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_5     level3_2   trim2_buf  level2_5   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_6     level3_3   trim2_bar  level2_6   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_7     level3_3   trim2_buf  level2_7   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level 4, trim3
XS4_0     level4_0   trim3_bar  level3_0   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_1     level4_0   trim3_buf  level3_1   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_2     level4_1   trim3_bar  level3_2   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_3     level4_1   trim3_buf  level3_3   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level 5, trim4
XS5_0     vtap       trim4_bar  level4_0   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5_1     vtap       trim4_buf  level4_1   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- end of generated section ----

.ends sum_mirror
