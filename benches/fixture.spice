* ==============================================================================
* fixture.spice    Bravtr test fixture, supply, trim pins and load
* ==============================================================================
* The deck that includes this file defines the supply from node supply to 0
* (vsup, with a staircase source in series in the line bench) and the
* parameter code (0 to 31, 16 is untrimmed).

* ------------------------------------------------------------------------------
* Supply through 1 ohm
* ------------------------------------------------------------------------------
rsup    supply vdd 1

* ------------------------------------------------------------------------------
* Trim pins
* ------------------------------------------------------------------------------
* The trim bits follow vdd, as from a register on the same supply, so they
* ramp with it during start-up. Each pin is driven through 1 kohm.
vcode   code 0 dc {code}
btrim4  bit4 0 v = v(vdd) * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
btrim3  bit3 0 v = v(vdd) * (floor(v(code) /  8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
btrim2  bit2 0 v = v(vdd) * (floor(v(code) /  4 + 1e-3) - 2 * floor(v(code) /  8 + 1e-3))
btrim1  bit1 0 v = v(vdd) * (floor(v(code) /  2 + 1e-3) - 2 * floor(v(code) /  4 + 1e-3))
btrim0  bit0 0 v = v(vdd) * (floor(v(code)      + 1e-3) - 2 * floor(v(code) /  2 + 1e-3))
rtrim4  bit4 trim4 1k
rtrim3  bit3 trim3 1k
rtrim2  bit2 trim2 1k
rtrim1  bit1 trim1 1k
rtrim0  bit0 trim0 1k

* ------------------------------------------------------------------------------
* Reference and load
* ------------------------------------------------------------------------------
xdut    vdd 0 trim4 trim3 trim2 trim1 trim0 vref ptat_gate ptat_cas bravtr
cload   vref 0 5p
