===============================
Bravtr design failures and fixes
===============================

Each entry is a failure met while building, with its cause and its fix.
Notes 1 to 14 were seen on the schematic in ngspice. From note 15 on, each
note says whether it was seen on the schematic or on the extracted core.

1. PTAT current moved with the supply
=====================================

Line regulation read 3.1 %/V at tt. The drain of M1 sat on the NMOS diode,
so its VSD followed vdd while M2's did not, and DIBL in the weak-inversion
pair moved the PTAT current by about 5 %/V. PMOS cascodes M1c and M2c, biased
from pcp, now hold both drains at the same voltage. The figure fell to
0.12 %/V.

2. Impact ionisation in the NMOS cascodes at 5.5 V
==================================================

VREF rose by 16 mV from 4.5 to 5.5 V. The cascodes of the copies M9a and
M10a, and M4a in the PTAT loop, saw about 4 V and their substrate current
reached 13 nA, 1.4 % of the sum. A longer channel did not help. XM17 in
sum_mirror (gate at hvb, about one VSG below vdd) and the diode XM4b in
ptat_source now take about 1 V each, and the rise fell to 2 mV.

3. PMOS substrate current in the L = 2 um bin at ss, -40 C
==========================================================

At slow_cold VREF rose from 0.84 to 1.00 V over the supply range. The kit's
ss model gives the g5v0d10v5 PMOS with L = 2 um about 0.3 uA of substrate
current at 4 V and -40 C (0.1 nA at tt), and the output cascode M12a passed
it into R3. M11a, M12a, M1c, M2c and the follower M6 now use L = 4 um, where
the same model gives about 5 nA.

4. DC sweeps landed on false solutions
======================================

DC sweeps of temperature and supply restart Newton at every point, fall back
on gmin stepping, and at some points land on a false solution of the
res_xhigh_po model (VREF near 2 V, or a loop at a negative voltage across R1).
The DC benches now solve one operating point per temperature, supply or
code, seeded by generated nodesets (``benches/nodeset.py``) that follow the
run's temperature and supply. With guesses that followed the temperature
only, the line bench still fell into gmin stepping at 3.0 V and onto a false
solution (R2 at -5.2 V) once in CI, so each guess is now also linear in
{vdd}, fitted to operating points at 3.0 and 5.5 V. In the last full run 15
of about 3700 operating points still needed gmin stepping, and all of them
reached the running state. The guards in each bench remain, and a bench prints no
figure when any point leaves the operating window.

5. False state in a transient
=============================

Some mismatch samples of the vref bench ended with VREF near 26 kV, or with a
dead loop and R1 at hundreds of volts, on the 0.5 us time grid and at 0.80 V
on a 0.2 us grid. In 300 samples at tt this happened in 10, and 2 of them
stopped with a timestep too small. Two effects of the kit's models combine.
During the supply ramp the drains of the long NMOS devices under the NMOS
cascodes (nd, n4, n7, bias_x, ptat_x, vtp_x and hv_x) float, and the 40/60
channel charge partition of the g5v0d10v5 model (xpart = 0) lifts them to
about 3 V above vdd in every run. When these nodes fall back, a Newton step
can put more than about 75 V (1p41 units) or 120 V (0p69 units) across a
res_xhigh_po body, where the kit's voltage coefficient makes the body
resistance negative, and that resistor then drives the run away.

HSPICE compatibility mode is not the cause. The body reads the same
resistance with and without it, and without it other samples ran away. With
the voltage coefficient removed, or with xpart = 1, the failing samples ran
clean on the 0.5 us grid and ended at the values of the 0.2 us repeat.
Neither model can be changed by the project.

Every transient bench (vref, startup, idd, ripple and psrr) repeats a run
once on a finer grid only when VREF, src1, g5, the tap or the ladder top
leaves the rails by more than 0.5 V at any time, holds the repeat to the
same test and to the operating window, and prints how many runs it
repeated. The cascode nodes above are left out of the test because the
charge partition lifts them in every run. Each run is stopped once one of
the tested nodes passes 6 V or -0.5 V, because runaways left to themselves
ended in a timestep too small, which voids the run. The tap and the ladder
top joined the test after a mismatch sample of the extracted core stopped
with the taps at -1.6 V while VREF was still inside the rails.

