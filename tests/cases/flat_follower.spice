* extracted core in one subcircuit: M6 in two fingers on xvtp_d5, a MIM on it
.subckt bravtr vdd vss trim4 trim3 trim2 trim1 trim0 vref
X0 xvtp_d5 xvtp_g5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=2
X1 vtp_gate xvtp_d5 xvtp_g5 xvtp_g5 sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=4
X2 xvtp_g5 xvtp_d5 vtp_gate xvtp_g5 sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=4
X3 xvtp_d5 vdd sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends bravtr
