* ==============================================================================
* nodeset.spice    Starting guesses for the running state
* ==============================================================================
* Both loops are self-biased, and a DC solution that starts from zero often
* needs gmin stepping or lands in the dead state. These guesses only seed the
* solver; every bench still checks the state that it measures.
.nodeset v(xdut.xptat.pg)={vdd-0.98}  v(xdut.xptat.src1)={vdd-0.11}
.nodeset v(xdut.ptat_gate)=0.97       v(xdut.ptat_cas)=1.36
.nodeset v(xdut.xvtp.g5)={vdd-0.9}    v(xdut.xvtp.d5)={vdd-1.8}
.nodeset v(xdut.vtp_gate)=0.86        v(xdut.vtp_cas)=1.1
.nodeset v(xdut.xsum.sum)={vdd-1.26}  v(xdut.xsum.pcas)={vdd-1.73}
.nodeset v(xdut.xptat.pcp)={vdd-1.45}
.nodeset v(xdut.xptat.su)={vdd}       v(xdut.xvtp.su)={vdd}
