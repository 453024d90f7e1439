* ==============================================================================
* brownout.spice    Brown-out comparator fed from VREF
* ==============================================================================
.subckt brownout vdd vss vref ptat_gate ptat_cas bor_n

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* 203 equal units of 50 kohm, 10.3 Mohm in all. tap_rise is 56 units up
* (8/29, 0.80 / 2.90) and tap_fall 58 units up (2/7, 0.80 / 2.80), so both
* ratios are exact. W 0.69 gives 2400 um2 of body, a ratio sigma near 0.15 %
* where W 0.35 would give 0.3 %.
*
* The bodies sit on vss. Their capacitance then filters the taps with the
* chain's own resistance, where bodies on vdd would carry supply edges
* straight into the taps and past the deglitch.
XRD1   div1      vss       vss sky130_fd_pr__res_xhigh_po_0p69 l=16 $ unit, 50 kohm
XRD2   div2      div1      vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD3   div3      div2      vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD4   div4      div3      vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD5   div5      div4      vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD6   div6      div5      vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD7   div7      div6      vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD8   div8      div7      vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD9   div9      div8      vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD10  div10     div9      vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD11  div11     div10     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD12  div12     div11     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD13  div13     div12     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD14  div14     div13     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD15  div15     div14     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD16  div16     div15     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD17  div17     div16     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD18  div18     div17     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD19  div19     div18     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD20  div20     div19     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD21  div21     div20     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD22  div22     div21     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD23  div23     div22     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD24  div24     div23     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD25  div25     div24     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD26  div26     div25     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD27  div27     div26     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD28  div28     div27     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD29  div29     div28     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD30  div30     div29     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD31  div31     div30     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD32  div32     div31     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD33  div33     div32     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD34  div34     div33     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD35  div35     div34     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD36  div36     div35     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD37  div37     div36     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD38  div38     div37     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD39  div39     div38     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD40  div40     div39     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD41  div41     div40     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD42  div42     div41     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD43  div43     div42     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD44  div44     div43     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD45  div45     div44     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD46  div46     div45     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD47  div47     div46     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD48  div48     div47     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD49  div49     div48     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD50  div50     div49     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD51  div51     div50     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD52  div52     div51     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD53  div53     div52     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD54  div54     div53     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD55  div55     div54     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD56  tap_rise  div55     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD57  div57     tap_rise  vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD58  tap_fall  div57     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD59  div59     tap_fall  vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD60  div60     div59     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD61  div61     div60     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD62  div62     div61     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD63  div63     div62     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD64  div64     div63     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD65  div65     div64     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD66  div66     div65     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD67  div67     div66     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD68  div68     div67     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD69  div69     div68     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD70  div70     div69     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD71  div71     div70     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD72  div72     div71     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD73  div73     div72     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD74  div74     div73     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD75  div75     div74     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD76  div76     div75     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD77  div77     div76     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD78  div78     div77     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD79  div79     div78     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD80  div80     div79     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD81  div81     div80     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD82  div82     div81     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD83  div83     div82     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD84  div84     div83     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD85  div85     div84     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD86  div86     div85     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD87  div87     div86     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD88  div88     div87     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD89  div89     div88     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD90  div90     div89     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD91  div91     div90     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD92  div92     div91     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD93  div93     div92     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD94  div94     div93     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD95  div95     div94     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD96  div96     div95     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD97  div97     div96     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD98  div98     div97     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD99  div99     div98     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD100 div100    div99     vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD101 div101    div100    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD102 div102    div101    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD103 div103    div102    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD104 div104    div103    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD105 div105    div104    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD106 div106    div105    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD107 div107    div106    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD108 div108    div107    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD109 div109    div108    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD110 div110    div109    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD111 div111    div110    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD112 div112    div111    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD113 div113    div112    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD114 div114    div113    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD115 div115    div114    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD116 div116    div115    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD117 div117    div116    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD118 div118    div117    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD119 div119    div118    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD120 div120    div119    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD121 div121    div120    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD122 div122    div121    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD123 div123    div122    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD124 div124    div123    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD125 div125    div124    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD126 div126    div125    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD127 div127    div126    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD128 div128    div127    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD129 div129    div128    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD130 div130    div129    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD131 div131    div130    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD132 div132    div131    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD133 div133    div132    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD134 div134    div133    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD135 div135    div134    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD136 div136    div135    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD137 div137    div136    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD138 div138    div137    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD139 div139    div138    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD140 div140    div139    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD141 div141    div140    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD142 div142    div141    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD143 div143    div142    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD144 div144    div143    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD145 div145    div144    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD146 div146    div145    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD147 div147    div146    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD148 div148    div147    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD149 div149    div148    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD150 div150    div149    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD151 div151    div150    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD152 div152    div151    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD153 div153    div152    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD154 div154    div153    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD155 div155    div154    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD156 div156    div155    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD157 div157    div156    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD158 div158    div157    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD159 div159    div158    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD160 div160    div159    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD161 div161    div160    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD162 div162    div161    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD163 div163    div162    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD164 div164    div163    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD165 div165    div164    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD166 div166    div165    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD167 div167    div166    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD168 div168    div167    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD169 div169    div168    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD170 div170    div169    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD171 div171    div170    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD172 div172    div171    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD173 div173    div172    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD174 div174    div173    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD175 div175    div174    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD176 div176    div175    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD177 div177    div176    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD178 div178    div177    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD179 div179    div178    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD180 div180    div179    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD181 div181    div180    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD182 div182    div181    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD183 div183    div182    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD184 div184    div183    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD185 div185    div184    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD186 div186    div185    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD187 div187    div186    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD188 div188    div187    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD189 div189    div188    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD190 div190    div189    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD191 div191    div190    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD192 div192    div191    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD193 div193    div192    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD194 div194    div193    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD195 div195    div194    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD196 div196    div195    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD197 div197    div196    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD198 div198    div197    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD199 div199    div198    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD200 div200    div199    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD201 div201    div200    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD202 div202    div201    vss sky130_fd_pr__res_xhigh_po_0p69 l=16
XRD203 vdd       div202    vss sky130_fd_pr__res_xhigh_po_0p69 l=16

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
XMHP   bor       bor_n     vdd       vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ local inverse of bor_n, logic
XMHN   bor       bor_n     vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ logic
XMSF   inp       bor_n     tap_fall  vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1    ad=0.29  as=0.29  pd=2.58   ps=2.58   $ tap_fall while bor_n is high, carries only leakage
XMSR   inp       bor       tap_rise  vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1    ad=0.29  as=0.29  pd=2.58   ps=2.58   $ tap_rise while bor_n is low, carries only leakage