6. psrr passed with a dead VTP loop
===================================

With the start-up fault applied, psrr still printed 47 dB, because the
nodesets found the running state that the start-up never reached. psrr now
ramps vdd from 0 V first and only sweeps if the ramp reaches the operating
point that the AC sweep uses.

7. Uneven trim steps
====================

The largest step between adjacent codes read up to 0.87 % against the 0.8 %
limit, and the next one 0.70 %, at the corner whose nodesets were furthest
from the solution. Each code's VREF sat up to 0.65 mV below its own tap,
with 0.26 uA shown through an on switch at 0.65 mV, which no converged
solution allows. The nodesets on the ladder, the tap tree and the filter,
whose voltages follow the code, biased the solution of the other codes.
Narrower and longer tree switches (W 1 um, L 4 um) had been tried first and
changed nothing. ``benches/nodeset.py`` now leaves those nodes to the solver,
and every step reads 0.784 to 0.785 %.

8. Kit bench loop found its zero-current solution
=================================================

The kit bench closes M5's loop with a behavioural source, I = VSG5 / R2,
which also has a solution at zero current. At some temperatures of the sweep
VSG5 read 0 V and the slopes came out with the wrong sign. The source now
takes at least 0.6 V / R2, which removes the zero solution and never acts at
the operating point (VSG5 is above 0.8 V at every corner).

9. The idd bench crashed under the start-up fault
=================================================

With the start-up fault applied, the idd transient stopped at 10.5 us with a
time step too small at a tap switch, and a crash counts as no catch. On a
0.25 us grid the run completes and prints no figure, as it should, and the
nominal figure is unchanged (7.29 uA).

10. psrr refused code 00000, and once lost its own state
========================================================

At code 00000 VREF is 0.875 of its untrimmed value, below the 0.704 V
window, so psrr printed no figure for the review run at fast_hot. The window
now follows the code's tap ratio, as in the trim and tc benches. While the
start-up check was added, the state read from the ramp was kept in vectors,
which the reset dropped, and the comparison then let a dead reference
through. The state is now kept in plain variables, which survive the reset.

11. The headroom bench had no operating window
==============================================

The headroom bench printed its figure without checking the operating point,
so a dead reference could have given a margin. It now fails unless VREF is
0.704 to 0.896 V, R1 carries at least 20 mV and R2 at least 0.5 V. The
startup bench checked only VREF at 600 us, and now checks R1 and R2 there too.

12. Output cascode substrate current into R3
============================================

With one high-voltage PMOS cascode XM12b (W 32 um, L 8 um) between M12a and
the ladder, it took about 4 V at 5.5 V, and its substrate current, which
leaves by its drain into R3, was 1.03 nA at tt, 27 C and 1.45 nA at ss,
-40 C, 0.11 to 0.18 % of the output current, against 0.05 % in the plan.
L = 16 um halved it, so a single device would have needed L near 30 um.
XM12c was added in series, on its own well, with its gate at 0.3 vdd from a
10 x 1.1 Mohm divider, so that the two cascodes share the drop, about 2 V
each at 5.5 V. The substrate current then fell to about 1e-8 of the output
current at ss, -40 C (operating points at 5.5 V, code 11111, schematic), and
XM12b keeps 0.35 V at 3.0 V, slow_cold.

13. Trim steps uneven again, and gmin stepping in the trim bench
================================================================

With the switch gates on buffers, the largest step read 0.88 % and the
smallest 0.69 % at tt, because the buffer outputs trim0_buf to trim4_buf had
fitted nodesets of code 10000, which biased the other codes as in note 7.
Left out of the nodesets, every new code started with all switches off, fell
into gmin stepping, and the res_xhigh_po model reported an out-of-range
value, which voids the run. The buffer outputs now get nodesets at their
exact logic levels, written from the parameter code, and the trim bench sets
the code by parameter and reset. The steps read 0.7843 to 0.7848 % at tt.

