* a res_xhigh_po line whose length is not a number
.subckt garbled a b vss
xr1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=twenty
.ends garbled