* ------------------------------------------------------------------------------
* Deglitch
* ------------------------------------------------------------------------------
XCD    inp       vss           sky130_fd_pr__cap_mim_m3_1   w=31  l=31 $ 1.9 pF, 4 us with the 2.1 Mohm tap

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMBC   pbias     ptat_cas  nb1       vss   sky130_fd_pr__nfet_g5v0d10v5 w=6    l=2    ad=1.74  as=1.74  pd=12.58  ps=12.58  $ cascode unit
XMB1   nb1       ptat_gate nb2       vss   sky130_fd_pr__nfet_g5v0d10v5 w=6    l=20   ad=1.74  as=1.74  pd=12.58  ps=12.58  $ four loop units in series,
XMB2   nb2       ptat_gate nb3       vss   sky130_fd_pr__nfet_g5v0d10v5 w=6    l=20   ad=1.74  as=1.74  pd=12.58  ps=12.58  $ a quarter of 0.5 uA
XMB3   nb3       ptat_gate nb4       vss   sky130_fd_pr__nfet_g5v0d10v5 w=6    l=20   ad=1.74  as=1.74  pd=12.58  ps=12.58
XMB4   nb4       ptat_gate vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=6    l=20   ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPB   pbias     pbias     vdd       vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ mirror unit, 0.125 uA

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Both input devices sit in one n-well tied to tail, so no well
* capacitance couples vdd into vref and the pair has no body effect.
*
* XMCO holds d1 near 1.3 V while the pair is fully steered to XMIN. Without
* it d1 and tail rise to vdd and XMIN's gate couples about 60 fF of vdd into
* vref. XMCD keeps the two sides equal, so the clamp adds no offset.
XMT1   tail      pbias     vdd       vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ two units,
XMT2   tail      pbias     vdd       vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 0.25 uA tail
XMIP   mirror    inp       tail      tail  sky130_fd_pr__pfet_g5v0d10v5 w=16   l=6    ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 96 um2 for offset, weak inversion
XMIN   d1        vref      tail      tail  sky130_fd_pr__pfet_g5v0d10v5 w=16   l=6    ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 96 um2 for offset, weak inversion
XMLD   mirror    mirror    vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ long, so little gm
XMLO   d1        mirror    vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ long, so little gm
XMCD   mirror    mirror    vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ clamp, a tenth of XMLD
XMCO   d1        d1        vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20   ad=0.122 as=0.122 pd=1.42   ps=1.42   $ clamp, matches XMCD

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
XMG    o2        d1        vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=5    ad=0.15  as=0.15  pd=1.58   ps=1.58   $ XMLO / 2, small to keep d1 fast
XMGL1  gain_x    pbias     vdd       vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ two units in series,
XMGL2  o2        pbias     gain_x    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=10   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 0.0625 uA

