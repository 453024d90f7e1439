* ==============================================================================
* bravtr.spice    Bravtr 0.80 V reference, top-level wiring
* ==============================================================================

.subckt bravtr vdd vss trim4 trim3 trim2 trim1 trim0 vref ptat_gate ptat_cas

xptat    vdd vss ptat_gate ptat_cas                    ptat_source
xvtp     vdd vss vtp_gate vtp_cas                      vtp_source
xsum     vdd vss ptat_gate ptat_cas vtp_gate vtp_cas
+        trim4 trim3 trim2 trim1 trim0 vtap            sum_mirror
xfilter  vtap vref vss                                 output_filter

.ends bravtr
