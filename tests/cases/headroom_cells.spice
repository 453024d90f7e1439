* two cells, one of them outside the reference
.subckt vtp_source vdd vss vtp_gate vtp_cas
XM5    d5 g5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=2 nf=12
XM8_1  n8 vtp_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=17
XM8a_1 vtp_gate vtp_cas n8 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XMS    su g5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2
XMC    vtp_cas vtp_cas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20
XR2_1  vdd g5 vss sky130_fd_pr__res_xhigh_po_1p41 l=42.3
.ends vtp_source
.subckt other a b
XM1 a b a a sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends other
