* ==============================================================================
* fixture.spice    Bravtr test fixture, supply, trim pins and load
* ==============================================================================
* The deck that includes this file defines the supply from node supply to 0
* (vsup, with a staircase source in series in the line bench) and the
* parameter code (0 to 31, 16 is untrimmed).

.include supply_trim.spice

* ------------------------------------------------------------------------------
* Reference and load
* ------------------------------------------------------------------------------
xdut    vdd 0 trim4 trim3 trim2 trim1 trim0 vref ptat_gate ptat_cas bravtr
cload   vref 0 5p
