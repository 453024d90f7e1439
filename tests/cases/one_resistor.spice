* one long res_xhigh_po between a and b
.subckt one_resistor a b vss
xr1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=20
.ends one_resistor