* ------------------------------------------------------------------------------
* Bias detector
* ------------------------------------------------------------------------------
* With the loops dead every current in the comparator is leakage and o2
* has no defined level, so dead is pulled up by 30 Mohm and holds good low.
* A running loop pulls dead down, at a cost of 0.12 uA at 3.6 V.
XRP1   vdd       dead1     vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ narrowest body, 1.47 Mohm a unit
XRP2   dead1     dead2     vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP3   dead2     dead3     vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP4   dead3     dead4     vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP5   dead4     dead5     vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP6   dead5     dead6     vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP7   dead6     dead7     vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP8   dead7     dead8     vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP9   dead8     dead9     vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP10  dead9     dead10    vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP11  dead10    dead11    vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP12  dead11    dead12    vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP13  dead12    dead13    vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP14  dead13    dead14    vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP15  dead14    dead15    vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP16  dead15    dead16    vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP17  dead16    dead17    vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP18  dead17    dead18    vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP19  dead18    dead19    vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XRP20  dead19    dead      vss sky130_fd_pr__res_xhigh_po_0p35 l=200
XMDD   dead      ptat_gate vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=6    l=20   ad=1.74  as=1.74  pd=12.58  ps=12.58  $ one loop unit, 0.38 uA at -40 C

* ------------------------------------------------------------------------------
* Bias gate
* ------------------------------------------------------------------------------
XMNP1  nor_x     o2        vdd       vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ NOR of o2 and dead,
XMNP2  good      dead      nor_x     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ two in series, so twice the NMOS
XMNN1  good      o2        vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ logic
XMNN2  good      dead      vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ logic

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
XMO1P  good_b    good      vdd       vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ logic
XMO1N  good_b    good      vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ logic
XMO2P  bor_n     good_b    vdd       vdd   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 0.1 pF in a few ns
XMO2N  bor_n     good_b    vss       vss   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ half the PMOS

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* Until the block is drawn. Links inside the resistor chains are short and
* covered by the resistor model's own body capacitance.
CW_tap_fall tap_fall  vss 5f
CW_tap_rise tap_rise  vss 5f
CW_inp      inp       vss 20f
CW_bor      bor       vss 5f
CW_pbias    pbias     vss 20f
CW_nb1      nb1       vss 2f
CW_nb2      nb2       vss 2f
CW_nb3      nb3       vss 2f
CW_nb4      nb4       vss 2f
CW_tail     tail      vss 5f
CW_mirror   mirror    vss 5f
CW_d1       d1        vss 5f
CW_o2       o2        vss 5f
CW_gain_x   gain_x    vss 2f
CW_dead     dead      vss 5f
CW_nor_x    nor_x     vss 2f
CW_good     good      vss 5f
CW_good_b   good_b    vss 5f

.ends brownout
