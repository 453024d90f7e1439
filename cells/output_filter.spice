* ==============================================================================
* output_filter.spice    RC filter from the trim tap to VREF
* ==============================================================================
.subckt output_filter vtap vref vss

* ------------------------------------------------------------------------------
* Rf, 4 x 50 kohm
* ------------------------------------------------------------------------------
XRF1  vtap      filter1   vss sky130_fd_pr__res_xhigh_po_0p69 l=15.8  $ narrow body, small area
XRF2  filter1   filter2   vss sky130_fd_pr__res_xhigh_po_0p69 l=15.8
XRF3  filter2   filter3   vss sky130_fd_pr__res_xhigh_po_0p69 l=15.8
XRF4  filter3   vref      vss sky130_fd_pr__res_xhigh_po_0p69 l=15.8

* ------------------------------------------------------------------------------
* Cf, 11 x 1.82 pF
* ------------------------------------------------------------------------------
* Each plate is 30 um by 30 um, the largest the kit generator accepts.
XCF1  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF5  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF6  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF7  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF8  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF9  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF10 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF11 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends output_filter
