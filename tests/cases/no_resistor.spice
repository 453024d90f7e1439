* no res_xhigh_po at all
.subckt no_resistor a b vss
xm1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends no_resistor
