* ==============================================================================
* bor_start.spice    Temperature and trim code, inside a brown-out deck
* ==============================================================================
* Included in the .control section of a brown-out deck before its transient.
* The deck carries nodeset.spice and nodeset_comparator.spice, the source
* vsearch (search = 1 to trim) and a supply whose DC value is {vdd}.
* - The operating point at code 16 (untrimmed) gives the run's temperature,
*   which an instance reports only after an analysis, for the nodesets'
*   tnode; until then they are seeded for 27 C.
* - With search = 1, it gives VREF too, solved again with the seeds at the
*   run's temperature if the first solution is not the running state. VREF
*   is proportional to 111.9 plus the code in units of the R3 ladder, so it
*   gives the code nearest 0.800 V, which the deck's own run then carries
*   from its start.
* It leaves the vectors vref16 and best and the variable searched (1 once a
* code is set), and the circuit reset with tnode and the code.
* With the brown-out block attached the operating point takes more Newton
* steps from the nodesets than the default limit (design failures, note 35);
* ngspice's spice3 gmin stepping (gminsteps set) failed where its default
* dynamic and true gmin stepping reached the running state.
option itl1=1000
op
let vref16 = v(vref)
let tcircuit = @rsup[temp]
alterparam tnode = $&tcircuit
reset
set searched = 0
let best = -1
if @vsearch[dc] = 1
  if vref16 le 0.5
    option itl1=1000
    op
    let vref16 = v(vref)
  end
  if vref16 gt 0.5
    let best = floor(0.800 * 127.9 / vref16 - 111.9 + 0.5)
    if best lt 0
      let best = 0
    end
    if best gt 31
      let best = 31
    end
    alterparam code = $&best
    reset
    set searched = 1
  end
end
