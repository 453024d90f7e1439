* ==============================================================================
* model_blocks.spice    Current sources and summing mirror, no filter
* ==============================================================================
* The blocks that feed the model, wired as in bravtr with the output filter
* left off, so that vtap is the open-circuit voltage at the selected tap.
.subckt model_blocks vdd vss trim4 trim3 trim2 trim1 trim0 vtap ptat_gate ptat_cas
xptat    vdd vss ptat_gate ptat_cas                    ptat_source
xvtp     vdd vss vtp_gate vtp_cas                      vtp_source
xsum     vdd vss ptat_gate ptat_cas vtp_gate vtp_cas
+        trim4 trim3 trim2 trim1 trim0 vtap            sum_mirror
.ends model_blocks
