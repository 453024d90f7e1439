* ==============================================================================
* bor_fixture.spice    Brown-out fixture, supply, trim pins and loads
* ==============================================================================
* The deck that includes this file defines the supply from node supply to 0
* and the parameter code (0 to 31, 16 is untrimmed).

* ------------------------------------------------------------------------------
* Supply through 1 ohm
* ------------------------------------------------------------------------------
rsup    supply vdd 1

* ------------------------------------------------------------------------------
* Trim pins
* ------------------------------------------------------------------------------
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
* Reference with comparator, and loads
* ------------------------------------------------------------------------------
xdut    vdd 0 trim4 trim3 trim2 trim1 trim0 vref bor_n bravtr_bor
cload   vref 0 5p
cbor    bor_n 0 0.1p