14. Operating points that a transient leaves
============================================

The line bench was to solve each supply point twice. A DC sweep from point to
point gave steps of up to 0.5 mV at 20 mV spacing, and with 0.1 V steps fell
into gmin stepping at most points. An operating point started from the
neighbouring point's nodesets converged 0.35 mV above the one started from the
point's own nodesets, with no gmin stepping and at any tolerance, and a
transient started from it returned to the lower value within 200 us. At
slow_cold, -40 C, the point's own nodesets gave the state 0.27 mV off. The
line bench now holds each point for 300 us from its operating point and reads
it at the end, and compares it with a transient that climbs the supply in
0.1 V steps from 3.0 V. Both agree within 50 uV at every corner. The tc and
trim benches still read operating points; 0.27 mV over 165 C is about
2 ppm/C, and a common offset does not change the trim steps.

15. psrr started from the running state, and stopped on the extracted core
==========================================================================

On the extracted core the psrr ramp stopped at 1 ns with a timestep too
small. Two causes were found. The bench set reltol to 1e-5 before the ramp,
and the ramp ran with uic, under which the nodesets set the loop nodes to
their running values at t = 0, so the ramp never started from the dead state
that note 6 meant to test. The tight tolerance is now set only for the
operating point and the sweep, and the ramp starts from an operating point
with the supply's DC value at 0 V.

16. Operating point at 0 V supply in the vref bench
===================================================

In a 300-sample run of the vref bench on the extracted core at tt, the
transient's own operating point at t = 0, with the supply at 0 V, printed an
out-of-range error of the res_xhigh_po model in 4 samples, which voids the
run, and in one of them (sample 32) it settled in a state from which VREF
ended at 0.118 V with both loops running. The vref and ripple benches now
start their runs with every node at 0 V (uic), as startup and idd do; sample
32 then reads 0.811 V with no error.

17. Model with quadratic temperature terms
==========================================

The first cut of the model carried the PTAT pair's slope factor n, VSG5, the
weights and the mirror ratio as quadratics in temperature. At tt the model
was 0.34 % off the extracted core at 125 C, with a box coefficient of
81.8 ppm/C against the transistors' 100.6 ppm/C, close to the 0.5 % limit.
The pair runs in moderate inversion, so n falls from 2.05 at -40 C to 1.81 at
125 C along a curve that a quadratic misses by 0.45 % of n. With cubics the
model lies within 0.031 % of the transistors at tt (signoff sim, model bench,
extracted core). Both fits were first compared on the same block run at tt.

18. False operating point in a block run of the model fault
===========================================================

With R1 at half its length (the model fault), the block run at 95 C landed on
a false solution of the poly resistor model, with VSG5 at -4.9 V and 4.4 mA
in R2, and the bench stopped because that current left its 10 nA to 10 uA
window. The nodesets are fitted to the design's running state, which the
fault moves. A block point whose VSG5 lies outside 0.3 to 2 V is now solved
once more from the nodesets of a point 10 C warmer, and the bench prints how
many points it solved twice (block_retries). A block point, supply end or
supply-sweep point whose VSG5 still lies outside 0.3 to 2 V, or whose drop
across R1 lies outside 20 to 500 mV, stops the bench. With the fault the retried point
is in place and the model's box coefficient reads 734.5 ppm/C; the design
itself needed no retry at any corner.

19. Model's ripple transfer from the open tap of the schematic blocks
=====================================================================

