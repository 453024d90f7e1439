* two-device loop with the follower gate on d5
.subckt vtp_source vdd vss vtp_gate vtp_cas
xm5 d5 g5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=81 ps=81
xm6 vtp_gate d5 g5 g5 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=81 ps=81
.ends vtp_source
