* ==============================================================================
* bravtr_bor.spice    Bravtr reference with brown-out comparator
* ==============================================================================
.subckt bravtr_bor vdd vss trim4 trim3 trim2 trim1 trim0 vref bor_n
xcore vdd vss trim4 trim3 trim2 trim1 trim0 vref ptat_gate ptat_cas bravtr
xbor  vdd vss vref ptat_gate ptat_cas bor_n brownout
.ends bravtr_bor
