* ==============================================================================
* comparator.spice    Brown-out comparator on the bench reference
* ==============================================================================
* Included after fixture.spice by the transient and AC benches of the
* reference. It attaches brownout to vref and the PTAT bias exactly as
* bravtr_bor wires it, so that the probes inside the core keep their names.
xbor    vdd 0 vref ptat_gate ptat_cas bor_n brownout
cbor    bor_n 0 0.1p
.include benches/nodeset_comparator.spice
