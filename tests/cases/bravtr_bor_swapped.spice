* Test case: bravtr_bor with the comparator's PTAT bias pins swapped, which
* the wiring test must tell from the benches' fixture.
.subckt bravtr_bor vdd vss trim4 trim3 trim2 trim1 trim0 vref bor_n
xcore vdd vss trim4 trim3 trim2 trim1 trim0 vref ptat_gate ptat_cas bravtr
xbor  vdd vss vref ptat_cas ptat_gate bor_n brownout
.ends bravtr_bor