The first cut of the model took its supply transfer from an AC run of the
schematic blocks with the tap open, and passed it through the model's own
filter. Against the psrr bench on the extracted core it gave up to 14 dB more
rejection at tt below 1 MHz, and 17 dB more at slow_cold (psrr at that
corner's own supply), because the layout's coupling capacitances are not in
the schematic blocks. The pole set is now fitted, with ten poles, to the AC
run of the whole extracted core from vdd to vref at the corner's temperature
and 3.6 V, filter included, which is the sweep that the psrr bench reads. The
fit lies within 0.027 dB rms of that sweep at tt. The block runs still set
every other parameter.

20. Model bench's 27 C runs at the corner's temperature
=======================================================

The tap resistance and the supply ends of the model's block run set the
temperature to 27 C before a reset, and the reset returned the circuit to the
corner's own temperature, so at slow_cold they ran at -40 C and at fast_hot at
125 C. The check that the tap resistance run agrees with the block run at
27 C within 1 mV found it at slow_cold (0.8232 V against 0.8146 V). The
temperature is now set after the reset, as in the tc bench. The two
parameters affected were the switch tree's resistance and the supply slope at
those corners; the model's VREF at 3.6 V and its temperature coefficient do
not depend on them.

21. M6's well on vdd let its substrate current past R2
======================================================

To take M6's n-well capacitance off g5, the well was first tied to vdd. On
the extracted core the rejection from DC to 1 kHz at fast_hot, code 11111,
fell from 48.6 to 44.8 dB (psrr bench). An operating point of the schematic at
fast_hot, 5.5 V, read 1.6 nA of impact-ionisation current in M6. With the well
on g5 that current returns through R2, so the mirror still sees exactly the R2
current, but with the well on vdd it bypassed R2 and entered the mirror. The
well went back on g5 and M6 was narrowed from W 240 um to W 64 um, which cut
the extracted capacitance from g5 to vss from 162 fF to 66 fF.

22. Resistor bodies on vss moved R1 and R2 with the supply
==========================================================

The kit's res_xhigh_po body depends on the voltage from its ends to its
substrate terminal. With the R1 and R2 units over p-substrate on vss, that
voltage followed vdd, and their values moved with the supply. The units now
lie in an n-well on vdd with their substrate terminal on vdd. On the extracted
core the line regulation at fast_hot, 125 C, fell from 0.119 to 0.056 %/V
(line bench), and the capacitance of R2's inner nodes to vss no longer loads
the nodes behind R2.

23. A filter in one gate of the summing mirror rectified fast ripple
====================================================================

A trial on an edited copy of the extracted netlist placed 2 Mohm and 2.5 pF
(ideal elements) between the summing gate and M12's gate only. It raised
the rejection above a few tens of kHz, but under 200 mV of square ripple with
10 ns edges VREF's mean moved by 0.55 % at slow_cold, against 0.10 % without
the filter. M11, the diode, still followed the edges while M12
saw their filtered mean, so the mirror's two halves no longer had the same
nonlinear response. With 5 Mohm and 5 pF the start-up also took 285 us to
1 % at slow_cold. The summing gate is instead held to vdd by 5.4 pF of MIM
capacitance that both halves share.

24. MIM bottom plate shorted to a top plate by a metal4 bar
===========================================================

The first bank of summing capacitors joined the top plates of two MIMs that
stood side by side with a metal4 bar across the gap between them. The kit's
generator places each cell's bottom-plate contact strip in metal4 on its
east side, so the bar tied the summing gate to vdd, which LVS reported. The
top plates are now joined along the columns and over the top of the bank only.

25. A narrower XMP moved the temperature coefficient
=====================================================

XMP was narrowed to W 0.5 um, which raised M1's VSD at slow_cold, 3.0 V, from
0.10 to 0.41 V (headroom run of the schematic). On the extracted core the
temperature coefficient at tt then read 79 ppm/C on ngspice's resistor, 128
with the kit's combined-library coefficient and 63 with the reference
library's (make check), so the two restored figures no longer sat on either
side of the design target of 75 ppm/C. Returning XMP alone to W 2 um
restored 96, 72 and 36 ppm/C (tc and tc_rtc benches at tt), so the centring
depends on M1's VSD, and XMP stays at W 2 um.

26. The sine ripple bench started before VREF had settled
=========================================================

With the quiet level in two stages the tap tree turns on later, and in a CI
run the ripple bench at slow_cold found VREF at 0.518 V when the sine started
at 100 us, so it printed no figure. The sine now starts at 300 us and is read
from 320 to 340 us. The extracted core then reads 64.1 to 65.0 dB at the
three corners, within 0.4 dB of the AC sweep at 1 MHz.

27. Stale nodesets led the line bench to a false state
======================================================

After XMP returned to W 2 um, benches/nodeset.spice still held pcp 0.3 V below
its new value. At tt, 125 C, the line bench's operating point at 5.0 V from
those nodesets settled with src1 0.86 V above vdd and VREF at 4.09 V, and
held there through its 300 us transient. The bench's second solution, carried
from 3.0 V, read 0.795 V, so the bench printed no figure, as it should. The
nodesets were rewritten with make nodeset, and the line bench then printed
0.030 %/V at that corner.


28. Operating points per trim code settled apart
================================================

The trim bench solved one operating point per code. After the nodesets were
rewritten (note 27) a CI run read the step from code 10100 to 10101 at
fast_hot as 0.835 %, above its 0.8 % limit, and the next step as 0.732 %. A
300 us transient from each operating point showed that codes 10100 and 10110
had landed 0.4 mV low, on loop states (0.15 % apart in the voltage across R1)
that the transient leaves within 200 us, while code 10101 had not. The tree
carries no DC current, so the bench now holds one state 300 us from its
operating point and reads every code from the voltage of its tap. It first
checks at codes 00000, 10000 and 11111 that VREF equals the selected tap
within 50 uV. The extracted core then reads 0.784 % for every step at the
three corners.

29. Layout slips caught by LVS
==============================

Three slips of this round were caught by LVS before any simulation. Narrowing
M6 moved the wire from XCC's top plate out from under the capacitor, which
split d5 in two; the wire now starts under XCC whatever M6's width. An edit
of layout/bravtr.tcl dropped the join that carries tap31 from ptat_piece to
out_piece, which split the ladder top from M12c's drain; the join was put
back. The schematic first had two MIMs on hvb where the layout has room for
one, which LVS reported as a capacitor of the wrong area; hvb now has one,
with its pole at about 33 kHz.



30. Short divider units reached a false state at the hysteresis switch
=======================================================================

Seen on the brown-out block as a schematic on the extracted core, in
bor_powerup at tt. The first divider had 203 units of res_xhigh_po_0p69,
16 um long. When bor_n rose at 248 us and the select pair changed taps, both
taps fell from 0.996 V to -0.77 V within 2 ns and stayed there, so the
comparator read a brown-out and bor_n fell again. The kit model scales the
body by 1.12 - 0.12 sqrt(1 + (1.3 V Efac)^2), with Efac about 1/l, which
turns negative near 120 V across such a unit, and the solver's iterations at
the switching edge reached that branch. The divider now has 29 units 122 um
long (about 750 V), the ninth cut at 2/7 of its length for the second tap.
bor_powerup then released at 247.9 us and stayed high, and the same runs were
faster.

31. The steered first stage coupled vdd into vref
=================================================

Seen on the comparator alone (AC, ideal bias and VREF). With the pair fully
steered to the VREF side, the other side's drain and the common source rose to
vdd, and the VREF-side gate then coupled about 57 fF of vdd into vref, above
the 30 fF budget. The same stage stayed in reset at 3.3 V at slow_cold. Two
matched weak diodes (XMCD, XMCO) now hold both first-stage drains near 1.3 V,
which left 23 to 25 fF in reset and 10 fF or less with the supply good.

32. The comparator read "supply good" during the supply ramp
============================================================

Seen in bor_powerup at tt on the first cut of the comparator, whose output
drove bor_n through a buffer. With the loops still dead every current in the
comparator was leakage, its output had no defined level, and bor_n rose at
6.4 us while VREF was 0.7 mV. The comparator's output now passes a NOR with
the net dead, which a 29 Mohm chain pulls to vdd until a copy of the PTAT
unit pulls it down, and bor_n also needs the reference-valid detector and the
hold, whose timing nodes move only on bias currents.

33. DC sweeps stalled with the comparator attached
==================================================

With the brown-out block attached to every bench, the tc bench took 971 s at
tt, because each of its 90 operating points fell into gmin stepping from the
block's nodes, which had no starting guesses. benches/nodeset.py now writes
guesses for the block's nodes too, into benches/nodeset_comparator.spice, and
the tc and line benches took 96 s together at tt. Note 35 gives what this
did not mend at the other corners.

34. The detector's release was read where its logic has no level
=================================================================

bor_valid first took the detector's first rise above vdd/2. At tt and
fast_hot that came at 0.85 V and 0.44 V of supply during the fast start of the
ramp, where no logic level is defined, and the row read 99.98 % against 2 %.
The bench now takes the last rise of valid, and needs valid high from there to
the end of the run; tt then read 0.096 % (at 2.368 V) and fast_hot 0.59 %
(at 2.118 V).

35. Operating points with the comparator attached failed at the corners
=======================================================================

Seen in a run of ``signoff run signoff/bravtr.toml`` with the block attached
to every bench and its nodes seeded. At slow_cold the trim, line, loop and
psrr benches printed no figure: their operating points fell through gmin and
source stepping into the dead state, or landed 0.77 mV apart from the point
carried from the line bench's neighbour. At fast_hot one tc run took 956 s
in 288 rounds of gmin stepping. Seeding only the block's chains and logic
levels mended the psrr and loop benches at slow_cold but slowed the tc bench
at tt again, and allowing 1000 Newton steps (itl1) with every node seeded
left a loop outside its operating window at some temperatures of the tc
bench at slow_cold and fast_hot. The reference's DC benches (tc, line, trim,
loop, model, tc_rtc, headroom) therefore run without the block, which loads
vref and the PTAT bias with gates only and so draws no DC current from
them. Its transient and AC benches (vref, idd, startup, line_step, ripple,
ripple_square, psrr, transfer) include benches/comparator.spice, which
attaches it, and the psrr bench solves its operating point with itl1 = 1000.
Set for every simulation, that option cost the tc bench its figure at
slow_cold in one CI run, so it is set in the psrr bench alone.
The item stands in signoff/pending.

