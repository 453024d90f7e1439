* ==============================================================================
* comparator.spice    Brown-out comparator on the bench reference
* ==============================================================================
* Included after fixture.spice by every transient and AC bench: the
* reference's, where the block is its load, and the brown-out block's own.
* It attaches brownout to vref and the PTAT bias exactly as bravtr_bor wires
* it, rather than instantiating bravtr_bor, so that signoff maps the core's
* inner nets, its nodesets among them, onto the extracted core; a test
* checks that the two wirings agree. A deck that solves an operating point
* includes nodeset_comparator.spice as well; a power-up deck with uic must
* not, since ngspice takes nodesets as initial values there.
xbor    vdd 0 vref ptat_gate ptat_cas bor_n brownout
cbor    bor_n 0 0.1p