36. The comparator cost the reference 3.6 dB of mid-band rejection
==================================================================

Seen on psrr_band_50 at slow_cold, code 11111, where VREF (0.918 V) lies
above the divided supply and the comparator sits in reset: the worst point
fell from 52.8 dB without the block to 49.2 dB with it, near 14 kHz. With the
block's vref pin fed through 1 Gohm and 1 uF from VREF the point read
51.2 dB, and with its ptat_gate pin fed the same way as well 52.8 dB, while
1 pF from ptat_gate to vss changed nothing. The detector's replica sinks sat
on ptat_gate and ran near triode, their drains following vdd, and in reset
the pair's common source follows the divided supply behind the vref-side
gate. The detector and the hold now sink their currents from nbias, a local
copy of the loop's gate, and the input devices are 48 um2 each instead of
96, which raises the offset sigma by about 1.4 times. The point then read
51.5 dB.

37. The divider fell into a false state again at fast_hot
=========================================================

Seen in the CI run with the 29-unit divider of note 30, in bor_ramp at
fast_hot: when bor_n rose at 139 us the taps fell to -0.52 V within one step
and stayed there, and the bench printed no figure because bor_n was not high
before its ramp. The select pair's gates switched in a few ns, from bor_n
itself and from a fast local inverter. Both gates are now driven through two
weak inverters (W 0.42 um, L 8 um) loaded by 50 fF, so the taps change over
in about 0.1 us. The same run, repeated with that change, released at
139 us, stayed high and read 2.788 V falling, 2.902 V rising and 113.4 mV of
hysteresis.

38. The false divider state came back through the weak select drive
===================================================================

The next CI run, with the select pair of note 37, read no figure from
bor_recover at fast_hot: at its first release (139.4 us) tap_fall fell to
-0.89 V while the select gate was still rising over its 0.1 us edge. The same
run on a 0.2 us grid, in place of 1 us, recovered and printed 1. Each
brown-out deck now checks tap_rise after its main run and repeats the run
once on a finer grid where the tap or the detector's resistor chain left the
rails, gives no figure if it leaves them again, as the reference's transient
benches do for R3, and prints repeated_runs. With that check
bor_recover at fast_hot repeated once and printed 1 (``signoff sim
signoff/bravtr.toml bor_recover --corner fast_hot``).

39. CI took 1912 s, over its 30-minute ceiling
==============================================

Seen in the CI run of the comparator's first build: ``make check`` took
1612 s on this machine (8 cores, ``bash .ci/run`` 26 min 52 s) and 1912 s
in the run that closed the build. Run times from the logs of that run: of
9894 s of simulation, bor_ramp took 1753 s (34 runs), bor_release 1621 s,
ripple_square 1281 s, line 753 s, trim 635 s and the other brown-out decks
1650 s. Every brown-out deck powered up from 0 V and held 550 us before its
disturbance, after a second power-up of 350 us at code 10000 to find the
trim code, and the two ripple decks stepped a 300 us or 400 us start-up on
the 25 ns or 20 ns grid of their ripple. Decks whose rows do not concern
power-up now start from the operating point, seeded by the generated
nodesets, and find the trim code from an operating point at code 10000:
bor_ramp, bor_dip, bor_step, bor_low, bor_recover, ripple and
ripple_square. bor_release, bor_powerup and bor_valid still power up from
0 V, bor_release after that operating point. Each checks the state that it
measures as before, and ripple_square also that VREF moves by no more than
0.005 % between two windows before its ripple. Single runs at tt went from
40 s to 27 s (bor_ramp), 185 s to 78 s (bor_dip), 418 s to 191 s
(ripple_square) and 178 s to 41 s (ripple). In the CI run that followed,
every deck at the three corners and bor_ramp's 30 mismatch samples reached
the running state from their operating points, every row was met, and
``bash .ci/run`` took 15 min 39 s on a fresh clone, with 5472 s of
simulation in the spec group. A reading of the change afterwards found two
gaps, closed before the final CI run: the brown-out decks checked only the
block's resistor chains against the rails, not the core's nodes that the
reference's transient benches check, and those starting from the operating
point did not check that it was the settled state. Both are now in
benches/bor_run.spice; at the three corners every deck read VREF's drift
over the 40 us before its disturbance at 1.3e-5 % or less.

Three traps met on the way. ngspice takes a nodeset as an initial value in
a transient with uic, so a single 1 ns step with uic, tried for the run's
temperature, stopped with a timestep too small at slow_cold; an operating
point gives the temperature instead. With gminsteps set, ngspice used spice3
gmin stepping, which failed at fast_hot and 3.0 V and left the dead state,
where its default dynamic and true gmin stepping reached the running state;
the decks set only itl1. And signoff maps a schematic name onto the
extracted core only one instance below the deck (xdut.xptat.src1 to
xdut.xptat_src1), so the core's nets inside bravtr_bor could carry no
nodesets, and the operating point of bravtr_bor diverged in true gmin
stepping in two of five mismatch samples. The brown-out decks therefore
attach brownout beside bravtr as bravtr_bor does (benches/comparator.spice),
and a test checks that the two wirings agree.

40. The reference's start-up benches preset the comparator
==========================================================

Found while moving the brown-out decks to operating points:
benches/comparator.spice included the comparator's nodesets, and ngspice
applies nodesets as initial values under uic, so vref, startup, idd,
line_step, ripple and ripple_square started the brown-out block at its
running voltages while the supply started from 0 V. Only the decks that
solve an operating point now include those nodesets.
